# Bench: faulted channel oscillates in the SFDR comparison

Under the planted fault that returns Cc to the mirror's diode side, the model bench's new run
of the channel on transistors oscillated rail to rail at about 8 MHz at ff_1v9_m40. Its record
took 9.5 min against 25 s unfaulted, and gave an SFDR of -9.6 dB. The bench refused a
negative SFDR and exited, so model_ugf was not measured and the fault was caught only by the
crash. The fault reruns the model bench at every corner in CI.

Fix: a negative SFDR is a figure and stands. The transistor follower's phase margin is read
from the loop gain that the bench already takes, and where the follower has no phase margin
(a right-half-plane pole, as margin.py reports it) the channel comparison is not run. The bench
says so, model_sfdr_error is not measured and fails, and model_ugf keeps its figure.

Runs: `signoff sim signoff/capnull.toml model --corner ff_1v9_m40 -j 2` on a scratch copy with
tests/faults/cc_mirror_side.patch applied, before and after (core and bias extracted).

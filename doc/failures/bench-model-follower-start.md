# Bench: faulted follower without an operating point

With the enable circuits in place, the planted fault that returns Cc to the mirror's diode side
made the model bench exit at tt_1v8_27 and ss_1v7_105. Newton's operating point of the faulted
transistor follower landed with the output at 1.454 V against 0.3 V in, and the bench refused
it, so the fault check saw a crash at two corners rather than a missed model_ugf. The faulted
loop has no stable balance, and the bias has a state with no current, so the starting point
decides where Newton lands.

Fix: the model bench starts the transistor follower from nodesets taken from its own block
benches (output at the follower's level, out1 at stage 2's balance, pb and nb from the bias of
the block runs). The unfaulted follower lands on the same point as before (drv 0.30007 V at
tt_1v8_27), and the faulted one lands on its balance at every corner, where model_ugf reads 26
to 37% against 15%.

Runs: the fault's follower deck at tt_1v8_27 with plain ngspice and the run folder's
.spiceinit, and `signoff sim signoff/capnull.toml model` at the five corners on a patched copy
(extracted core and bias).

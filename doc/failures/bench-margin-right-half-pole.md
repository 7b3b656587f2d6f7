# Bench: phase margin of a loop with a right-half-plane pole

With the planted fault that returns Cc to the mirror's diode side, the follower oscillates from
rail to rail at about 9 MHz, yet the loopgain bench printed a phase margin of 318.8 deg at
tt_1v8_27 and vcm 0.7 V, which the phase_margin row read as met. The run was `signoff sim
signoff/capnull.toml loopgain --corner tt_1v8_27` on a copy with the fault patch applied
(extracted core and bias). The faulted loop gain starts positive and real, but its phase rises
to +90 deg and stands at +138.6 deg at the unity crossing, the mark of a right-half-plane pole
made by the positive feedback through the mirror. The margin extractor added 180 deg to the
unwrapped phase and so reported 318.8 deg.

Fix: benches/margin.py now refuses a loop gain whose phase leads by more than 45 deg below its
unity crossing, since no phase margin applies to an open loop with a right-half-plane pole, and
it takes the margin as the distance to the nearer of -180 and +180 deg. Its tests add a loop
with one right-half-plane pole, which must fail, and a three-pole loop whose margin is negative.
The margin of every loop of the unpatched design is the same as before, since each of their
phases lags at the crossing.

The model bench then stopped on the faulted follower with that very message, so the model_ugf
row gave no figure and the fault counted as not caught (`signoff run signoff/capnull.toml` in
the clean-clone CI run). The model bench compares unity-gain frequencies only, and the lowest
unity crossing of |T| exists whatever the phase does, so it now reads it with its own function,
`unity_gain_frequency`, which keeps the sign and probe checks but not the phase-lead one. The
faulted follower then gives 33.1 to 36.7% of error at tt_1v8_27, ss_1v7_m40 and ff_1v9_105
(`signoff sim signoff/capnull.toml model` on a patched copy).
In the next clean-clone CI run the fault's rerun of model_ugf gave 32.3 to 36.7% at the five
corners, and the fault counted as caught.

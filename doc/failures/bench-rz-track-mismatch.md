# Bench: rz_track read no Rz under mismatch

rz_track reads Rz from the current that each held output takes, the compensated stage's less a
bare stage's at 1 MHz. Both stages are separate copies, so under mismatch their gm6 differ by
tens of uS, while at 1 MHz the branch's real part is only about 16 nS at 400 Ohm. In the first
30-sample run at the interlock's trip (ss_1v7_m40) the bench read Rz as 38 kOhm in sample 1,
where the device's own 1/gds gave 392 Ohm, and 28 of 60 runs printed no figure because Rz or
the poly Rz came out negative.

Fix: the difference of the two stages' real parts at 10 kHz, where the branch is a pure Cc, is
taken out of the 1 MHz difference. Sample 1 then reads 422.9 Ohm, 1.080 times its 1/gds, as the
nominal sample reads 1.078 times. The nominal figures of the rz_tracking row move by 1e-4 at
most.

A DC sweep of the supply was tried first to find the trip. Its continuation jumped between the
comparator's two branches near the fold (ready high at 1.478 V, low again at 1.484 V), and `meas
dc` put the crossing at 1.4435 V, where ready was still low. The trip is now read on the
startup bench's supply ramp.

Seen in `signoff sim signoff/capnull.toml rz_track --corner ss_1v7_m40 --at trip=1 --at
vout=0.3,0.85 --samples 30 -j 2` while the trip mode was written (schematic stage 2 and
compensation, extracted bias).

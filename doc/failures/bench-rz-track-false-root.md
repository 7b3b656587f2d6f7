# Bench: rz_track lost its operating point at the trip

In the clean-clone CI of 2026-12-25, rz_track with trip = 1 printed no Rz times gm6 in sample 29
at ss_1v7_m40, at 0.3 and at 0.85 V out. Both runs found the trip (1.506 V), but the operating
point at that supply put the out1 servo at 1235 V and 4176 V, with 12 uA and 42 uA left in the
servo. The unbounded 1e8 transresistance lets Newton settle on such a false root, far outside
any level the stage can hold. The bench's own check refused the point, so no figure was printed.
The same root was met at ss_1v7_105_rclow (failure note on the servo lost at ss_1v7_105_rclow).

Fix: the servo's output is bounded to plus and minus the supply by a tanh of the same gain, as
in the model bench. Every one of the 60 runs then measures, and sample 29 reads 2.089 at 0.3 V
and 1.823 at 0.85 V. rz_gm6 of the rz_tracking row is unchanged to five digits at the five
corners and three output levels. The bench also prints the supply and rzok at its operating
point and stops with an error when rzok is below half the supply. In every run after the fix
rzok equalled the supply. No operating point needed ngspice's transient fallback, and 2 of the
60 needed source stepping (sample 4 at 0.3 V and sample 2 at 0.85 V).

The trip was read on a 100 ns step, 1.7 mV of the ramp, so the bounded servo alone moved single
samples by up to 1.1% through a different step sequence. On a 10 ns step the trip lies 0.07 to
1.4 mV higher than on the 100 ns step and within 0.1 mV of a 3 ns step, and the two output
levels agree within 0.08 mV. Rz times gm6 at the trip is now 1.79 to 2.97 at 0.3 V and 1.58 to
2.55 at 0.85 V out, against 1.82 to 3.02 and 1.59 to 2.59 before.

Runs: `signoff sim signoff/capnull.toml rz_track --corner ss_1v7_m40 --samples 30 -j 1 --at
trip=1 --at tramp=1e-4 --at vout=0.3` and `vout=0.85`, and `rz_track --corner NAME --samples 0
-j 1 --at vout=0.3,0.85,1.4` at the five sign-off corners, before and after (schematic stage 2
and compensation, extracted bias). The step was compared with plain ngspice on the deck of
sample 2 at 0.85 V.

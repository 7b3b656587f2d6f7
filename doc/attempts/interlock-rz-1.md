# Interlock Rz, Attempt 1: Pull-Up of 2.0 Bias Units

The interlock lets stage 1's tail on once the sense copy of Mb pulls rdyb below the pull-up
xpull, a pfet of 1.5 bias units (24/2) against the replica's 3 units, so it trips at half the
replica current. At that current the replica pfet xmr is in triode and Mz runs near its
threshold, and Rz times gm6 at the trip is 1.52 to 3.51 over 30 samples at ss_1v7_m40 on the
100 us ramp, against 1.25 (interlock_rz). The trip itself, interlock_trip, is met at 1.480 to
1.516 V there and 1.520 to 1.556 V at fs_1v7_m40.

## 1 Change

xpull is widened to 2.0 bias units (w=32 l=2) in a scratch copy of the compensation, so the
replica must carry 67% of its current before the comparator trips. Nothing else moves.

## 2 Result

The table gives Rz times gm6 at the trip over 30 samples at ss_1v7_m40, and the highest trip
supply over 30 samples at fs_1v7_m40, both read by rz_track, against the rows' limits.

| Figure                                 | Unchanged      | This attempt   | Limit     |
|----------------------------------------|----------------|----------------|-----------|
| Rz times gm6 at the trip, ss_1v7_m40   | 1.52 to 3.51   | 1.11 to 2.27   | 1.25 most |
| Highest trip, fs_1v7_m40               | 1.556 V        | 1.610 V        | 1.60 V    |

Not adopted. The later trip brings Rz nearer its band at the slow, cold corner, but the trip at
fs_1v7_m40 passes 1.60 V before Rz times gm6 comes under 1.25 in every sample.

Runs, on a scratch copy of spice/capnull_comp.spice with the circuit otherwise as signed off
before the enable circuits were added (schematic stage 2 and compensation, extracted bias):
- `signoff sim signoff/capnull.toml rz_track --corner ss_1v7_m40 --at trip=1 --at vout=0.3,0.85 --samples 30 -j 2`
- `signoff sim signoff/crossings/capnull_crossings.toml rz_track --corner fs_1v7_m40 --at trip=1 --at vout=0.3,0.85 --samples 30 -j 2`

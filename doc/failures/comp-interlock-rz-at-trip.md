# Compensation: Rz far from 1/gm6 when the interlock trips

The ready comparator lets stage 1's tail on once the replica of stage 2 carries half of its
15 uA. At that supply Rz is still two to four times 1/gm6. Over 30 samples on the 100 us ramp,
Rz times gm6 at the trip is 1.52 to 3.51 at ss_1v7_m40 and 1.52 to 4.61 over every sign-off
corner and the fs and sf crossings, against the row's 1.25 (interlock_rz). The trip itself is
met, at 1.480 to 1.516 V of supply at ss_1v7_m40 and 1.520 to 1.556 V at fs_1v7_m40.

The cause is the criterion. At half the replica current the replica pfet (xmr) is in triode
with about 38 mV across it, the Rz gate is short of its final value, and Mz runs so near its
threshold that the mismatch of Mz, Ma and Mb spreads the figure by a factor of two. With the
supply held at ss_1v7_m40, Rz times gm6 at 0.85 V out only comes under 1.25 near 1.55 V (1.28
at 1.55 V, 1.03 at 1.60 V), and near 1.58 V at 0.3 V out.

A larger pull-up on rdyb was tried in a scratch copy of the compensation. At 2.0, 2.25 and 2.5
bias units in place of 1.5, Rz times gm6 at ss_1v7_m40 falls to 1.11 to 2.27, 0.98 to 1.92 and
0.89 to 1.68, while the trip at fs_1v7_m40 rises to 1.610, 1.636 and 1.695 V at its highest.
No pull-up holds both rows, so the circuit is unchanged and the row stands in signoff/pending.

A fix needs the supply at which Rz enters its band to fall well below 1.60 V, since even a
perfect criterion must trip above about 1.55 to 1.58 V at ss_1v7_m40 and then stay under 1.60 V
at fs_1v7_m40 with the spread of 30 samples. That means more headroom for the Rz gate (a
replica pfet with a smaller Vdsat, or a lower Vgs6), followed by a criterion nearer Rz itself,
such as the replica pfet leaving triode. Either is a change of the compensation and of the
drawn core.

Runs: `signoff sim signoff/capnull.toml rz_track --corner
tt_1v8_27,ss_1v7_m40,ss_1v7_105,ff_1v9_m40,ff_1v9_105 --at trip=1 --at vout=0.3,0.85 --samples
30 -j 2`, the same on signoff/crossings/capnull_crossings.toml at fs_1v7_m40 and sf_1v7_m40,
and `signoff sim signoff/capnull.toml rz_track --corner ss_1v7_m40 --at vdd=1.5,1.55,1.6,1.65
--at vout=0.3,0.85 --samples 0 -j 2` (schematic stage 2 and compensation, extracted bias). The
trip figures are from `signoff sim signoff/capnull.toml startup --corner ss_1v7_m40 --at
tramp=1e-4 --samples 30 -j 2` and its fs_1v7_m40 counterpart (extracted core and bias).

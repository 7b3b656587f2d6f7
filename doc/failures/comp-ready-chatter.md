# Compensation: ready chattered at its trip

With the Rz-ready interlock as first drawn, ready toggled several times at its trip on a rising
supply. At fs_1v7_m40 on the 100 us ramp, 9 of 30 mismatch samples chattered (up to 11 edges),
and on a 1 ms ramp 17 of 30 did, for at most 1.2 us each. Every burst lay at 1.46 to 1.58 V of
supply, below the supply range, and stopped by itself within 3 us.

The cause is a kick on pb. When stage 1 turns on, vout slews down and pulls pb from 0.246 to
0.210 V through Cgd of the 576 um stage-2 load. The pull-up xpull then gains current, while
the replica pfet, with 24 mV of Vsd at the trip, cannot follow, so the 1.5 to 1 hysteresis is
overrun.

Fix: a 1 pF gate capacitor (pfet 12/10) from rdyb to vdd holds rdyb through the kick. Returned
to vss, the same capacitor gave a false ready at 1.0 V of supply in every sample, because rdyb
then starts low.

With the fix, `signoff sim` of a scratch supply deck (ramp, droop, brown-out to 1.2 V and
back) at fs_1v7_m40, 100 us ramp, 30 samples, gives exactly three ready edges in every sample,
a rising trip at 1.533 to 1.585 V, a release at 1.482 to 1.528 V and t_on of 0.39 to 3.39 us.
Without it the same run gives 3 to 7 edges (schematic). After stage 2 grew to a 928 um load,
the same run again gave three edges in every sample, a trip at 1.534 to 1.587 V and t_on of
0.51 to 3.48 us.

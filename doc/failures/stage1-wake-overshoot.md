# Stage 1: the released loop slewed into the rail on every wake

On the first wake after power-up with en low, vout rose to 1.699 V at ss_1v7_m40 (final
1.401 V) about 0.3 us after en, and came back before ready rose. The new rewake bench showed
it at once (peak1 1.6993 V, extracted core and bias, vin 0.70 V).

Cause: while the interlock is released nb is low, so biasp rises to about vdd less a
threshold (1.647 V) and biasn falls to 0.5 V. Both sit on the side where the cascodes are
off. The interlock trips when the replica has half its current, about 50 ns before nb and
then biasp arrive (biasp was still 1.65 V at the trip), so the mirror had no current, out1
fell, M6 turned off and M7 pulled vout up.

Fix: while rzok is low, biasp is parked at vss and biasn at vdd, where every cascode
conducts, and both diodes are switched out so that the park draws no current. At the trip the
lines approach their levels from the conducting side. The same run on the schematic then gave
peak1 1.4005 V against 1.4007 V final, and at every corner and both ends of the input range
the peak stayed within 19 mV of final, that being the kick of en's own falling edge.

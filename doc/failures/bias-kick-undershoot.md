# Bias: the start-up kick left pb low, and the output followed it after ready

With the ready delay shortened to 0.30 us after the trip, ready_error over 30 mismatch
samples at ss_1v7_m40 reached 1.94 mV against 1 mV (rewake bench, tdis = 50 ns, vin 0.15 and
0.70 V, schematic, 5 of 30 samples outside at 0.70 V). In the failing samples vout was within
1 mV of final only 0.75 us after en.

Cause: pb is the diode node of M4 and carries 16 pF of gates, mostly M7. The kick draws 15 to
35 uA from it until nb has risen, so pb settles near the level that M4 needs for the kick's
current, 0.13 V below its own at ss_1v7_m40, and then relaxes with a time constant of about
0.3 us. The channel's currents follow, and so does the offset of a mismatched part: 1 mV at the
output for every 20 mV of pb in the worst samples.

Tried first, each on the same bench: stage 1's biasp branch at four times its current (no
change, 1.94 mV), a kick of half and a quarter the strength (the trip moved from 0.23 to 0.38
and 0.65 us at ss_1v7_m40, and pb still undershot), and the kick drawn into nb instead of vss
(nb rose first, the kick ended with pb still at 1.62 V and the loop never started).

Fix: the beta multiplier's loop runs at two units, with every device two fingers of the old
unit and Rs at half its resistance (18.17 um long, the failure note on Rs's heads), so the pb
diode's transconductance doubles and its time constant halves.
pb is now within 7.4 mV of final 0.6 us after en at ss_1v7_m40 (28.4 mV before), and the
worst ready error over the same 60 runs is 0.52 mV, with the delay scaled to suit.

# Supply monitor: a comparator on pb tripped 60 to 150 ns late

The first monitor compared 4/9 of the supply with a copy of the nb unit, against a pfet unit
on pb. In dips with 100 ns edges vok fell at 1.38 to 1.51 V, 60 to 150 ns after the tap had
passed nb, and ready stayed high with vout 12 to 140 mV off. pb carries 16 pF of gates and
slews at about 0.6 V/us, so in a fall of 4 to 6 V/us the pfet on pb lost its Vsg, and its
current, exactly when the comparator needed it to lift o.

Fix: the comparator's pfet mirrors a local diode on its own nb sink, which follows the supply
within a few ns, at two units of current. The tap then crosses in 15 to 20 ns, and a 1 pF speed-up
capacitor across the divider's upper half makes up that delay in a fast fall.

Runs: `signoff sim` of the dip deck at the five corners, vin 0.15 and 0.7 V, dips to 1.3 and
1.45 V, with both comparators (schematic).

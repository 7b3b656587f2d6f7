# Interlock: rzok fell too slowly for the hold's window in a brown-out

The first clean-clone CI run after the cascode park read hold_released at 139.0 mV at
tt_1v8_27 (brown-out at vin 0.7 V), against 38.1 mV at worst before. The wake bench reads the
hold from 50 ns after rzok falls through half the supply, and at tt vout was still coming
down at that instant: rdyb rises slowly on its 0.25 pF in a brown-out, rzok fell from 0.93 to
0.2 V only 10 to 20 ns after its half-supply crossing, out1 then rose to M6's threshold, and
vout fell through 0.139 V exactly at the window's start (a record of the extracted core at
tt_1v8_27).

Cause: the park's inverter, its pfet and the biasn diode's switch hang about 15 fF more on
rzok, which only the 0.42/1 nfet of the interlock's inverter pulls down.

Fix: that nfet is 1.26/1, three times the pfet. The same record then reads 26.5 mV at
tt_1v8_27, and the sign-off run 39.3 mV at worst (ss_1v7_105). The crossings with fast
transistors and high passives still miss, as signoff/pending lists.

# Ready: the hold moved vout before ready fell

The first dip condition acted only through the interlock: a low vok lifted rdyb, rzok fell, and
both ready and the hold followed rzok. ready's NAND and the hold's pfet switch at nearly the
same level of rzok, and the hold takes vout 1.4 V down in about 5 ns, so at the edge vout was
already moving while ready was still above half the supply. At tt_1v8_27, vin 0.70 V and a dip
to 1.45 V the largest error while ready was high was 2.9 times what it is with the fix (both
read with the deck before the fix of the note on the dip bench's redirect).

Fix: vok is a fourth input of ready's NAND, so ready falls with vok, and the pfet that lifts
rdyb is a weak 0.42/0.5 device, so the hold follows some ns later. The error while ready is
high is then the one the supply dip itself causes before the trip.

Runs: the dip deck at the five corners, vin 0.15 and 0.7 V, dips to 1.3 and 1.45 V, before and
after the change (schematic).

# Compensation: Rz larger than its channel resistance

Mz's gate capacitance couples out1 into the replica's diode node, which adds to the real part of
the branch impedance: 325 ohm was measured against 290 ohm of channel at tt. Mz is therefore
sized from the measured branch, not from the channel formula.

The branch is read at 1 MHz. Below about 100 kHz the junction conductance at the Rz and Cc
midpoint inflates Re(Z) (608 ohm at 10 kHz).

Figures from the rz_track bench at tt_1v8_27 while it was written (schematic).

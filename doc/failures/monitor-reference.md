# Supply monitor: nb as the reference spread the threshold over 1.52 to 1.63 V

With nb itself as the reference, the threshold followed its spread of 0.672 to 0.715 V over
the sign-off corners, mostly temperature, so a divider that kept the 50 mV start-up droop at
1.7 V clear of the trip at ss_1v7_m40 left the trip at 1.45 V in a dip at ss_1v7_105, too late
for the 10 mV that vout allows.

Fix: the reference is an nfet at twice the unit's density, where the rise of the overdrive with
temperature cancels the fall of the threshold. At the unit's constant-gm current its Vgs holds
within 0.760 to 0.773 V over the sign-off corners. At 2.5 times the density it held within
0.787 to 0.801 V, but the resistor corner moved it more, and at ss_1v7_105_rclow the monitor
then released only above 1.7 V and the channel never woke. At twice the density the worst
crossing releases at 1.657 V.

Runs: a deck of unit-current diodes of 1, 2, 2.5 and 4 times the density on the extracted bias
at the five corners and seven crossings; the monitor's slow-ramp deck at the same corners
(schematic).

# Supply monitor: half a unit of hysteresis held vok low at 1.7 V

With half a unit of extra current on o while vok was low, the release sat 45 to 130 mV above the
trip, and after a dip to 1.45 V at ss_1v7_105 vok stayed low at 1.7 V: the channel held vout at
vss with ready low until the end of the run.

Fix: a sixteenth of the comparator's current. The release is now 27 to 44 mV above the trip,
1.542 to 1.572 V at the sign-off corners and at most 1.657 V at the crossings.

Runs: the dip deck at ss_1v7_105, vin 0.70 V, dip to 1.45 V, and the monitor's slow-ramp deck
at the five corners (schematic).

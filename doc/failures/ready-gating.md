# Ready: short en pulses and a fast supply ramp

The first ready gate was a NAND of en and the delayed trip, and the delay was cleared only
through the interlock. The fresh review of the modes showed two failures (schematic).

- An en pulse of 2 to 5 ns collapsed the bias through the enable switches before rdyb could
  reset, so the delay was never cleared and ready returned 7 ns after en while vout swung by
  up to 0.44 V (worst error while ready was high 258 to 298 mV).
- On a 1 us supply ramp with en tied to vdd, ready pulsed to the supply before the trip, for 70
  to 100 ns at 0.9 to 1.0 V of supply at ss_1v7_m40, because the delay capacitor is referred to
  vdd and rides up with it before the interlock's inverter can clear it.

Fix: en clears the delay directly through its own inverter and a 2/0.15 nfet, and ready is a
three-input NAND of en, the delay and rzok. After a 5 ns en pulse ready now falls within 1 ns
and returns about 1 us later with 0.1 mV of error, and on the 1 us ramp ready stays below 28 mV
until the trip.

Runs: the reviewer's modes and ramp decks at ss_1v7_m40 and ff_1v9_105, vin 0.15 and 0.7 V,
before and after the change (schematic).

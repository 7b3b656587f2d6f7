# Compensation: interlock slow to release on a fast supply drop

With a 1 pF gate capacitor from rdyb to vdd, a supply falling from 1.7 to 1.0 V in 100 ns at
ss_1v7_m40 left the interlock tripped for 2.1 to 2.4 us. The capacitor pulled rdyb below vss
with the supply, pb followed vdd on its own gate capacitance so M7 stayed on, and the pull-up
lifted rdyb with about 1 uA. ready stayed high with vout at the supply (0.96 V against a final
0.30 V at vin 0.15 V), and even the wake bench's slow brown-out released at 1.40 to 1.44 V.

The capacitor was there to ride out the kick on pb when stage 1 turns on. With the output hold
the kick no longer pushes toward a release, because vout now rises from the held level at the
trip.

Fix: the capacitor is 3/10 (0.25 pF). The release now follows the same drop within about 0.1
us, and ready falls with rzok. No second rise of rzok was found on the 100 us ramp in 30
samples at ss_1v7_m40 and 30 at fs_1v7_m40. vout itself stays above 0.1 V at 1.0 V of supply
at ss_1v7_m40 until the supply is back near 1.4 V, because neither the hold's pfet nor M6 has
gate drive to spare there.

Runs: the fresh reviewer's modes deck (supply from 1.7 to 1.0 V in 100 ns, held 5 us) at
ss_1v7_m40 and ff_1v9_105, vin 0.15 and 0.7 V, and a scratch copy of the startup bench that
looks for a second rise of rzok, `--at tramp=1e-4 --samples 30` at ss_1v7_m40 and
fs_1v7_m40, all schematic.

# Ready in a Supply Dip, Attempt 3: a Larger Speed-up Capacitor

On top of Attempt 2, the speed-up capacitor grew from 22.4 x 22.4 um to 22.4 x 30 um (1.0 to
1.34 pF), the most that the divider's column block holds without growing the bias cell. Its
time constant with the divider rises from about 50 to 70 ns and its share of a fast fall from
about 0.87 to 0.90, so the tap crosses the reference earlier in a fast dip. The static
threshold is unchanged, and a 50 mV droop with 100 ns edges still moves the tap by a few mV
more than the divider alone.

With every block extracted (`signoff sim` of the dip bench with its record, 2026-12-26),
ready_dip read 9.74 mV at tt_1v8_27 and 9.70 mV at ff_1v9_m40, vin 0.15 V, dip to 1.3 V. The
design was kept, and the sign-off run's figures are those of the README.

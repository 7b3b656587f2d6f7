# Ready in a Supply Dip, Attempt 2: a Lower Output Threshold

The output inverter was turned round, a 0.42/0.5 pfet over a 1.68/0.5 nfet, so that o trips it
near 0.5 V instead of 0.8 V and vok falls as soon as o starts to rise.

With every block extracted (`signoff sim` of the dip bench with its record, 2026-12-26),
ready_dip read 10.02 mV at tt_1v8_27 and 10.27 mV at ff_1v9_m40, vin 0.15 V, dip to 1.3 V,
against 10.38 and 10.27 mV before. At ff_1v9_m40 the crossing itself comes late, so a faster
output gains nothing there.

A comparator at four units of current, which would lift o twice as fast, did not fit the
drawn rows: the added fingers broke DRC (difftap.3) and LVS of the bias, and was not pursued.

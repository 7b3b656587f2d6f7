# Compensation: Rz gate out of headroom at ss_1v7_m40

With the bodies of Mz and its replica Ma at vss, body effect put the Rz gate at 1.64 V at
ss_1v7_m40. The replica's pfet source was left with 64 mV, its current fell to 10.3 uA and
rz_gm6 rose to 1.32.

Fix: Mz and Ma sit in an isolated p-well (deep n-well), each body tied to its own source. The Rz
gate is now 1.50 V and the source keeps 0.20 V at ss_1v7_m40. The deep n-well must be drawn in
the layout.

The failing figures come from the compensation's own test decks with an ideal 5 uA bias (schematic). The fixed figures are the rz_track bench in the sign-off run of 2026-12-25 (schematic).

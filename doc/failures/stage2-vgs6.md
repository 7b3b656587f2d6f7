# Stage 2: Vgs6 above 0.6 V at ss_1v7_m40

The plan asked for Vgs6 of at most 0.6 V at ss_1v7_m40. An nfet_01v8 at 150 uA gives 0.72 V at
W = 100 um, L = 0.3 um and still 0.66 V at W = 400 um, L = 0.5 um, whose gate capacitance would
load out1 far beyond the budget. M6 stays at W = 100 um, L = 0.3 um (gm/Id near 20 at tt), and
the isolated p-well of Mz and Ma gives back the Rz gate's headroom instead.

Figures from a width sweep of one nfet_01v8 at 150 uA and 0.85 V of Vds (schematic), outside the project, and from the rz_track bench of the sign-off run of 2026-12-25.

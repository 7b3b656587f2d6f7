=============================
capnull Design Review
=============================

1 Review Result
===============

The first architecture (a PMOS pair with PMOS cascodes over an NMOS mirror, gm6 = 1.2 mS and
30 MHz of typical GBW) was reviewed against the specification by working concrete cases by hand.
Six faults were found and fixed before any transistor was drawn. The table below keeps each
failing case, its severity, the fix and the run that now covers it, with the figure measured.

Every figure comes from the schematic, with junction areas and estimated wire loads, in the
sign-off run ``signoff run signoff/capnull.toml`` of 2026-12-25 unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 38

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and figure now
   * - 1
     - A PMOS cascode over an NMOS mirror cannot be biased at 0.15 V in, so stage 1 gives
       27 to 32 dB and A0 57 to 64 dB, with THD near -52 dB at the bottom of the swing.
     - High
     - Stage 1 folded: the pair drains into NMOS sinks near 0.25 V, NMOS cascodes carry the
       signal into a wide-swing PMOS cascode mirror.
     - transfer at ff_1v9_105: gain 1.99979, output 0.298 to 1.398 V for 0.15 to 0.70 V in.
       dc_gain 83.3 dB at ff_1v9_105 (worst corner), thd -83.1 dB at ss_1v7_m40 (worst).
   * - 2
     - gm6 = 1.2 mS puts Vgs6 near 0.82 V at ss_1v7_m40, so the Rz gate would need 1.72 V.
     - High
     - gm6 near 2.8 mS at gm/Id 18 to 20. Vgs6 of 0.6 V at ss_1v7_m40 proved out of reach for
       nfet_01v8 (0.71 V at W = 100 um), so Mz and its replica sit in an isolated p-well.
     - rz_track at ss_1v7_m40: Rz gate 1.503 V, replica source (Vgs6) 0.710 V, replica pfet
       Vsd 0.197 V at 10.5 uA. phase_margin 61.9 deg and dc_gain 83.3 dB at their worst corners.
   * - 3
     - An offset-sized mirror puts its doublet at 38 to 95 MHz and PM at 41 to 48 deg at
       ff_1v9_m40.
     - High
     - Mirror devices of 12 um2 (20/0.6), every pole counted, PM budgeted at ff_1v9_m40.
     - phase_margin 61.9 deg at ff_1v9_m40 (worst corner). offset_sigma 3.31 mV at tt_1v8_27,
       missed against 3 mV and open in signoff/pending.
   * - 4
     - Resistor and MIM corners cut a 30 MHz GBW to an 18 to 21 MHz crossover at ss_1v7_105,
       and the tail loses 7 to 24% of its current at 0.70 V in.
     - High
     - 36 MHz typical GBW. Tail and reference at L = 1 um, the reference held at the tail's own
       Vsd by a replica pair device.
     - ugf at vcm 0.3 and 0.7 V: 28.4 MHz at tt_1v8_27, 21.8 MHz at ss_1v7_105 vcm = 0.7 V
       (worst corner).
   * - 5
     - With gm6 near 2.8 mS the right-half-plane zero is far above the crossover, so a
       mis-scaled Rz moves PM by under 7 deg and a planted Rz fault is never caught.
     - Medium
     - The project's own row rz_tracking (Rz times gm6 within 0.8 to 1.25 of 1) and a planted
       mis-scaled replica aimed at it.
     - rz_tracking 0.895 (ss_1v7_m40) to 1.083 (ff_1v9_105). The faults check caught the
       planted replica with two Mz fingers.
   * - 6
     - On a slow supply ramp the Rz gate is the last node up, so the loop can ring while Rz is
       open, and a 50 mV droop at 1.7 V reopens the window.
     - Medium
     - A bias-good detector in stage 1, a copy of the Rz gate stack that needs more supply than
       the real one, holds the tail off until it conducts.
     - startup at tramp = 100 us: 5.17 us at ss_1v7_m40 (worst). The tail turns on at 1.61 V
       there, with Mz's gate drive at 1.11 V against 0.80 V when settled. A 50 mV droop at 1.7 V
       moves the output by 2.20 mV peak to peak at ss_1v7_m40 and 2.31 mV at ss_1v7_105.

2 Departures From the Plan
==========================

Three sizes of the plan were not reached, and the design was changed around them.

- Vgs6 stays at 0.66 V at tt_1v8_27 and 0.71 V at ss_1v7_m40, above the plan's 0.6 V. A wider
  M6 would load out1 far more. The isolated p-well of Mz and Ma takes the body effect out of the
  Rz gate instead.
- Stage 1 draws about 72 uA, not 50 uA, because the pair needs 15 uA a side for gm1 of
  0.24 mS (gm/Id near 16 at L = 0.15 um), as measured in the stage's own test decks with an
  ideal bias. The channel still draws 0.265 mA at tt_1v8_27.
- The constant-gm bias moves its unit current from -30% (ss_1v7_m40) to +44% (ff_1v9_105) in
  the bias block's own test decks, so stage 2 runs from 110 to 224 uA over the corners (rz_track operating points).

3 Runs Not Yet Made
===================

The blocks' shortest benches have not been run at the crossings of the ranges (slow and cold,
fast and hot at low supply, passives against transistors). No layout exists, so no figure above
is extracted. Both stand in signoff/pending.

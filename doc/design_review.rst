=============================
capnull Design Review
=============================

1 Review Result
===============

The first architecture (a PMOS pair with PMOS cascodes over an NMOS mirror, gm6 = 1.2 mS and
30 MHz of typical GBW) was reviewed against the specification by working concrete cases by hand.
Six faults were found and fixed before any transistor was drawn. The table below keeps each
failing case, its severity, the fix and the run that now covers it, with the figure measured.

Every figure in this table comes from the schematic, with junction areas and estimated wire
loads, in the sign-off run of the first channel on transistors, before the repairs of
section 2.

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

2 Review of the First Circuit
=============================

The first channel on transistors was reviewed again, device by device, with operating points
at the ends of the input range, the startup bench under mismatch and the benches' own loads.
Ten faults were found (R1 to R10). Each was fixed before the core was drawn, except R5, which
needed the crossing runs. The figures in the last column come from the extracted core and
bias in the sign-off run ``signoff run signoff/capnull.toml`` of 2026-12-25, or from the run
named in the row.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and figure now
   * - R1
     - The bias-good detector's trip spread with mismatch (tail on at 1.52 to 1.70 V, 30
       samples at ss_1v7_m40). In three samples a 50 mV droop at 1.7 V turned stage 1 off and
       the output fell to about 1 mV.
     - High
     - The detector was removed. The compensation reports ready from the replica itself: a
       copy of Mb senses the replica current against 1.5 bias units, trips at half of it and
       releases at a third. A gate capacitor on its node was added after the review of
       section 3. The startup band is taken about the run's own final output.
     - startup_mismatch_on and startup_mismatch_ring at ss_1v7_m40, 100 us ramp, 30 samples:
       t_on_us 0 in every sample, ring_mv 2.24 to 2.67. The tail turns on at 1.48 to 1.52 V
       of supply.
   * - R2
     - offset_sigma 3.31 mV against 3 mV.
     - High
     - Contributions measured first on the schematic, by a 1 mV gate shift on one side of
       each group at tt_1v8_27 (``signoff sim`` of a scratch offset deck) times the kit's
       sigma of Vth: pair 1.69, fold sinks 1.14, mirror loads 1.44,
       NMOS cascodes 0.24, PMOS cascodes 0.13 mV. The fold sinks became 7 nb units of 4/2 at the
       unit's L (35 uA against a 30 uA tail), and the mirror loads 4.3/1 in strong inversion.
     - offset_sigma 2.55 mV at tt_1v8_27, 100 samples. The mirror loads were widened later
       to keep them saturated at the crossings, which raised their share, so the 2.6 mV aim
       holds only just.
   * - R3
     - UGF 21.8 MHz at ss_1v7_105 left 9% before layout.
     - High
     - Larger bias devices (R8) and stage 2 at 36 bias units (180 uA), giving 23.07 MHz at
       ss_1v7_105 on the schematic before drawing. Stage 2 later grew to 58 units (290 uA)
       and Cc shrank to 1.0 pF for the crossing phase margin of R5.
     - ugf 23.47 MHz at ss_1v7_m40 (worst corner), phase_margin 58.6 deg at ff_1v9_m40 (worst
       corner), extracted.
   * - R4
     - The fixed poly Rz tracked 1/gm6 as well as the MOS Rz.
     - Medium
     - Both measured at 0.3, 0.85 and 1.4 V out at every corner and crossing. The poly Rz wins
       at most points, because the constant-gm bias ties gm6 to the same poly. The row keeps
       its limits.
     - rz_tracking 0.861 (ss_1v7_m40, 1.4 V) to 1.205 (ff_1v9_105, 0.3 V), with the poly Rz at
       0.942 to 1.040 in the same run. The MOS Rz is nearer 1 at 3 of the 15 points of the
       sign-off corners and 2 of the 18 of the crossings (crossings note, section 4).
   * - R5
     - The bias's pcas sink xm10 sat in triode, and stage 1's biasp sink was at the edge when
       hot.
     - Low
     - Crossing runs made. xm10 became an nb unit with a start-up device, M9 was widened,
       the mirror loads were widened and the biasp diode shortened. The follower's phase
       margin at ss_1v7_m40 with the passives low then missed (53.6 deg), and stage 2 was
       enlarged for it.
     - ``make crossings``: every device but the pair replica keeps +0.011 V or more, and every
       row is met at every crossing. The narrowest is that phase margin, 55.7 deg.
   * - R6
     - A deck run by hand without ``set ngbehavior=hsa`` gave other figures.
     - Medium
     - Every bench is run through ``signoff sim``.
     - The Makefile's bench and crossings targets.
   * - R7
     - The bench's ADC tracked through a transmission gate with a dead zone at 1.7 V.
     - High
     - A bootstrapped nfet track switch. thd, settle and channel_loop read vout and the
       capacitor's top plate, and each row takes the worse.
     - adc_switch 0.066 to 0.158 kOhm over the output range and corners. thd -77.6 dB
       (ss_1v7_m40), settling 126 ns (ss_1v7_105), channel_pm 76.2 deg (ff_1v9_m40), each the
       worst corner.
   * - R8
     - UGF spread 18.0 to 26.7 MHz over 20 samples at ss_1v7_105, following the bias current.
     - High
     - Beta multiplier with 8 um2 nfets, 32 um2 pfets and K = 8, about 0.1 V across Rs.
     - ugf_mismatch, 30 samples at each slow corner, extracted: 21.20 MHz at least at
       ss_1v7_105 and 20.15 MHz at ss_1v7_m40, where the spread is wider. The row was extended
       to ss_1v7_m40 for that reason.
   * - R9
     - The follower's MIM load followed the cap corner, and two channel benches left out the
       wire loads.
     - Low
     - The MIM is sized at the low cap corner, and every channel bench uses the channel
       netlist.
     - phase_margin, ugf, channel_pm and dc_gain as above.
   * - R10
     - rz_track leaned on the cell list, and the replica fault patched only a schematic.
     - Medium
     - rz_track includes its blocks. The replica fault patches the layout script and the
       schematic together, so LVS still matches.
     - The faults check of the sign-off run: with the fault, rz_tracking reads 1.376 to 1.943
       and fails at every point.

3 Review of the Rz-Ready Interlock
==================================

The new interlock is a change of architecture, so it was given to one fresh reviewer with the
requirement and the circuit alone. About 350 runs were made on the schematic: ramps of 1 us to
10 ms, a nearly stalled supply, droops of 50 and 200 mV, brown-out to 1.2 V and back, ramp-down
and restart, and input steps, at eleven corners with crossings and skewed process, most with
30 mismatch samples. Ready never fell while the supply was at or above 1.65 V, and no latch-off
was seen. Two faults were shown.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and figure now
   * - I1
     - The ring through the 50 mV droop reached 13.1 mV at ss_1v7_m40 with the passives low
       (6 of 30 samples over 10 mV), and 15.4 mV at ss_1v7_105 with the passives low. The ring
       was the same with the interlock removed. Stage 1 lost headroom there.
     - Moderate
     - The mirror loads were widened and the biasp diode shortened (R5).
     - ``make crossings``: ring 1.6 to 2.6 mV at every crossing, extracted.
   * - I2
     - Ready chattered at its trip, below the supply range: at fs_1v7_m40 on the 100 us ramp
       in 9 of 30 samples (up to 11 edges), on a 1 ms ramp in 17 of 30. A kick on pb through
       the stage-2 load's Cgd overran the hysteresis.
     - Minor
     - A 1 pF gate capacitor from rdyb to vdd.
     - The reviewer's supply deck at fs_1v7_m40, 30 samples, run again with the enlarged
       stage 2: exactly three ready edges in every sample, trip at 1.534 to 1.587 V, release
       at 1.482 to 1.528 V.

The trip and release were also recomputed from the device sizes. The replica trips at 1.097
of the pull-up's current against 1.0 by design, because the sense runs at a lower Vds than
Mb, and releases at 0.718 against 0.667, with 52 to 54 mV of hysteresis in supply. The worst
release over the samples run was 1.539 V, 161 mV below the supply range. The interlock moved
the loop's phase margin by at most 0.03 deg.

4 Departures From the Plan
==========================

Three sizes of the plan were not reached, and the design was changed around them.

- Vgs6 stays at 0.66 V at tt_1v8_27 and 0.71 V at ss_1v7_m40 (rz_track of the first circuit,
  schematic), above the plan's 0.6 V. The isolated p-well of Mz and Ma takes the body effect
  out of the Rz gate instead.
- Stage 1 draws about 72 uA, not 50 uA, because the pair needs 15 uA a side for gm1 of
  0.24 mS (gm/Id near 16 at L = 0.15 um), as measured in the stage's own test decks with an
  ideal bias (schematic). With stage 2 at 290 uA the channel draws 0.416 mA at tt_1v8_27
  (supply_current in the sign-off run, extracted core and bias).
- The constant-gm bias moves its unit current from -30% (ss_1v7_m40) to +44% (ff_1v9_105) in
  the bias block's own test decks (schematic), so stage 2 of the first circuit ran from 110 to
  224 uA over the corners (rz_track operating points, schematic).


5 Review of the Signed-Off Channel
==================================

The signed-off channel, with the core and bias drawn and extracted, was read device by device
by one fresh reviewer and run outside the sign-off with benches of the reviewer's own: the ADC's
switch closing onto a capacitor left at another channel's voltage, overload recovery, load
sweeps, supply rejection, the follower's phase margin under mismatch and THD at 1.1 Vpp. Six
faults were found (R11 to R16). Unless a row names another run, the figures in the last column
come from the extracted core and bias, with the divider and capnull_ready as schematics, in
``signoff run signoff/capnull.toml`` of the clean-clone CI of 2026-12-25.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and figure now
   * - R11
     - While the interlock held stage 1 off, M7 pulled vout to the supply: 1.336 to 1.493 V at
       the trip over the corners, and again below the release in a brown-out.
     - Medium
     - An output hold keyed on the interlock (a pfet pulls out1 to vdd, so M6 holds vout at
       vss), an enable pin and a ready pin (section 6).
     - hold_released 38.1 mV at worst (ff_1v9_m40, wake bench), hold_released_ramp 83.3 mV at
       worst (ss_1v7_m40, 1 us ramp, read from 0.8 V of supply), hold_disabled 0.16 mV at worst.
   * - R12
     - The model has no even-order term, so its SFDR overstates the transistors'.
     - Medium
     - Not built yet. The model's a2 and a row on the model's SFDR against a transistor THD run
       at 1.1 Vpp come with the whole channel as one macro.
     - Open in signoff/pending (model_even_order).
   * - R13
     - Nothing bounded the interlock's trip, so a marginal interlock passed.
     - Low
     - Two rows on the 100 us ramp with 30 samples at ss_1v7_m40: interlock_trip on the tail-on
       supply, and interlock_rz on Rz times gm6 at the trip, read by rz_track with its own
       comparator and replica in the same sample.
     - interlock_trip met, 1.472 to 1.527 V. interlock_rz missed, 1.59 to 3.02 against 1.25,
       and pending after three recorded attempts (Interlock Rz, Attempts 1 to 3). The crossings
       note gives fs_1v7_m40 and sf_1v7_m40.
   * - R14
     - Magic extracts Mz's p-well pocket on out1 at about 15.5 fF.
     - Low
     - The kit's pw2dn junction measured at out1's operating point by the pocket_diode bench:
       37.8 to 63.8 fF over the five corners. The extraction undercounts, so a pending row
       starting with 'tool:' holds both figures.
     - With the 22.2 fF difference added at out1 at ff_1v9_m40, the follower's phase margin
       falls by 0.15 to 0.16 deg and its UGF by 0.1% (crossings note, section 7).
   * - R15
     - No row covered supply rejection (52.4 to 54.4 dB at DC, 42.2 to 46.6 dB at 1 MHz).
     - Medium
     - The psrr bench and the rows psrr_dc (50 dB), psrr_1mhz (40 dB) and the stretch row
       psrr_dc_stretch (60 dB). Three stage-1 changes toward 60 dB were recorded and none was
       adopted (Supply Rejection, Attempts 1 to 3).
     - psrr_dc 53.11 dB at worst (ff_1v9_105), psrr_1mhz 42.12 dB at worst (ss_1v7_105).
       psrr_dc_stretch missed and pending, best attempt 60.1 to 60.7 dB at a phase margin of
       55.6 deg.
   * - R16
     - The follower's phase margin under mismatch had no row, and the mirror load xloada kept 11
       mV of saturation at ss_1v7_m40.
     - Low
     - pm_mismatch, 30 samples at ff_1v9_m40. Mirror loads of 18.2/1 and a biasp diode of
       l = 5.5 (Stage 1 Headroom, Attempt 1).
     - pm_mismatch met, 55.38 deg at worst. Every stage-1 signal-path device keeps at least
       53 mV at the crossings (schematic, crossings note, section 2).

6 Review of the Modes and the Macro
===================================

Sections 10 and 11 of the architecture were reviewed before any design, by reading and hand
calculation against the landed netlists and one run of a disable and wake sequence. The table
gives each fault and where it now stands, from the same sign-off run unless a row names
another.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and figure now
   * - P1
     - A disable left the interlock latched (rdyb floating), so the next wake overshot to 1.68
       to 1.81 V, and the ungated start-up branch drew 65 to 76 uA while disabled.
     - High
     - en low holds rdyb at vdd (xrst) and holds the start-up branch off (its pull-up switched
       off, kick held low). A wake after 20 us at every corner, and after 1 ms at ff_1v9_105.
     - disabled_current 0.242 uA at worst, disabled_current_long 0.237 uA. The planted faults
       startup_ungated and rdyb_reset_removed are caught by disabled_current and
       hold_disabled.
   * - P2
     - 60 dB of supply rejection is out of the landed stage 1's reach.
     - High
     - Binding rows at 50 and 40 dB, and 60 dB as a stretch row with its costed attempts.
     - As R15.
   * - P3
     - 57 uV of noise needs the fold sinks about 18% quieter.
     - Medium
     - The whole nb unit from 4/2 to 5/2.5 (Noise, Attempt 1).
     - noise 56.5 uV at worst (ss_1v7_105), met. offset_sigma 2.55 mV.
   * - P4
     - The trip is highest at fs_1v7_m40, and nothing bounded it from below.
     - Medium
     - interlock_trip and interlock_rz, and fs_1v7_m40 and sf_1v7_m40 at the crossings with 30
       samples.
     - As R13.
   * - P5
     - ready as "vout within 1 mV" cannot hold after an input step, a droop or the ADC's
       kickback.
     - Medium
     - ready means that wake-up is complete. Its 1 mV check is taken at its rising edge.
     - ready_error 0.16 mV at worst, ready_error_mismatch 0.61 mV at worst (30 samples,
       ss_1v7_m40). The ADC's track time after a kick is for the datasheet of the macro.

7 Review of the Enable, Hold and Ready Circuits
===============================================

The enable switches, the output hold, the interlock reset and capnull_ready are a change of
architecture, so they were given to one fresh reviewer with the specification, the
architecture and the circuits alone. The reviewer ran the wake bench, decks of its own (a
supply falling from 1.7 to 1.0 or 1.3 V in 0.1 to 1 us, en pulses of 2 to 10 ns, a 1 us supply
ramp with en tied high) and a lone copy of the hold for its leakage, all on the schematic.
Five faults were shown. Each fix was run again with the reviewer's decks (schematic), and the
last column gives those figures.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Figure after the fix
   * - M1
     - A supply falling from 1.7 to 1.0 V in 100 ns left the interlock tripped for 2.4 us at
       ss_1v7_m40, with ready high and vout at the supply. The 1 pF on rdyb followed the supply
       down, and the pull-up lifted rdyb with about 1 uA.
     - High
     - The capacitor on rdyb cut to 0.25 pF, since the hold makes the kick at the trip push
       away from a release. ready is gated by rzok as well (M3).
     - The release follows within about 0.1 us, and ready falls with it. No second rise of
       rzok on the 100 us ramp in 30 samples at ss_1v7_m40 and 30 at fs_1v7_m40. At 1.0 V of
       supply at ss_1v7_m40 the hold cannot pull vout under 0.1 V until the supply is back near
       1.4 V (failure note on the rdyb release).
   * - M2
     - An en pulse of 2 to 5 ns collapsed the bias without clearing the delay, so ready rose
       again within 7 ns while vout swung by up to 0.44 V.
     - Medium
     - en clears the delay itself through a 2/0.15 nfet.
     - After a 5 ns pulse, ready falls within 1 ns and returns about 1 us later with 0.1 mV
       of error.
   * - M3
     - On a 1 us ramp with en tied high, ready pulsed to the supply for 70 to 100 ns before the
       trip, because the delay capacitor rides up with vdd.
     - Medium
     - ready is a three-input NAND of en, the delay and rzok.
     - ready stays at or below 28 mV until the trip on the 1 us ramp at ss_1v7_m40 and
       ff_1v9_105.
   * - M4
     - Under mismatch at ss_1v7_m40 the delay ended 0.47 to 0.55 us after the trip against a
       settling of up to 0.49 us (0.998 mV of ready error in one sample).
     - Medium
     - Delay capacitor of 0.67 pF, about 1.5 times the slowest settling.
     - ready_error_mismatch 0.61 mV at worst in the sign-off run, extracted core and bias.
   * - M5
     - The 4/0.15 hold leaked 89 nA into out1 at ff_1v9_105, about 0.36 mV of offset.
     - Low
     - Hold of 8/0.5.
     - 0.015 nA at ff_1v9_105 in the same deck.

The reviewer also found sound, over the same runs: the disabled current after 1 ms at
ff_1v9_105 (0.22 to 0.30 uA in 6 samples), vout while disabled (at most 0.32 mV), the
interlock reset after 1 ms at 105 C, the wake-up (0.355 to 0.723 us in 30 samples at
ss_1v7_m40), vout while released on the bench's own wakes and slow dip (at most 28.8 mV),
ready low while disabled (at most 1.8 uV) with edges of 1.2 to 1.6 ns into 50 fF, a 10 ns en
pulse, and the delay clear's leakage at 105 C (0.013 nA against about 0.6 uA of charge).
After a dip to 1.0 V the bias recovers slowly (ready returns 3.8 us after the supply is back
above 1.6 V), because nb is left at 0.57 V where the start-up branch does not fire. No row
covers that recovery.

8 Review of the Modes as Built
==============================

The landed enable, hold and ready circuits were reviewed by one fresh reviewer, by reading and
with decks of its own on the extracted core and bias, and the plan that followed was read by
another. Seven faults were shown (R17 to R23). Unless a row names another run, the figures in
the last column come from the extracted core and bias, with the divider, capnull_enable and
capnull_ready as schematics, in ``signoff run signoff/capnull.toml`` of the clean-clone CI of 2026-12-25 on the final design.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and figure now
   * - R17
     - Every wake after power-up with en low, or after a long disable, drove vout to the rail
       (1.699 V at ss_1v7_m40 and 1.902 V at ff_1v9_m40, final 1.40 V), because the interlock
       tripped while biasp was still at 1.65 V and the mirror had no current.
     - High
     - While rzok is low, biasp is parked at vss and biasn at vdd with their diodes switched
       out, so both approach their levels from the side where the cascodes conduct.
     - wake_overshoot, 17.4 mV at worst (ff_1v9_m40, 1 ns disable); wake_overshoot_mismatch, 16.9 to 17.8 mV over 30 samples at ff_1v9_m40. The planted
       fault cascode_park_removed is caught by wake_overshoot (up to 1597 mV, 32 of 40 runs over the limit).
   * - R18
     - The wake bench set its held figure to zero when a disable left the interlock tripped, and
       a 1 ns en-low pulse did leave it tripped while nb fell to 0.27 V and vout swung from 1.28
       to 1.58 V.
     - Medium
     - The wake bench fails such a run. capnull_enable stretches every disable to at least 10 to
       30 ns inside the channel, so any pulse resets the bias and the interlock completely.
     - wake_overshoot, ready_delay and ready_error_rewake after 1 and 5 ns disables in the
       rewake bench; no wake run failed on the check.
   * - R19
     - ready stays high through a fast supply dip below the range while vout is off.
     - Medium
     - Not built. The README's states table and the dip deck's figures say so.
     - signoff/pending (ready_dip): 139.9 and 224.7 mV of error with ready high in a dip to
       1.3 V at ss_1v7_m40 and ff_1v9_105 (dip deck, outside CI).
   * - R20
     - ready rose 1.05 to 1.10 us after en at ss_1v7_m40 and 1.35 us at ss_1v7_105.
     - Low
     - The delay is a 1/16-unit pfet into a 0.23 pF MIM from the trip, which is also the hold's
       release, and the bias loop runs at two units so that the output no longer follows pb's
       slow recovery.
     - ready_delay, 0.884 us at worst (ss_1v7_105), 0.855 to 0.915 us over 30 samples there; ready_error_mismatch, 0.517 mV at most over 30 samples at ss_1v7_m40.
   * - R21
     - interlock_rz is out of reach by analysis, two of its 60 runs printed no figure, and what
       Rz times gm6 of 1.6 to 3 costs at the trip was not shown.
     - Low
     - rz_track's out1 servo is bounded, so every sample prints. The pending reason gives the
       analysis. A loopgain run at the trip supply bounds the cost.
     - interlock_rz, 1.66 to 3.13 in all 60 runs (pending); trip_pm, 62.3 to 65.4 deg at ss_1v7_m40 (looptrip), and 63.0 to 85.8 deg at fs_1v7_m40 and sf_1v7_m40 in the crossings.
   * - R22
     - The pocket bench no longer ran, the AC benches reached their operating points only by
       ngspice's transient fallback without checking the interlock, and make bench tagged every
       figure extracted.
     - Low
     - The pocket bench follows the bias's ports. loopgain, channel_loop, noise and psrr print rzok at their operating point and fail when the interlock is not tripped (loopgain still needs the transient fallback, which signoff notes), and the loop at the trip supply is a bench of its own. make bench takes its tag from signoff's
       own line on the blocks simulated from their schematics.
     - pocket_diode rerun at five corners (37.8 to 63.8 fF); the AC benches' runs.
   * - R23
     - While disabled at ff_1v9_105 the channel drew 238 nA, 230 nA of it in capnull_ready's
       least-length output pfets.
     - Low
     - Those pfets at 0.25 um, the new enable and park devices at 0.5 um or longer.
     - disabled_current_hot, 0.0123 uA after 20 us and 0.0055 uA after 1 ms at ff_1v9_105.

9 Review of the Wake Change
===========================

The cascode-bias park, capnull_enable, the two-unit bias loop and the MIM ready delay are a
change of architecture, so they were given to one fresh reviewer with the specification, the
architecture and the change alone. The reviewer ran decks of its own through ``signoff sim``
on the schematic (the core had not yet been redrawn): en-low pulses of 0.3 to 100 ns at every
corner, en toggled inside the stretch and during waking and settling, the rewake and wake
benches at the five corners and nine crossings, the ready delay and error over 30 samples,
the disabled current at ff_1v9_105, start-up on both ramps at eight corners, kicks into pb and
nb to test the bias loop, the saturation margins, the follower's phase margin, noise, and supply
dips. Three faults were shown.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and figure now
   * - W1
     - The ready error exceeds 1 mV under mismatch at ff_1v9_m40: 1.050 mV on the rewake bench
       (vin 0.15 V, 1 ns disable, 30 samples) and 1.045 mV on the wake bench, 3 of 120 runs of
       the reviewer's deck. The delay's 1/16-unit source runs up to 3.6 times fast while pb is
       still 121 mV low from the start-up kick, just when vout's last millivolt follows pb.
     - Medium
     - Not fixed. A 10% larger capacitor brings ff_1v9_m40 to 0.861 mV but ready to 0.997 us
       at ss_1v7_105 over 30 samples. A source that does not speed up while pb is low is the
       fix, and it is not built.
     - signoff/pending (ready_error_fast): 0.930 mV at most over 30 samples of the wake bench
       at ff_1v9_m40 on the extracted core and bias.
   * - W2
     - The op_margin probes and roles lacked the enable block and the park, so pytest and the
       margins run of ``make crossings`` stopped.
     - Medium
     - Probes regenerated by ``benches/op_margin.py --probes``, roles added, capnull_enable
       listed in the margins configuration (already done when the review ended).
     - pytest, and the crossings rerun (doc/crossings.md, section 9).
   * - W3
     - Rs halved by its length left the unit current 3.2 to 3.9% low and the follower's
       unity-gain frequency about 4% low, because res_high_po has head resistance.
     - Low
     - Rs at 18.17 um, which matches the one-unit loop's current within 0.1% at tt, ss and ff.
     - ugf and ugf_mismatch, 23.6 MHz at worst (ss_1v7_105), and 22.07 MHz at least over 30 samples at ss_1v7_m40.

The reviewer also found sound, on the schematic: every en-low pulse from 0.1645 to 100 ns reset
the bias and the interlock completely (below 0.164 ns nothing reset and ready stayed high, and
no width gave a partial reset), with a peak at most 18.8 mV over final, ready at most 0.901 us
after en and vout within 0.349 mV whenever ready was high; ien rising 12 to 25 ns after en and
falling 0.4 to 0.8 ns after it; en toggled inside the stretch and during waking and settling
(nine cases, ready at most 0.903 us, no glitch); the ready delay over 30 samples at ss_1v7_105
(0.872 to 0.929 us); no new device leaking more than 0.03 nA while disabled at ff_1v9_105;
start-up at eight corners with the droop ringing 1.41 to 2.30 mV; no ringing of the two-unit
bias loop, whose pb recovers with a time constant of 153 to 183 ns against 285 to 341 ns
before; stage 1's margins and the follower's phase margin within a few mV and 0.4 deg of the
channel before the change; and noise at ss_1v7_105 up by 1.0 uV, to 57.59 uV. The supply dips
and the hold on the slow ramp behaved as before, within about 20 mV, but at sf_1v7_m40 rzok's
edge is about 10 ns slower and the hold there reads 185 against 112 mV (the crossings rerun
reads 207.5 mV, listed in signoff/pending).

10 Review of the Macro
======================

The channel drawn as one macro, with the divider, capnull_ready and capnull_enable drawn and
each block in its own configuration, was given to one fresh reviewer with the specification,
the architecture and the change. The reviewer ran its own decks and configurations: the macro's
loop against channel_loop on the blocks and on the schematic at ff_1v9_m40, the wire loads
re-extracted, the extracted macro against the blocks with their wire load estimates on the
ready delay and the track time, the LEF under the kit flow's own power grid in OpenROAD, and
the wake and rewake benches under 30 mismatch samples at ss_1v7_105. Six faults were shown.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and figure now
   * - M1
     - The LEF could not be joined to power by the kit flow's pdn.tcl: the metal4 obstruction
       covered the metal3 vdd ring (PDN-0006), and vss had only a metal2 pin under it.
     - Medium
     - Metal4 over the vdd ring's bottom and sides and over the vss ring's bottom and sides,
       with via stacks, as pins of both nets.
     - ``make pdn`` (layout/pdn_check.tcl): the macro placed in a sky130hd floor plan under the
       platform's pdn.tcl, and check_power_grid passes on VDD and VSS. Part of ``make test``.
   * - M2
     - hold_released under mismatch at ss_1v7_105, vin 0.70 V: 118.2 and 114.9 mV in 2 of 30
       samples against 100 mV, at the interlock's release in the brown-out (nominal 53.5 mV,
       sigma 30.4 mV). The row has no samples.
     - Medium
     - The out1 hold pfet widened from 8 to 12 um (two fingers, drawn in the core). Rerun on
       the failing sample, vout 50 ns after the release reads 115.2 mV at 8 um, 13.1 mV at
       10 um, 10.2 mV at 12 um and 9.7 mV at 16 um, so 8 um sat at the edge of a cliff.
     - hold_released_mismatch, a new row with 30 samples at ss_1v7_105: 9.6 to 14.0 mV
       (``signoff sim`` of the wake bench, every block extracted). pm_mismatch keeps
       55.46 deg (55.48 deg before).
   * - M3
     - ready_delay_mismatch was run after a 1 ns disable, while later points exist (0.965 us
       nominal after 1 ms, 0.961 us after 20 us), and after the 1 ms disable 30 samples reached
       0.999 us, mean plus 3 sigma 1.004 us. The drawn blocks' wiring had added 22.8 fF to the
       0.23 pF delay node.
     - Medium
     - The delay MIM at 10 x 10 um, which gives the wiring's capacitance back, and the row run
       after the rewake bench's 20 us disable.
     - ready_delay_mismatch: 0.881 to 0.935 us over 30 samples after the 20 us disable, and
       ready_error_mismatch 0.443 mV at most over 30 samples at ss_1v7_m40 (``signoff sim``,
       every block extracted). The 1 ms disable, 4 to 7 ns later nominally, is not sampled in
       CI, since each of its runs takes about 110 s.
   * - M4
     - gain_mismatch leaves its band about 6 sigma away at the drawn size (sigma 0.0033), so a
       divider of quarter-area units would pass it, and the README said that res_high_po has no
       voltage coefficient (the model has one on the body).
     - Low
     - Wording: LVS holds each unit's width and length to the schematic, divider_gain the unit
       count and order, gain_mismatch the gain under mismatch.
     - README, layout section.
   * - M5
     - The README results and the datasheet came from runs before the divider, capnull_ready
       and capnull_enable were drawn.
     - Low
     - Both regenerated from the final run.
     - README and doc/datasheet.md.
   * - M6
     - The LEF gave no antenna data: vin reaches 32.4 um2 of gates and en 1.18 um2, with no
       diffusion.
     - Low
     - ANTENNAGATEAREA and ANTENNADIFFAREA of every signal pin, summed from the channel's
       schematic (layout/antenna.py), which LVS holds the drawing to.
     - The lef check of signoff/capnull_macro.toml; tests/test_antenna.py.

The reviewer also found sound: the macro's loop reads 75.67 to 76.15 deg at ff_1v9_m40 against
75.49 to 75.96 deg for the extracted blocks with their wire load estimates (77.94 to 78.50 deg
on the schematic), so neither the top-level wiring nor the divider's place over stage 1 costs
margin; the bench moves exactly the pair's 20 inn gate fingers; the wire load estimates equal
the macro's extraction rounded up (pb 14.3, rzok 11.5, en 8.7, ien 5.1, vout 3.6, ready 4.0,
fb 1.2, vin 1.0 and nb 0.7 fF); the extracted macro and the blocks agree on the ready delay
within 1.5 ns and on the track time within 0.2 ns; DRC and LVS of every configuration; every
pin at an edge; the supply straps' vias carry about ten times the channel's current.

11 Review of the Supply Monitor
===============================

ready in a supply dip below the range (design review R19, Q1 and Q3) needs a condition of its
own. The slow ramp showed vout leaving 10 mV of its value at the same supply, 1.38 to 1.45 V,
whether vin is 0.15 or 0.70 V, because stage 1's mirror-side cascode runs out of Vds there,
not the output. A sense of vout's own headroom would therefore miss the dips at vin 0.15 V, and
a supply monitor was chosen: 0.49 of the supply against the Vgs of an nfet at twice the bias
unit's density, with a speed-up capacitor for fast falls. A low vok gates ready and releases the
interlock. The monitor, before it was drawn, was given to one fresh reviewer with the
specification, the architecture's modes section and the change. The reviewer ran about 400
decks of its own on the schematic (slow ramps, dips of 0, 50 ns and 1 us at the bottom, the
droop, a 1.9 to 1.7 V step, kicks, input steps, power-up, ripple, the start-up, wake and rewake
benches), at the sign-off corners and the crossings, with 30 mismatch samples where the margin
was least. Eight faults were shown.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and figure now
   * - M7
     - A low vok did not always release the interlock: the 0.42/0.5 pfet on rdyb lost to the
       sense. In a dip to 1.45 V with no time at the bottom, vin 0.70 V, ready was low for only
       61 ns at ff_1v9_105 and came back with vok, undelayed, with vout 15.6 mV off (13.1 mV at
       ss_1v7_105); at sf_1v7_m40, 29 of 30 samples never released it.
     - High
     - The pfet on rdyb at 1/0.15, as the reset, so the interlock releases and the ready delay
       is cleared in every dip.
     - ready_dip_short and dip_overshoot_short, the dips with no time at the bottom at every
       corner; ready returns 0.34 to 0.65 us after the supply (``signoff sim`` of the dip
       bench, every block extracted).
   * - M8
     - The threshold follows the resistor corner against the MOS corner. At ss_1v7_105_rclow
       the monitor trips at 1.621 V and releases at 1.657 V nominal, and over 30 samples the
       50 mV droop at 1.7 V dropped ready in 3; the release reached 1.687 V.
     - High at that crossing; the sign-off corners keep 116 mV to the droop
     - Not fixed: a reference that does not follow the resistor corner is not built.
     - signoff/pending, monitor_crossings.
   * - M9
     - At sf_1v7_m40 and at the rchigh crossings the monitor trips at 1.42 to 1.49 V, where
       vout leaves 10 mV at 1.454 V by itself: over 30 samples on a slow fall, 11 had vout more
       than 10 mV off while ready was high (24.7 mV at most).
     - High at those crossings
     - Not fixed, as M8.
     - signoff/pending, monitor_crossings.
   * - M10
     - The layouts did not yet hold the monitor, xdip or the fourth NAND input, and three
       planted faults no longer applied.
     - High for landing
     - The monitor drawn inside the bias cell, xdip in the core, the NAND input in
       capnull_ready, vok routed in the macro; the patches refreshed.
     - DRC and LVS of every configuration; every fault applies and is caught (``make test``).
   * - M11
     - No row read the new function, and the dip deck scaled its error by ready (``>`` read as
       a redirection in a ``let``).
     - Medium
     - Rows ready_dip, dip_overshoot, ready_steady and their short-dip pair; ``gt`` in the
       deck.
     - The dip and steady benches in signoff/capnull.toml; failure note on the dip bench's
       redirect.
   * - M12
     - Stage 1 now turns on at the monitor's release, so interlock_trip reads 1.537 to 1.585 V
       over 30 samples at ss_1v7_m40 against 1.60 V, and 1.620 V at fs_1v7_m40.
     - Medium
     - The rows keep their limit; the reasons and the README give the new trip.
     - interlock_trip, met with 12 mV to spare in the sign-off run; crossings in
       signoff/pending.
   * - M13
     - At 0.9 to 1.1 V of supply vok reads high, since the monitor loses its own bias there.
       ready stays low only because the interlock has released.
     - Low
     - Written down.
     - README, states section; signoff/pending, hold_low_supply.
   * - M14
     - No wire load on vok, op_margin's roles lacked the new devices, and the supply current
       had risen by about 29 uA.
     - Low
     - cw_vok from the macro, the roles added, the README's figures from the sign-off run.
     - spice/capnull.spice, benches/op_margin.py, README results.

The reviewer also found sound, on the schematic: the static trip and release as stated; every
dip at the five sign-off corners, with ready falling 11 to 41 ns before vout leaves 10 mV; dips
of 50 and 200 ns at the bottom; 30 samples of the 1.3 V dip at ff_1v9_m40 (7.30 to 9.03 mV at
ready's fall); the 50 mV droop at 1.7 V at the sign-off corners and five crossings, and over 30
samples at ss_1v7_m40, ss_1v7_m40_rclow and fs_1v7_m40; a 1.9 to 1.7 V step in 100 ns; kicks
and full-scale steps over 30 samples; power-up with en high at every corner, with one ready
rise each; 20 mVpp ripple at 2 and 20 MHz through the threshold, with no chatter; and the wake
and rewake rows. It did not run the drawn blocks, en toggled in a dip, edges other than 100 ns
or supplies under 0.9 V.

12 Limits of Use
================

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 24 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Written in
   * - L1
     - An en-low pulse shorter than 1 ns can let ready rise again briefly: capnull_ready takes
       en from the pin, rzok the stretched ien.
     - Low
     - Minimum en-low width of 1 ns stated.
     - README, pin table; datasheet section 4.

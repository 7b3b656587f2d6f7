# capnull

capnull is the telemetry driver of a power-management chip. It is a non-inverting gain-of-2
amplifier that takes a divided rail (0.15 to 0.70 V) to the 2 pF sampling capacitor of the
housekeeping ADC (0.3 to 1.4 V). It is built in SKY130 from nfet_01v8, pfet_01v8, res_high_po
and cap_mim_m3_1, and runs from 1.7 to 1.9 V over -40 to 105 C.

The amplifier is a two-stage Miller design whose right-half-plane zero is cancelled by a
tracking nulling resistor. Rz is a triode nfet whose gate is driven from a scaled replica of the
second stage, so Rz follows 1/gm6 over process and temperature.

## 1 Block Diagram

The channel holds its own constant-gm bias, the amplifier core, the enable's minimum disable
time, the wake-up delay and the feedback divider.

```
                 capnull_enable (minimum disable time)  ien           en
                 <-------------------------------------------------------+
            capnull_bias                                                  |
            (beta multiplier, res_high_po Rs,                             |
             start-up, enable)                                            |
                 | pb, nb                                                 |
                 v                                                        |
 vin --> inp +------------------------- capnull_core --------------------------+
             | capnull_stage1          capnull_comp           capnull_stage2   |
             | PMOS pair, folded  out1  Cc + triode Rz,  out1  NMOS common      |
     +-> inn | into NMOS cascodes ----> gate from a      ----> source, PMOS     |--+--> vout
     |       | PMOS cascode mirror,     stage-2 replica,        load            |  |    ADC switch
     |       | output hold, bias park   Rz-ready interlock                     |  |    and 2 pF
     |       +----------------------------------+------------------------------+  |
     |                                          | rzok                            |
     |                                capnull_ready (delay, en gate) --> ready    |
     +---- fb ---- capnull_divider (Rf = Rg, 4 + 4 res_high_po units, lead Cf) ----+
```

## 2 Pins and States

The channel is one subcircuit, `capnull vdd vss en vin vout ready`. Its pins are listed in the
table below.

| Pin | Type | Function |
|---|---|---|
| vdd | supply | 1.7 to 1.9 V |
| vss | supply | Ground |
| en | input, 1.8 V CMOS | High runs the channel. Low turns the bias, both stages and the start-up branch off and holds vout low. Every disable lasts at least 10 to 30 ns inside the channel. An en-low pulse must last at least 1 ns. A shorter one can let ready rise again briefly, while vout is off, before it falls for the new wake |
| vin | input | Divided rail, 0.15 to 0.70 V, from a source of about 10 kOhm |
| vout | output | 2 vin into the ADC's track switch and 2 pF, 0.3 to 1.4 V |
| ready | output, 1.8 V CMOS | High once wake-up is complete, for a load of up to 50 fF |

The channel moves through the states below. The Rz-ready interlock trips once the replica of
stage 2 carries half its current, so the Rz gate is up, and releases below a third of it or
while the supply monitor reads the supply below its threshold.

| State | en | Bias and stages | Interlock (rzok) | vout | ready |
|---|---|---|---|---|---|
| Disabled | low | off, pb at vdd and nb at vss, start-up branch off | reset, low | held low, at most 10 mV | low |
| Waking | high | bias starting, stage 1 held off | released, low | held low, at most 0.1 V | low |
| Settling | high | running | tripped, delay counting | moving to 2 vin | low |
| Enabled | high | running | tripped, delay elapsed | 2 vin | high |
| Brown-out | high, vdd below the monitor's threshold | stage 1 off | released, low | held low, at most 0.1 V | low |

The hold follows the interlock itself. While rzok is low a pfet pulls out1 to vdd, so M6 holds
vout at vss against the load of stage 2, and stage 1's cascode biases are parked where the
cascodes conduct (biasp at vss, biasn at vdd, their diodes switched out). At the trip the hold
and the park let go together. The cascode biases then approach their levels from the side where
the mirror already works, so the loop settles to 2 vin without passing it, while the delay of
capnull_ready counts (a sixteenth of a bias unit into a 10 x 10 um MIM capacitor, about 0.23 pF
with its drawn wiring, no counter).
ready means that wake-up is complete, not that vout is settled at every later instant: an input
step, a droop or the ADC's own kickback moves vout while ready stays high. ready falls at once
with en, with the interlock or with the supply monitor, because all three gate it directly.

capnull_enable stretches every disable. Its internal enable follows en's fall at once and its
rise only after a timing node has refilled, so even a 1 ns en-low pulse resets the bias and the
interlock completely and the channel goes through an ordinary wake. A shorter pulse still
resets the channel, but ready can rise again briefly before it falls. Without the stretch, a
pulse of 1 ns left the interlock tripped while nb fell by a third, and ready returned 1.65 us
later.

The hold is shown down to 1.2 V of supply, the depth of the wake bench's brown-out. At
ss_1v7_m40 and 1.0 V it cannot pull vout under 0.1 V, and at three crossings of the corner
ranges it lags the release, as signoff/pending lists.

The supply monitor inside capnull_bias reads 0.49 of the supply, from a divider of eight
res_high_po units, against the Vgs of an nfet at twice the bias unit's density at the unit's
own current, which holds within 0.760 to 0.773 V over the sign-off corners (a deck of
unit-current diodes on the extracted bias, outside CI, 2026-12-26). On a slow fall vok
drops at 1.51 to 1.53 V and rises again 27 to 44 mV higher (monitor_trip and monitor_release of
signoff/capnull_bias.toml, 1.512 to 1.532 V and 1.544 to 1.574 V on the extracted bias). A
1.34 pF speed-up capacitor across the divider's upper half lets the tap follow a fast fall more
closely, so in a dip with 100 ns edges vok falls earlier in supply, while a 50 mV droop at 1.7 V
leaves it high. A low vok gates ready directly and lifts the interlock's rdyb, so ready falls
first and the channel then enters the brown-out state with the ready delay cleared. Once the
supply is back above the release the channel wakes as after en, and ready rises a full delay
later.

This is shown for dips from the corner's supply (1.7, 1.8 or 1.9 V) to 1.3 and 1.45 V with
100 ns edges, 2 to 6 V/us, and 1 us or nothing at the bottom, at vin 0.15 and 0.70 V, by the
dip bench at every corner with every block extracted. In the clean-clone CI of 2026-12-26 the
largest error of vout while ready is high is 9.69 mV against 10 mV (ready_dip and
ready_dip_short, ff_1v9_m40, vin 0.15 V, dip to 1.3 V), and vout peaks at most 9.8 mV over its
final value before ready rises again (dip_overshoot and dip_overshoot_short, tt_1v8_27). ready
stays at 0.9998 of the supply or more through the ADC's kick, a full-scale input step and the
50 mV droop (ready_steady). The largest error comes at vin 0.15 V, where the falling supply
itself moves vout by about 0.15 mV/ns through the amplifier's supply rejection, and ready
falls about 44 ns into the fastest dip (records of the dip bench at ff_1v9_m40 and tt_1v8_27,
every block extracted, 2026-12-26). Faster edges, deeper dips and the crossings of the
corner ranges are not shown: the monitor's threshold follows the resistor corner against the
MOS corner, and at some crossings it trips too late or drops ready in the droop
(signoff/pending).
Between 0.9 and 1.1 V of supply the monitor loses its own bias and vok reads high again, and
the interlock alone keeps ready low there.

The figure below shows a wake after a 20 us disable at ff_1v9_m40, the corner where the
output rose to 1.902 V before the cascode park. It comes from `make wakeup` of 2026-12-26 (one
run of the wake bench with every block extracted). The interlock trips 0.167 us after en rises,
vout leaves the held level as out1 comes down from vdd and rises to its final 1.400 V without
passing it, and ready rises 0.382 us after en.

![Wake-up at ff_1v9_m40](doc/datasheet/wake_up.png)

The figure below shows a dip from 1.9 to 1.3 V at ff_1v9_m40 and vin 0.15 V, the corner whose
supply falls fastest, from `make dipfigure` of 2026-12-26 (one run of the dip bench with every
block extracted). ready falls 43.7 ns after the supply starts to fall, vout is held low through
the dip, and ready rises 0.437 us after the supply is back.

![Supply dip at ff_1v9_m40](doc/datasheet/dip.png)

## 3 Blocks

Each block is one hand-written SPICE subcircuit in spice/, and every one is also drawn by a
klayout.db script in layout/, so every sign-off figure simulates their extracted netlists. The
table gives the ports in their order.

| Block | Ports | Function |
|---|---|---|
| capnull_enable | vdd vss en ien | Minimum disable time. ien falls with en at once, and a 1 ns en-low pulse holds it low for 19 to 33 ns |
| capnull_bias | vdd vss en pb nb vok | Beta multiplier (K = 8, cascoded, 5 uA unit, its loop at two units) with a res_high_po Rs and a start-up branch that turns off, and the supply monitor. en (ien from capnull_enable) low holds pb at vdd, nb at vss and the start-up branch off |
| capnull_monitor | vdd vss nb vok | Supply monitor inside capnull_bias: 0.49 of the supply against an nfet Vgs at twice the bias unit's density, 1 pF speed-up capacitor, vok low below 1.51 to 1.53 V |
| capnull_stage1 | vdd vss inp inn pb nb out1 rzok | PMOS pair (4 x 40/0.15 a side), NMOS fold and cascodes, wide-swing PMOS cascode mirror, tail held off, out1 pulled up and the cascode biases parked until rzok |
| capnull_stage2 | vdd vss out1 pb vout | M6 (160/0.3) at gm/Id near 20, PMOS load of 58 bias units (290 uA) |
| capnull_comp | vdd vss en vok out1 vout pb rzok | Cc = 1.0 pF MIM in series with a triode Mz of 31 fingers, gate from a replica of stage 2, and the Rz-ready interlock, reset while en or vok is low |
| capnull_ready | vdd vss en vok pb rzok ready | Wake-up delay from the trip (1/16 of a bias unit into a 0.23 pF MIM capacitor) and the ready output, gated by en, vok and rzok |
| capnull_divider | vout fb vss | Rf = Rg = 50 kOhm, four 12.5 kOhm units each, 0.2 pF lead capacitor across Rf |
| capnull_core | vdd vss en inp inn pb nb vout rzok vok | Stage 1, stage 2 and the compensation, drawn as one cell |
| capnull | vdd vss en vin vout ready | The channel |

Mz and its replica Ma sit in isolated p-wells, with each body tied to its own source, so the
Rz gate fits under 1.7 V at ss_1v7_m40. Stage 1 stays off until the replica carries half its
current, and the interlock has about 50 mV of hysteresis. The project row interlock_trip holds
the supply at which the tail turns on to 1.60 V or less over 30 samples at ss_1v7_m40 on the
100 us ramp. Since the supply monitor holds the interlock released until its own release, the
tail now turns on at 1.541 to 1.590 V there in the sign-off run, against 1.475 to 1.521 V
before the monitor, and the crossings reached 1.620 V at fs_1v7_m40 on the schematic
(signoff/pending). Stage 1 does start before Rz is fully within its
tracking band: interlock_rz asks for Rz times gm6 of at most 1.25 at the trip and reads 1.57 to
3.11 in the same run, so it stands in signoff/pending after three recorded attempts and an
analysis that puts it out of reach. trip_pm shows what that costs: the follower keeps 62.0 deg
of phase margin or more with the supply at the interlock's own trip.

## 4 Layout

### 4.1 Macro

The channel is delivered as one macro, capnull, drawn by layout/capnull.py from the blocks'
own scripts. The core lies along the bottom with the bias to its right. A column of metal3 jogs
between them joins the core's pins on its right edge to the bias's on its left edge and to
capnull_enable, which sits over the bias beside capnull_ready. Both are flipped, vss on top, so
their vdd meets the bias's, and a band of tracks over the enable carries rzok, pb, en and the
monitor's vok on to the ready's pins. vok joins the bias, the core and the ready through the
same column and band. The divider sits over stage 1 between the pair's risers and Cc, so fb is a
short metal3 run from the pair's inn riser, and vout reaches it in metal4 from Cc's top plate.
A vss ring in metal1 and metal2 sits inside a vdd ring in metal3, and every signal pin leaves
the top edge on metal4 over both.

The script writes build/gds/capnull.gds and the LEF abstract build/lef/capnull.lef (CLASS
BLOCK, each pin on its own metal, every used metal layer obstructed over the cell but for the
pins), and `make layout` writes the macro's LVS netlist, the channel's schematic less its wire
load estimates, to build/lvs/capnull.spice. None of them is committed. The table gives the
pins, in um from the cell's lower left corner.

| Pin | Layer | Edge | Place (um) |
|---|---|---|---|
| vin | metal4 | top | x = 30.48 |
| vout | metal4 | top | x = 103.58 |
| ready | metal4 | top | x = 257.69 |
| en | metal4 | top | x = 259.19 |
| vdd | metal4 and metal3 | the outer ring, at the left, bottom and right edges in metal4 | 1.6 wide |
| vss | metal2 and metal4 | metal2 at the left edge (y = 37.4), metal4 over the inner ring's bottom and sides | 1.6 wide |

Both supplies carry metal4, where a chip's power grid meets a macro: the vdd ring's bottom and
sides and the vss ring's bottom and sides, each joined to its ring by via stacks. `make pdn`
(layout/pdn_check.tcl, part of `make test`) places the macro in a small sky130hd floor plan,
builds the kit flow's own grid from its platform pdn.tcl and checks that every VDD and VSS
shape connects. The LEF gives each signal pin's antenna areas, summed from the channel's
schematic by layout/antenna.py (32.4 um2 of gate on vin, 1.18 um2 on en).

The macro is 388.54 by 74.80 um (29061 um2), 1.30 times the 22438 um2 of its blocks, and its
extraction holds 2415 fF of wiring capacitance. The supply monitor added 42 by 38 um to the
right of the bias. `signoff run signoff/capnull_macro.toml` passes
DRC (KLayout and Magic), LVS, pex and the lef check, and reads the gain-of-2 loop's phase margin
on the drawn macro (row channel_pm, benches/macro_loop.py). That bench copies the extracted
netlist with the pair's 20 gate fingers on fb moved to a port of their own and injects between
that port and fb, since the loop closes inside the one drawn cell. In the clean-clone CI of
2026-12-26 it reads 75.63 deg at worst (ff_1v9_m40, vin 0.70 V), against 75.46 deg for the
extracted blocks with the wire load estimates below. A divider tap drawn to the wrong unit
(tests/faults/divider_tap.patch) is caught by the macro's LVS and by the divider's own.

The wiring between the blocks in signoff/capnull.toml, where each block is extracted alone,
comes from the macro: layout/wire_load.py takes each channel net's capacitance in the extracted
macro less that of the blocks' own extractions, and spice/capnull.spice carries the result,
rounded up to the whole fF, as its cw_ estimates (pb 16 fF, rzok 12, vok 12, en 11, ien 6,
ready 5, vout 4, fb 2, vin 1 and nb 1 fF).

![capnull macro layout](doc/capnull_layout.png)

### 4.2 Blocks

Every block is drawn by its own script in layout/ and signed off on its own configuration,
which passes DRC (KLayout and Magic), LVS and pex and holds one row on the block alone at
tt_1v8_27 and two extreme corners. The table gives each cell's size from those runs in the
clean-clone CI of 2026-12-26.

| Cell | Area | Wiring capacitance | Configuration and row |
|---|---|---|---|
| capnull_core | 14343 um2 | 1537 fF | signoff/capnull_core.toml, core_ugf (follower UGF into 2.5 pF) |
| capnull_bias | 5639 um2 | 470 fF | signoff/capnull_bias.toml, bias_unit (unit current after a 10 us ramp, 3.2 to 8.2 uA), monitor_trip (1.47 to 1.62 V) and monitor_release (1.65 V at most) on a slow ramp |
| capnull_divider | 1129 um2 | 27 fF | signoff/capnull_divider.toml, divider_gain (vout over fb at DC, 1.995 to 2.005) |
| capnull_ready | 1014 um2 | 112 fF | signoff/capnull_ready.toml, trip_to_ready (rzok to ready, 0.27 to 0.66 us) |
| capnull_enable | 313 um2 | 38 fF | signoff/capnull_enable.toml, disable_stretch (ien low after a 1 ns en pulse, 10 to 50 ns) |

The core holds a two-dimensional common-centroid input pair (ABBA over BAAB) with dummies and
its own guard ring, interdigitated fold sinks and mirror loads, guard rings around the NMOS and
PMOS groups, Mz and Ma in their own p-wells in deep n-well, and Cc with its top plate on vout.
Its bias and ready nets leave on channel tracks at its right edge, and inp, inn and vout at its
top. The bias draws every device of its two-unit beta multiplier as two fingers of the unit,
with Rs straight in its own p-tap ring, and its pins on its left edge. The supply monitor sits
to its right: the divider's units as two halves in series in vertical columns under the speed-up
capacitor, the foot across their top ends and the comparator on the bias's channel tracks.

The divider's eight res_high_po units lie side by side in the order F G G F F G G F (F for Rf,
G for Rg), so the centroids of Rf and Rg coincide, with a dummy unit at each end whose heads are
both on vss. Each unit joins the next one of its own resistor at alternate ends, and fb is
tapped where the fourth Rf unit meets the first Rg unit. Cf is placed left of the units with
its top plate on vout. Every unit of the string is equal and sees the same body, so
divider_gain reads 2.0000 at every corner and guards the drawn unit count and order, while LVS
holds each unit's width and length to the schematic. gain_mismatch holds the channel's gain
under the units' mismatch, which at the drawn size leaves its 1.98 to 2.02 band about 6 sigma
away (sigma 0.0033 of the gain, extracted).

capnull_ready and capnull_enable put vdd along the top, vss along the bottom and every signal
port on a track at the left edge. The ready delay's MIM sits right of the rows, and the delay
net's metal4 track runs onto its top plate. The extraction puts 22.8 fF of wiring on the
delay node, so the MIM is 10 x 10 um, which keeps the node's total at the 0.23 pF that the
delay was sized for. ready then comes 0.898 us after en at worst and 0.923 us over 30 samples
(ss_1v7_105, clean-clone CI of 2026-12-26).

![capnull_core layout](doc/capnull_core_layout.png)

## 5 Results

Every figure below comes from `signoff run signoff/capnull.toml` in the clean-clone CI of
2026-12-26, with every block (core, bias, divider, capnull_ready and capnull_enable) extracted
from its layout and the wiring between them from the macro's extraction. The corners are
tt_1v8_27, ss_1v7_m40, ss_1v7_105, ff_1v9_m40 and ff_1v9_105. Each row gives the typical
figure and the worst over the corners, with its corner. The source column says what the bench
simulates: extracted, schematic where a bench holds a block from its schematic on purpose (the
stage 2 and compensation benches of rz_track), and model for the Verilog-A model.

| Row | Limit | tt_1v8_27 | Worst (corner) | Source | Status |
|---|---|---|---|---|---|
| Closed-loop gain, 0.15 to 0.70 V in | 1.98 to 2.02 | 1.9999 | 1.9998 (ff_1v9_105) | extracted | met |
| Open-loop DC gain at 0.85 V out | >= 66 dB | 92.2 dB | 85.5 dB (ff_1v9_105) | extracted | met |
| Phase margin, 2.5 pF follower, vcm 0.3 and 0.7 V | >= 55 deg | 62.0 deg | 57.2 deg (ff_1v9_m40) | extracted | met |
| Unity-gain frequency, 2.5 pF follower | >= 20 MHz | 30.0 MHz | 23.5 MHz (ss_1v7_105) | extracted | met |
| Phase margin of the gain-of-2 loop, vin 0.15 to 0.70 V | >= 55 deg | 79.9 deg | 75.5 deg (ff_1v9_m40) | extracted | met |
| Start-up, 1 us and 100 us supply ramps | <= 10 us | 0.28 us | 2.17 us (ss_1v7_m40, 100 us ramp) | extracted | met |
| THD, 1.0 Vpp out at 100 kHz | <= -60 dB | -86.5 dB | -81.2 dB (ss_1v7_m40) | extracted | met |
| Settling of a 0.5 V step to 0.1% | <= 250 ns | 92.8 ns | 124.9 ns (ss_1v7_105) | extracted | met |
| Input offset, sigma of 100 fixed-seed samples | <= 3 mV | 2.48 mV | (typical only) | extracted | met |
| Supply current at mid-scale | <= 1 mA | 0.457 mA | (typical only) | extracted | met |
| Input noise, 10 Hz to 1 MHz, .noise estimate (stretch) | <= 60 uVrms | 47.5 uVrms | 56.6 uVrms (ss_1v7_105) | extracted | met |
| Model UGF error against the extracted transistors | <= 15% | 2.26% | 3.05% (ff_1v9_m40) | model | met |
| Model SFDR, 0.3 to 1.4 V out (stretch) | >= 70 dB | 87.5 dB | 82.0 dB (ss_1v7_m40) | model | met |

The project's own rows are in the table below, from the same run. The wake rows come from the
wake bench at vin 0.15 and 0.70 V, after a 20 us disable and a 50 ns one at every corner and
after a 1 ms disable at ff_1v9_105, and from the rewake bench after power-up with en low and
after disables of 20 us, 50 ns, 5 ns and 1 ns.

| Row | Limit | Figure | Source | Status |
|---|---|---|---|---|
| Rz times gm6 at 0.3, 0.85 and 1.4 V out (rz_tracking) | 0.8 to 1.25 | up to 1.204 (ff_1v9_105) | schematic stage 2 and compensation | met |
| Start-up on the 100 us ramp, 30 samples at ss_1v7_m40 | <= 10 us | 3.78 us at most | extracted | met |
| Ring through a 50 mV droop, 30 samples at ss_1v7_m40 | <= 10 mV | 2.83 mV at most | extracted | met |
| Follower UGF, 30 samples at ss_1v7_105 and ss_1v7_m40 | >= 20 MHz | 21.09 MHz at least (ss_1v7_m40) | extracted | met |
| Follower phase margin, 30 samples at ff_1v9_m40 (pm_mismatch) | >= 55 deg | 55.81 deg at least | extracted | met |
| Follower phase margin at the trip supply, ss_1v7_m40 (trip_pm) | >= 45 deg | 62.0 deg at least | extracted | met |
| Closed-loop gain, 30 samples at tt_1v8_27 (gain_mismatch) | 1.98 to 2.02 | 1.9940 to 2.0055 | extracted | met |
| ADC track time to 1 mV after switching from the other end of the range (track_time) | <= 250 ns | 82.4 ns (ss_1v7_m40, 1.4 V out) | extracted | met |
| Model SFDR against the transistors', 1.1 Vpp at 100 kHz (model_sfdr_error) | <= 3 dB | 1.54 to 2.44 dB, 8.14 dB at ff_1v9_105 | model against extracted | missed, pending |
| Supply current while disabled (disabled_current, _long, _hot) | <= 1 uA, <= 0.1 uA hot | 0.0131 uA (ff_1v9_105) | extracted | met |
| Wake-up, en to vout within 1 mV (wake_up, wake_up_long) | <= 1 us | 0.624 us (ss_1v7_105) | extracted | met |
| Output above final from en to ready (wake_overshoot, wake_overshoot_cold) | <= 0.1 V | 17.5 mV (ff_1v9_m40) | extracted | met |
| The same, 30 samples at ff_1v9_m40 (wake_overshoot_mismatch) | <= 0.1 V | 18.6 mV at most | extracted | met |
| en to ready (ready_delay, ready_delay_wake, ready_delay_long) | <= 1 us | 0.898 us (ss_1v7_105) | extracted | met |
| The same, 30 samples at ss_1v7_105 after a 20 us disable (ready_delay_mismatch) | <= 1 us | 0.923 us at most | extracted | met |
| vout while disabled (hold_disabled, hold_disabled_long) | <= 10 mV | 0.115 mV (tt_1v8_27) | extracted | met |
| vout while en is high and the interlock released (hold_released) | <= 0.1 V | 8.57 mV (ff_1v9_105) | extracted | met |
| The same, 30 samples at ss_1v7_105 (hold_released_mismatch) | <= 0.1 V | 6.36 mV at most | extracted | met |
| vout from 0.8 V of supply to the trip (hold_released_ramp) | <= 0.1 V | 84.1 mV (ss_1v7_m40, 1 us ramp) | extracted | met |
| vout error when ready rises (ready_error, ready_error_long, ready_error_rewake) | <= 1 mV | 0.369 mV (ff_1v9_m40) | extracted | met |
| The same, 30 samples at ss_1v7_m40 (ready_error_mismatch) | <= 1 mV | 0.527 mV at most | extracted | met |
| vout error while ready is high in a supply dip, 1 us or nothing at the bottom (ready_dip, ready_dip_short) | <= 10 mV | 9.69 mV (ff_1v9_m40, vin 0.15 V, dip to 1.3 V) | extracted | met |
| vout over final from a dip until ready rises again (dip_overshoot, dip_overshoot_short) | <= 0.1 V | 9.80 mV (tt_1v8_27) | extracted | met |
| ready's lowest level over the supply through the ADC kick, a full-scale step and a 50 mV droop (ready_steady) | >= 0.9 | 0.9998 (ss_1v7_105) | extracted | met |
| Input-referred supply rejection at 1 kHz (psrr_dc) | >= 50 dB | 53.15 dB (ff_1v9_105) | extracted | met |
| Input-referred supply rejection at 1 MHz (psrr_1mhz) | >= 40 dB | 41.79 dB (ss_1v7_105) | extracted | met |
| The same at 1 kHz, stretch (psrr_dc_stretch) | >= 60 dB | 53.15 dB (ff_1v9_105) | extracted | missed, pending |
| Tail-on supply, 30 samples at ss_1v7_m40 (interlock_trip) | <= 1.60 V | 1.590 V at most | extracted | met |
| Rz times gm6 at the trip, 30 samples at ss_1v7_m40 (interlock_rz) | <= 1.25 | 1.57 to 3.11, every run measured | schematic stage 2 and compensation | missed, pending |

The drawn blocks' own rows and the macro's are in section 4. The macro's loop reads 75.63 deg
at ff_1v9_m40 on the extracted macro, against 75.46 deg for the extracted blocks with their
wire load estimates above.

For comparison, a fixed res_high_po Rz sized to 1/gm6 at tt gives Rz times gm6 of 0.942 to
1.040. The constant-gm bias sets gm6 through its own res_high_po Rs, so the poly resistor tracks
1/gm6 closely in this channel. The MOS Rz follows M6 over the output range instead.
doc/crossings.md gives the crossings of the corner ranges, run before the blocks were drawn.
Three rows missed there (psrr_dc at ff_1v7_105, and both hold rows at three crossings), and
each stands in signoff/pending with every other open item. The planted faults are each caught
in the same run: the mis-scaled replica by rz_tracking, the ungated start-up branch by
disabled_current, the removed interlock reset by hold_disabled, Cc on the mirror's diode side
by function_typ (0.69 against 1.98 to 2.02), the removed cascode park by wake_overshoot_cold,
ready's NAND reading en instead of vok by ready_dip (29.8 mV at ss_1v7_m40), the replica's gate
strap by LVS of the core, and a divider tap drawn to the wrong unit by LVS of the divider and
of the macro. Judged on model_ugf, as in the runs before, the Cc fault also fails, at 26 to 36%
against 15% at every corner.

## 6 Model

model/capnull.va is the behavioural model of the core, in Verilog-A for OpenVAF. It has the
core's ports less the bias (vdd, vss, inp, inn, vout), so the divider and the ADC load close its
loop as they close the transistors'. Its equations are continuous-time, with no event
functions.

| Part | Equation |
|---|---|
| Stage 1 | i1 = isl tanh(gm1 (1 + kcm (vic - vicm)) vd / isl) out of out1, with vic = (v(inp) + v(inn)) / 2, into r1 and c1 about v1q |
| Compensation | cc in series with rz from vout to out1, and cf from out1 to vout |
| Stage 2 | i2 = gm6 (v(out1) - v1q) + (x + a2 x^2 + a3 x^3) / r2 out of vout, with x = v(vout) - vmid, and c2 |
| Supply | iq from vdd to vss |

The slew rate is isl / cc, the DC gain gm1 r1 gm6 r2, and the zero residue is set by rz against
1/gm6. The model bench (benches/model.py, the command bench `model` of signoff/capnull.toml)
measures every parameter on one block alone at the corner of the run: stage 2 with a servo on
out1 that holds its output (gm6, r2, c2, cf, the input capacitance, v1q and the DC transfer
whose cubic gives a2 and a3), stage 1 with out1 held at v1q (gm1, r1, c1, isl from the tail
steered to each side, and kcm from gm1 at twelve input levels over 0.15 to 0.70 V), and the
compensation between held out1 and vout (cc and rz from its transfer admittance, and its shunt
capacitances). The wiring capacitance of the drawn core at out1 and vout is read from its
extracted netlist and added. The same run then takes the follower loop gain of the model and
of the extracted transistors, each into 2.5 pF, at 0.3 and 0.7 V. Last, it takes the SFDR of
the model in the channel (64k points) and of the channel on transistors (the thd bench's own
deck and 4096-point record), both at 1.1 Vpp from 0.3 to 1.4 V and 100 kHz, and prints both and
their difference, which the row model_sfdr_error judges. Where the transistor follower has no
phase margin, as under the Cc fault, the channel oscillates, so that comparison is not run and
the row fails as not measured.

The transistor follower starts its operating point from nodesets taken from the block
benches (its output, out1 at stage 2's balance, and the bias lines), since the bias has a state
with no current and a faulted loop may have no stable balance. Stage 2's DC sweep drops the
points at which its servo is off balance, up to a twentieth of the sweep, and says so.

In the sign-off run of the clean-clone CI on 2026-12-26, the model's follower UGF lies within
3.1% of the extracted transistors' at every corner and both levels (model_ugf, 3.05% at worst
at ff_1v9_m40). The planted fault that returns Cc to the mirror's diode side of stage 1
changes no block, so the model's parameters hardly move, while the transistors' follower gains
a right-half-plane pole, and model_ugf fails on it at every corner (26 to 36%). Sign-off judges
that fault on function_typ, one transfer run, since the model bench on the faulted copy took
539 s of CI.

The transistors' distortion at full swing is second order. Stage 2's curve alone (a2 of -0.17
to -0.29 1/V) is suppressed by the loop gain to -93 to -100 dBc, and most of the second
harmonic comes from gm1 following the input common mode (kcm of -0.050 to -0.082 1/V), which
modulates the differential input that the loop needs at 100 kHz. The table gives the SFDRs at
1.1 Vpp and 100 kHz from the model bench of the clean-clone CI of 2026-12-26 (model, against
the channel with every block extracted). Each is the worse of vout and the sampling capacitor,
and every spur is the second harmonic.

| Corner | a2 (1/V) | kcm (1/V) | Model | Transistors | Error |
|---|---|---|---|---|---|
| tt_1v8_27 | -0.222 | -0.0633 | 87.51 dB | 85.91 dB | 1.60 dB |
| ss_1v7_m40 | -0.172 | -0.0817 | 82.02 dB | 80.49 dB | 1.53 dB |
| ss_1v7_105 | -0.237 | -0.0500 | 87.75 dB | 85.31 dB | 2.43 dB |
| ff_1v9_m40 | -0.193 | -0.0609 | 90.35 dB | 88.35 dB | 2.00 dB |
| ff_1v9_105 | -0.285 | -0.0572 | 92.46 dB | 84.30 dB | 8.16 dB |

ff_1v9_105 misses the 3 dB row. There the transistors' second harmonic comes from the input
current through the 10 kOhm source, because inp's capacitance falls from 136 to 104 fF over the
input range as the replica xm1r leaves triode. With the input capacitances in the model that
corner met the row, but the four others missed it, since vout also couples into the shared pb
line and moves stage 1, a path that the model has no port for. At the four corners that meet
the row, those two omissions roughly cancel. doc/attempts/ (Model SFDR, Attempts 1 to 3) gives
the figures, and signoff/pending lists the row.

`make sweeps` (rerun on 2026-12-26 with a2 and kcm in the model) gives the model's figures at
1.0 Vpp and 100 kHz below, beside the transistors' from the thd bench at the same swing
(`signoff sim signoff/capnull.toml thd --corner NAME -j 2` at each corner, core and bias
extracted, divider, capnull_enable and capnull_ready as schematics, before those three were
drawn; the thd row of the CI run on the drawn blocks reads -86.5 dB at tt_1v8_27 and -81.2 dB
at ss_1v7_m40). The
transistors' SFDR is read from that bench's records. The model's INL stays within 0.0069 mV
over the output range.

| Corner | Model THD | Model SFDR | Transistors' THD | Transistors' SFDR |
|---|---|---|---|---|
| tt_1v8_27 | -88.21 dB | 88.33 dB | -86.57 dB | 86.67 dB |
| ss_1v7_m40 | -82.82 dB | 82.85 dB | -81.25 dB | 81.28 dB |
| ss_1v7_105 | -88.20 dB | 88.58 dB | -85.80 dB | 86.08 dB |
| ff_1v9_m40 | -91.08 dB | 91.18 dB | -89.08 dB | 89.14 dB |
| ff_1v9_105 | -92.83 dB | 93.29 dB | -84.27 dB | 84.91 dB |

The transistors' THD row stays the figure for distortion.

## 7 Tools

The project needs ngspice 45, OpenVAF, the SKY130 PDK under PDK_ROOT, KLayout with its Python
module (PYTHON_EXE names that Python), Magic and Netgen, OpenROAD with the kit flow's sky130hd
platform (PLATFORM_DIR, /opt/orfs/flow/platforms/sky130hd by default), Python 3 with NumPy and
Matplotlib, and `signoff`, the project's sign-off command. The last line of `signoff run` is its verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in
signoff/pending. .ci/run installs pytest, NumPy and Matplotlib, checks the tools and runs
`make test`. On the final design three clean-clone runs with an empty HOME, on 8 cores
(2026-12-26), took 19 min 45 s, 19 min 51 s and 20 min 20 s, so the 20 min allowed with the
supply dip's rows is met only at the edge, and the earlier aim of 15 min is not. The channel's
configuration takes about 19 min of it (its rows 948 to 999 s, its faults 163 to 175 s), and
the six configurations of the drawn blocks and the macro about 1.5 min together. Two later
runs with only documents changed took 20 min 0 s and 29 min 27 s; in the second the channel's
rows took 1372 s and its faults 286 s, the same benches about 1.4 times slower.
signoff/capnull.toml ended SIGNOFF OPEN, its two failing rows (interlock_rz and
model_sfdr_error) standing in signoff/pending, and every other configuration
ended SIGNOFF PASS.

## 8 Use

`make bench` runs the benches through `signoff sim` at one corner and prints each figure
tagged with its source: extracted where every capnull block of the bench is drawn, schematic
where the bench also holds the divider, capnull_enable or capnull_ready, and model for the
model. It runs the mismatch rows' samples too. OUT gives each bench its own run folder.

```
make bench CORNER=ss_1v7_m40
make bench CORNER=ff_1v9_105 BENCH=loopgain OUT=build/bench
```

`make layout` draws every block and the macro into build/gds/, writes the macro's LEF abstract
to build/lef/capnull.lef and its LVS netlist to build/lvs/capnull.spice. `make extract` writes
the extracted netlists of every block and of the macro to build/extracted/, and `make
pictures` renders each layout into doc/. `make test` runs the extractor tests, draws the
layout, runs `signoff run` on every configuration in signoff/ (the channel, each drawn block
and the macro) and prints signoff/pending. `make crossings` runs each block's shortest bench at
the crossings of the corner ranges, outside CI.

```
make test
```

The benches are plain ngspice decks in benches/. The input is fed through the rail divider's
10 kOhm with 1 ns edges, the output drives the ADC's track switch onto a 2 pF MIM capacitor,
and the bias starts by itself on a supply ramp before a transient measurement. Phase margin
and UGF come from a double-injection loop-gain probe read by benches/margin.py, and THD from a
coherent 4096-point record read by benches/thd.py.

The track switch is an nfet_01v8 whose gate the ADC's bootstrap holds one supply above the
input, and the adc_switch bench records its resistance at 0.3, 0.85 and 1.4 V (0.066 to 0.158
kOhm over the corners). The thd, settle and channel_loop benches read both vout and the
capacitor's top plate, and the thd and settling rows take the worse of the two.

`make model` compiles model/capnull.va into build/model/ and runs the model bench at one
corner, which prints the model's parameters, the follower UGF of the model and of the extracted
transistors, and the SFDR of the model and of the channel on transistors at 1.1 Vpp. `make sweeps` runs the model bench at every corner and then,
on each corner's card, the 64k-point spectrum at 1.0 Vpp and 100 kHz and the DC transfer from
0.15 to 0.70 V in. It writes doc/sweeps/summary.csv (THD, SFDR, gain, gain error and INL, or
the failure, of each corner), doc/sweeps/linearity.csv and the plots beside them. `make
datasheet` writes doc/datasheet.md and its figures in doc/datasheet/ from the last `signoff
run` of signoff/capnull.toml and signoff/capnull_core.toml and from doc/sweeps/, so it runs
after `make test` and `make sweeps`. It stops with a message while any input is missing.

```
make model CORNER=ss_1v7_m40
make sweeps
make datasheet
```

The wake bench (benches/wake.sp) drives en from a kit inverter pair on the channel's supply. It
powers the channel up with en low, wakes it, takes it through a brown-out to 1.2 V and back,
then disables it for 20 us (with a 50 ns en pulse in the middle) or for 50 ns, and wakes it
again. It prints the wake-up time, the error of vout when ready rises, the highest vout while
disabled and while the interlock is released, and the supply current late in the disable. At
ff_1v9_105 a 1 ms disable lets leakage act. `make wakeup` runs it once at the corner of the
slowest wake with its record switched on, and datasheet/wake_figure.py draws en, the
interlock, ready and vout into doc/datasheet/wake_up.png.

The rewake bench (benches/rewake.sp) powers the channel up with en low, wakes it, then
disables it for 20 us, 50 ns, 5 ns or 1 ns and wakes it again. It prints the highest vout above
its final value from en rising to ready in the first wake and from en falling to ready in the
second, the time from en to ready, and the error of vout when ready rises, each the worse of
the two wakes. A wake whose en or ready edge is missing, or a disable in which ready does not
fall, fails the run.

The loopgain, channel_loop, noise and psrr benches print rzok at their operating point and fail
when the interlock is not tripped. The benches that take the core alone (loopgain, looptrip,
channel_loop, dcgain and offset) hold its vok at the supply, where the monitor sits at every
operating point they read; looptrip therefore reads the follower at the interlock's own trip,
below the monitor's release. loopgain still reaches that point through ngspice's
transient fallback, which signoff notes. The looptrip bench ramps the supply as the startup
bench does and measures the follower 10 mV above the supply at which rzok rises, its operating
point started from the levels that the ramp reached there.

The psrr bench drives AC on the common supply with the channel at mid-scale and prints the
input-referred rejection, 20 log10(2 |vdd| / |vout|), at 1 kHz and 1 MHz.

```
make wakeup
```

The dip bench (benches/dip.sp) takes the supply from the corner's level down to 1.3 or 1.45 V
in 100 ns, holds it for 1 us and brings it back in 100 ns, with en tied to the supply, at vin
0.15 and 0.70 V. It prints the largest error of vout against its value before the dip while
ready is high, to 4 us after the return, and the highest vout over its final value from the
start of the dip until ready rises again. A run whose vout does not return to its value fails.
`make dipfigure` runs it once with its record switched on at ff_1v9_m40, whose supply falls
fastest, and datasheet/dip_figure.py draws the supply, ready and vout into
doc/datasheet/dip.png. The steady bench (benches/steady.sp) closes the ADC's switch onto a
2 pF left at the other end of the range, then steps the input across its full range and droops
the supply by 50 mV, and prints ready's lowest level over the supply of the moment. The bias's
own monitor_trip bench ramps the supply slowly down and up on the drawn bias alone and prints
the supply at which vok falls and rises again.

```
make dipfigure
```

The track bench (benches/track.sp) settles the channel, then opens a bootstrapped switch that
held the 2 pF at the other end of the range (1.4 V before 0.3 V out, 0 V before 1.4 V out)
and closes the ADC's own switch 2 ns later. It prints the time until the capacitor stays within
1 mV of its final value. The macro_loop bench (benches/macro_loop.py) reads the gain-of-2
loop's phase margin on the extracted macro, and each block's own bench (bias_unit, divider,
ready_trip, enable_pulse) simulates that block alone in its configuration.

```
make layout
make extract
make pictures
```

## 9 Views

The table lists what a chip team receives. Generated views are written from the committed
sources and are not committed.

| View | Where | Made by |
|---|---|---|
| SPICE netlists of every block and of the channel | spice/ | hand-written |
| Layout of every block and of the macro | build/gds/ | `make layout` |
| LEF abstract of the macro | build/lef/capnull.lef | `make layout` |
| Extracted netlists | build/extracted/ | `make extract` |
| Verilog-A model of the core | model/capnull.va | hand-written |
| Datasheet | doc/datasheet.md | `make datasheet` |

## 10 Documents

- doc/design_review.rst: the reviews of the architecture, the first circuit, the start-up
  interlock, the signed-off channel, the modes, the enable, hold and ready circuits, and the
  macro, with the run and figure for each fault.
- doc/attempts/: each recorded attempt at a row that stays open, with its figures and costs.
- doc/crossings.md: the runs at the crossings of the corner ranges.
- doc/datasheet.md: the datasheet, written by `make datasheet` and never edited by hand.
- doc/sweeps/: the model's spectra and linearity, written by `make sweeps`.
- doc/failures/: each design failure met so far, with its cause and fix.

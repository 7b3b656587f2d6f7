# capnull

capnull is the telemetry driver of a power-management chip. It is a non-inverting gain-of-2
amplifier that takes a divided rail (0.15 to 0.70 V) to the 2 pF sampling capacitor of the
housekeeping ADC (0.3 to 1.4 V). It is built in SKY130 from nfet_01v8, pfet_01v8, res_high_po
and cap_mim_m3_1, and runs from 1.7 to 1.9 V over -40 to 105 C.

The amplifier is a two-stage Miller design whose right-half-plane zero is cancelled by a
tracking nulling resistor. Rz is a triode nfet whose gate is driven from a scaled replica of the
second stage, so Rz follows 1/gm6 over process and temperature.

## 1 Block Diagram

The channel holds its own constant-gm bias, the amplifier core and the feedback divider.

```
            capnull_bias
            (beta multiplier, res_high_po Rs, start-up)
                 | pb, nb
                 v
 vin --> inp +------------------------- capnull_core --------------------------+
             | capnull_stage1          capnull_comp           capnull_stage2   |
             | PMOS pair, folded  out1  Cc + triode Rz,  out1  NMOS common      |
     +-> inn | into NMOS cascodes ----> gate from a      ----> source, PMOS     |--+--> vout
     |       | PMOS cascode mirror      stage-2 replica         load            |  |    ADC switch
     |       +-----------------------------------------------------------------+  |    and 2 pF
     |                                                                             |
     +---- fb ---- capnull_divider (Rf = Rg, 4 + 4 res_high_po units, lead Cf) ----+
```

## 2 Blocks

Each block is one hand-written SPICE subcircuit in spice/. The table gives the ports in their
order and the supply current at tt_1v8_27. The currents of stage 2 and the compensation are
the operating point printed by the rz_track bench, and the channel's is the idd bench, both in
the sign-off run below. Those of the bias and stage 1 come from the test decks used while the
blocks were designed (schematic), which are not part of the sign-off run.

| Block | Ports | Function | Current |
|---|---|---|---|
| capnull_bias | vdd vss pb nb | Beta multiplier (K = 4, cascoded) with a res_high_po Rs and a start-up branch that turns off | 19.9 uA |
| capnull_stage1 | vdd vss inp inn pb nb out1 | PMOS pair at L = 0.15 um, NMOS fold and cascodes, wide-swing PMOS cascode mirror, bias-good detector that holds the tail off until Rz conducts | 72 uA (ideal bias) |
| capnull_stage2 | vdd vss out1 pb vout | M6 (100/0.3) at gm/Id near 20, PMOS load of 30 bias units | 156 uA |
| capnull_comp | vdd vss out1 vout pb | Cc = 1.1 pF MIM in series with a triode Mz, gate from a replica of stage 2 at one tenth of its current | 15.2 uA |
| capnull_divider | vout fb vss | Rf = Rg = 50 kOhm, four 12.5 kOhm units each, 0.2 pF lead capacitor across Rf | 8.5 uA at 0.85 V |
| capnull_core | vdd vss inp inn pb nb vout | Stage 1, stage 2 and the compensation | none of its own |
| capnull | vdd vss vin vout | The channel | 0.265 mA |

Mz and its replica Ma sit in an isolated p-well, with each body tied to its own source, so the
Rz gate fits under 1.7 V at ss_1v7_m40.

## 3 Results

Every figure below comes from the schematic (no block is drawn yet), with junction areas and
estimated wire loads, in the sign-off run `signoff run signoff/capnull.toml` of 2026-12-25. The
corners are tt_1v8_27, ss_1v7_m40, ss_1v7_105, ff_1v9_m40 and ff_1v9_105. Each row gives the
typical figure and the worst over the corners with the corner where it occurs.

| Row | Limit | tt_1v8_27 | Worst (corner) | Status |
|---|---|---|---|---|
| Closed-loop gain, 0.15 to 0.70 V in | 1.98 to 2.02 | 1.99988 | 1.99979 (ff_1v9_105) | met |
| Open-loop DC gain at 0.85 V out | >= 66 dB | 90.4 dB | 83.3 dB (ff_1v9_105) | met |
| Phase margin, 2.5 pF follower, vcm 0.3 and 0.7 V | >= 55 deg | 65.1 deg | 61.9 deg (ff_1v9_m40) | met |
| Unity-gain frequency, 2.5 pF follower | >= 20 MHz | 28.4 MHz | 21.8 MHz (ss_1v7_105) | met |
| Phase margin of the gain-of-2 loop, vin 0.15 to 0.70 V | >= 55 deg | 83.2 deg | 79.7 deg (ff_1v9_m40) | met |
| Start-up, 1 us and 100 us supply ramps | <= 10 us | 0.03 us | 5.17 us (ss_1v7_m40, 100 us ramp) | met |
| THD, 1.0 Vpp out at 100 kHz | <= -60 dB | -89.1 dB | -83.1 dB (ss_1v7_m40) | met |
| Settling of a 0.5 V step to 0.1% | <= 250 ns | 95.5 ns | 165.9 ns (ss_1v7_m40) | met |
| Input offset, sigma of 100 fixed-seed samples | <= 3 mV | 3.31 mV | (typical only) | missed |
| Supply current at mid-scale | <= 1 mA | 0.265 mA | (typical only) | met |
| Input noise, 10 Hz to 1 MHz, .noise estimate (stretch) | <= 60 uVrms | 75.4 uVrms | 88.0 uVrms (ss_1v7_105) | missed |
| Model UGF error against the transistors | <= 15% | | | not built |
| Model SFDR, 0.3 to 1.4 V out (stretch) | >= 70 dB | | | not built |
| Rz times gm6 (the project's own row) | 0.8 to 1.25 | 0.993 | 0.895 (ss_1v7_m40) | met |

For comparison, a fixed res_high_po Rz sized to 1/gm6 at tt gives Rz times gm6 of 0.94 to 1.04
in the same run. The constant-gm bias sets gm6 through its own res_high_po Rs, so the poly
resistor tracks nearly as well as the MOS Rz in this channel.

The UGF at the slow corners leaves under 10% of margin before layout parasitics are added.
Every open item, with its figure and reason, is listed in signoff/pending.

## 4 Tools

The project needs ngspice 45, the SKY130 PDK under PDK_ROOT, Python 3 with NumPy, and
`signoff`, the project's sign-off command. The last line of `signoff run` is its verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in
signoff/pending. .ci/run installs pytest and NumPy.

## 5 Use

`make bench` runs the benches through `signoff sim` at one corner and prints each figure
tagged with its source (schematic, extracted or model).

```
make bench CORNER=ss_1v7_m40
make bench CORNER=ff_1v9_105 BENCH=loopgain
```

`make test` runs the extractor tests, then `signoff run` on every configuration in signoff/,
and prints signoff/pending.

```
make test
```

The benches are plain ngspice decks in benches/. The input is fed through the rail divider's
10 kOhm with 1 ns edges, the output drives the ADC's track switch onto a 2 pF MIM capacitor,
and the bias starts by itself on a supply ramp before a transient measurement. Phase margin
and UGF come from a double-injection loop-gain probe read by benches/margin.py, and THD from a
coherent 4096-point record read by benches/thd.py.

The track switch is an nfet_01v8 whose gate the ADC's bootstrap holds one supply above the
input, and the adc_switch bench records its resistance at 0.3, 0.85 and 1.4 V. The thd, settle
and channel_loop benches read both vout and the capacitor's top plate. The thd and settling
rows take the worse of the two, and channel_loop adds the closed-loop bandwidth and peaking at
each.

The targets layout, extract, model, sweeps and datasheet are not built yet and fail with a
message saying so.

## 6 Documents

- doc/design_review.rst: the review of the architecture, with the run and figure for each fault.
- doc/failures/: each design failure met so far, with its cause and fix.

# Noise, Attempt 1: nb Unit at L = 2.5

The fold sinks xsinka and xsinkb carry most of the channel's input noise. They are seven nb
units each and mirror the bias block's nb diode, so their length can only change with the
whole nb unit, or every current ratio set by nb would carry a length mismatch. At ss_1v7_105,
the worst corner, the sinks give 68% of the noise power on the unchanged schematic (44% flicker
and 24% thermal), and the mirror loads 9%. That breakdown comes from a scratch copy of the noise
testbench with per-device contributions, run with plain ngspice from the run folder of the
unchanged schematic and not kept in the project.

## 1 Change

Every nb unit goes from 4/2 to 5/2.5, so W/L, the unit's current density and its Vdsat stay
as they were while the gate area grows by 1.56. The flicker noise of the sinks falls by that
area and their thermal noise is unchanged. The devices are listed in the table below.

| Device              | Block          | Unchanged  | Attempt 1   | Role                          |
|---------------------|----------------|------------|-------------|-------------------------------|
| xm1                 | capnull_bias   | 4/2        | 5/2.5       | nb diode, the unit itself     |
| xm2a..h             | capnull_bias   | 4/2 each   | 5/2.5 each  | K = 8 side of the multiplier  |
| xm10                | capnull_bias   | 4/2        | 5/2.5       | pcas sink, one unit           |
| xsinka, xsinkb      | capnull_stage1 | 28/2, 7 fingers | 35/2.5, 7 fingers | fold sinks, seven units |
| xrefsink            | capnull_stage1 | 4/2        | 5/2.5       | tail reference, one unit      |
| xbiaspsnk           | capnull_stage1 | 1/2        | 1.25/2.5    | biasp sink, a quarter unit    |

The start-up device xm5 of the bias stays at 4/2, because it only has to overcome the weak
pull-up xm6 and sets no current.

## 2 Noise

The table gives the input-referred noise from 10 Hz to 1 MHz (noise testbench, .noise
estimate) on the schematic, before and after the change.

| Corner     | Unchanged   | Attempt 1   |
|------------|-------------|-------------|
| tt_1v8_27  | 51.33 uV    | 46.98 uV    |
| ss_1v7_m40 | 48.96 uV    | 44.52 uV    |
| ss_1v7_105 | 60.90 uV    | 56.18 uV    |
| ff_1v9_m40 | 42.09 uV    | 38.42 uV    |
| ff_1v9_105 | 52.53 uV    | 48.54 uV    |

The aim of 57 uV is met at every corner. At ss_1v7_105 the sinks now give 62% of the noise
power (34% flicker and 28% thermal) in the same scratch deck.

## 3 Costs

The table compares the costs on the schematic. Phase margin and unity-gain frequency are those
of the 2.5 pF follower, the worse of vcm 0.3 and 0.7 V, and the offset is the sigma of 100
fixed-seed samples.

| Quantity                                   | Unchanged | Attempt 1 |
|--------------------------------------------|-----------|-----------|
| Phase margin at ff_1v9_m40                 | 59.8 deg  | 59.0 deg  |
| Unity-gain frequency at ss_1v7_105         | 24.8 MHz  | 24.8 MHz  |
| Offset sigma at tt_1v8_27                  | 2.79 mV   | 2.68 mV   |
| Supply rejection at 1 kHz, worst corner    | 52.48 dB  | 52.50 dB  |

The sinks' larger area lowers their share of the offset, which is why the sigma falls. The
worst saturation margin of a stage-1 signal-path device at each crossing corner, over vin 0.15
and 0.70 V, is given below, with the worst stage-1 bias device beside it.

| Corner            | Unchanged      | Attempt 1      | Bias device, attempt 1 |
|-------------------|----------------|----------------|------------------------|
| ss_1v7_m40        | xloada +11 mV  | xloada +14 mV  | xref +104 mV           |
| ff_1v7_105        | xsinkb +102 mV | xsinkb +99 mV  | xbiaspsnk +132 mV      |
| ss_1v7_105_rclow  | xcasnb +57 mV  | xcasnb +57 mV  | xbiaspsnk +99 mV       |
| ss_1v7_m40_rclow  | xloada +12 mV  | xloada +16 mV  | xref +77 mV            |
| ff_1v9_m40_rchigh | xloada +52 mV  | xloada +48 mV  | xref +391 mV           |
| ff_1v9_105_rchigh | xsinka +75 mV  | xsinka +73 mV  | xbiaspsnk +457 mV      |

The sinks keep their margin, since their Vdsat is the unit's. The worst margin of the bias
block moves by 3 mV or less at every crossing corner.

## 4 Result

Adopted, together with the mirror-load change of Stage 1 Headroom, Attempt 1, so no second or
third attempt was needed. The layout scripts carry the new sizes (the sinks, the reference
sink and the biasp sink in the core, M1, the M2 units and M10 in the bias), and
`signoff run signoff/capnull_core.toml` passes DRC, LVS and its row with them. The core grows
to 13412 um2 and the bias to 2561 um2. The combined change on the extracted core and bias is
given in Stage 1 Headroom, Attempt 1, section 4.

Runs, each on the schematic:
- `signoff sim signoff/capnull.toml noise --corner tt_1v8_27,ss_1v7_m40,ss_1v7_105,ff_1v9_m40,ff_1v9_105 --schematic -j 2`
- `signoff sim signoff/capnull.toml psrr --corner tt_1v8_27,ss_1v7_m40,ss_1v7_105,ff_1v9_m40,ff_1v9_105 --schematic -j 2`
- `signoff sim signoff/capnull.toml loopgain --corner ff_1v9_m40,ss_1v7_105 --schematic --samples 0 -j 2`
- `signoff sim signoff/crossings/capnull_margins.toml op_margin --corner ss_1v7_m40,ff_1v7_105,ss_1v7_105_rclow,ss_1v7_m40_rclow,ff_1v9_m40_rchigh,ff_1v9_105_rchigh --samples 0 -j 2`
- `signoff sim signoff/capnull.toml offset --corner tt_1v8_27 --samples 100 --schematic -j 2`

# Stage 1 Headroom, Attempt 1: Wider Mirror Loads and a Longer biasp Diode

The mirror loads xloada and xloadb take their Vsd from the biasp diode xbiaspdio, less the Vsg
of the pmos cascodes. The diode runs in strong inversion near its zero-temperature-coefficient
point, so its Vsg stays within 1.28 to 1.42 V over the crossings, while the weakly inverted
cascodes have 0.14 to 0.20 V more Vsg cold than hot. The loads therefore get 0.33 to 0.38 V of
Vsd when hot but only 0.17 to 0.20 V when cold, where their Vdsat is 0.15 to 0.19 V (op_margin
on the schematic with the quieter nb unit). xloada kept 11 mV of saturation margin at
ss_1v7_m40 in the unchanged design. The biasp sink xbiaspsnk has the opposite problem, with its
least margin at the hot, high-current corners.

## 1 Change

This attempt was made on top of the quieter nb unit of Noise, Attempt 1. The changes to stage
1 are listed in the table below.

| Device          | Unchanged   | Attempt 1   | Reason                                          |
|-----------------|-------------|-------------|-------------------------------------------------|
| xloada, xloadb  | 12.9/1      | 18.2/1      | Vdsat down by about 25 mV, 18 um2 of gate each  |
| xbiaspdio       | 1/5         | 1/5.5       | about 15 mV more Vsd for the loads              |

The loads stay at L = 1, so their share of the offset is unchanged (a load at L = 0.5 raised
the sigma to 3.47 mV in Supply Rejection, Attempt 2). A longer diode alone cannot serve both
ends, as the table below shows for the schematic with the quieter nb unit.

| biasp diode | xloada at ss_1v7_m40 | xloada at ss_1v7_m40_rclow | xbiaspsnk at ss_1v7_105_rclow |
|-------------|----------------------|----------------------------|-------------------------------|
| 1/5         | +14 mV               | +16 mV                     | +99 mV                        |
| 1/5.5       | +28 mV               | +32 mV                     | +71 mV                        |
| 1/6         | +40 mV               | +47 mV                     | +46 mV                        |

## 2 Saturation Margin

The worst saturation margin of a stage-1 signal-path device at each crossing corner, over vin
0.15 and 0.70 V, is given below on the schematic, with the worst stage-1 bias device beside it.
The pair replica xm1r is left out, since it leaves saturation at vin 0.15 V by design.

| Corner            | Unchanged      | Attempt 1      | Bias device, attempt 1 |
|-------------------|----------------|----------------|------------------------|
| ss_1v7_m40        | xloada +11 mV  | xloada +53 mV  | xref +104 mV           |
| ff_1v7_105        | xsinkb +102 mV | xsinkb +100 mV | xbiaspsnk +103 mV      |
| ss_1v7_105_rclow  | xcasnb +57 mV  | xcasnb +101 mV | xbiaspsnk +71 mV       |
| ss_1v7_m40_rclow  | xloada +12 mV  | xloada +63 mV  | xref +77 mV            |
| ff_1v9_m40_rchigh | xloada +52 mV  | xsinka +56 mV  | xref +391 mV           |
| ff_1v9_105_rchigh | xsinka +75 mV  | xsinka +73 mV  | xbiaspsnk +433 mV      |

Every signal-path device of stage 1 keeps at least 53 mV at every crossing corner. The lower
Vsg of the wider loads also lifts the mirror node, which gives xcasnb 44 mV more at
ss_1v7_105_rclow. Stage 2 keeps at least 119 mV, as before.

## 3 Costs on the Schematic

The table compares the costs on the schematic with the unchanged design and with the quieter
nb unit alone. Phase margin and unity-gain frequency are those of the 2.5 pF follower, the
worse of vcm 0.3 and 0.7 V, and the offset is the sigma of 100 fixed-seed samples.

| Quantity                                   | Unchanged | nb unit alone | Attempt 1 |
|--------------------------------------------|-----------|---------------|-----------|
| Phase margin at ff_1v9_m40                 | 59.8 deg  | 59.0 deg      | 58.7 deg  |
| Unity-gain frequency at ss_1v7_105         | 24.8 MHz  | 24.8 MHz      | 24.8 MHz  |
| Offset sigma at tt_1v8_27                  | 2.79 mV   | 2.68 mV       | 2.68 mV   |
| Noise at ss_1v7_105                        | 60.90 uV  | 56.18 uV      | 56.59 uV  |
| Supply rejection at 1 kHz, worst corner    | 52.48 dB  | 52.50 dB      | 53.10 dB  |

## 4 Extracted Core and Bias

The change was adopted with the quieter nb unit, and both were drawn by the layout scripts.
`signoff run signoff/capnull_core.toml` passes DRC, LVS and its row. The tables give the rows
run on the extracted core and bias with the schematic divider, beside the unchanged design run
the same way. The unchanged design was built from the previous commit in a separate folder.

| Corner     | Noise, unchanged | Noise, adopted | PSRR 1 kHz, unchanged | PSRR 1 kHz, adopted | PSRR 1 MHz, unchanged | PSRR 1 MHz, adopted |
|------------|------------------|----------------|-----------------------|---------------------|-----------------------|---------------------|
| tt_1v8_27  | 51.33 uV         | 47.41 uV       | 54.42 dB              | 55.21 dB            | 44.26 dB              | 44.36 dB            |
| ss_1v7_m40 | 49.01 uV         | 44.92 uV       | 53.90 dB              | 55.60 dB            | 42.64 dB              | 42.85 dB            |
| ss_1v7_105 | 60.76 uV         | 56.50 uV       | 54.01 dB              | 55.28 dB            | 42.16 dB              | 42.28 dB            |
| ff_1v9_m40 | 42.22 uV         | 38.93 uV       | 53.11 dB              | 53.62 dB            | 46.60 dB              | 46.74 dB            |
| ff_1v9_105 | 52.63 uV         | 48.93 uV       | 52.42 dB              | 53.06 dB            | 46.42 dB              | 46.60 dB            |

The follower into 2.5 pF and the offset are compared in the table below. Phase margin and
unity-gain frequency are the worse of vcm 0.3 and 0.7 V, and the mismatch figures come from 30
fixed-seed samples at each corner named.

| Quantity                                                      | Unchanged              | Adopted                |
|---------------------------------------------------------------|------------------------|------------------------|
| Phase margin at ff_1v9_m40                                    | 58.60 deg              | 57.48 deg              |
| Phase margin at ff_1v9_m40, 30 samples                        | 56.22 to 60.78 deg     | 55.21 to 59.13 deg     |
| Unity-gain frequency, worst corner                            | 23.48 MHz (ss_1v7_m40) | 23.48 MHz (ss_1v7_105) |
| Unity-gain frequency, 30 samples at ss_1v7_105 and ss_1v7_m40 | 20.15 MHz at least     | 20.52 MHz at least     |
| Offset sigma at tt_1v8_27, 100 samples                        | 2.55 mV                | 2.29 mV                |

Every gating row run is met, and so is the noise stretch row. The costs are 1.1 deg of phase
margin at ff_1v9_m40, and 1.0 deg at the low end of its mismatch spread, which leaves 0.21 deg
above 55 deg in the worst of 30 samples.

Runs, each with the core and bias extracted unless marked schematic:
- `signoff sim signoff/crossings/capnull_margins.toml op_margin --corner ss_1v7_m40,ff_1v7_105,ss_1v7_105_rclow,ss_1v7_m40_rclow,ff_1v9_m40_rchigh,ff_1v9_105_rchigh --samples 0 -j 2` (schematic)
- `signoff sim signoff/capnull.toml loopgain --corner ff_1v9_m40,ss_1v7_105 --schematic --samples 0 -j 2` (schematic)
- `signoff sim signoff/capnull.toml offset --corner tt_1v8_27 --samples 100 --schematic -j 2` (schematic)
- `signoff sim signoff/capnull.toml noise --corner tt_1v8_27,ss_1v7_m40,ss_1v7_105,ff_1v9_m40,ff_1v9_105 --schematic -j 2` (schematic)
- `signoff sim signoff/capnull.toml psrr --corner tt_1v8_27,ss_1v7_m40,ss_1v7_105,ff_1v9_m40,ff_1v9_105 --schematic -j 2` (schematic)
- `signoff run signoff/capnull_core.toml -j 2` (drawn core and bias)
- `signoff sim signoff/capnull.toml noise --corner tt_1v8_27,ss_1v7_m40,ss_1v7_105,ff_1v9_m40,ff_1v9_105 -j 2`
- `signoff sim signoff/capnull.toml psrr --corner tt_1v8_27,ss_1v7_m40,ss_1v7_105,ff_1v9_m40,ff_1v9_105 -j 2`
- `signoff sim signoff/capnull.toml loopgain --corner tt_1v8_27,ss_1v7_m40,ss_1v7_105,ff_1v9_m40,ff_1v9_105 --samples 0 -j 2`
- `signoff sim signoff/capnull.toml loopgain --corner ss_1v7_105,ss_1v7_m40 --samples 30 -j 2`
- `signoff sim signoff/capnull.toml loopgain --corner ff_1v9_m40 --samples 30 -j 2`
- `signoff sim signoff/capnull.toml offset --corner tt_1v8_27 --samples 100 -j 2`

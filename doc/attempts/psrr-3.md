# Supply Rejection, Attempt 3: Pair at L = 0.165

This attempt takes the pair only as long as the tail's headroom at 0.70 V in allows, keeps the
mirror loads at L = 1 for the offset, and gives them their margin with width and a longer
biasp diode instead (Supply Rejection, Attempt 2, section 3).

## 1 Change

The changes to stage 1 are listed in the table below. Every other device is unchanged.

| Device                 | Unchanged          | Attempt 3           | Reason                                       |
|------------------------|--------------------|---------------------|----------------------------------------------|
| xm1a1..4, xm1b1..4     | 40/0.15, 5 fingers | 40/0.165, 5 fingers | pair gm/gds, within the tail's headroom      |
| xm1r                   | 56/0.15            | 56/0.165            | pair density and length kept in the replica  |
| xcasna, xcasnb         | 16/0.5             | 16/1                | gm·ro                                        |
| xloada, xloadb         | 12.9/1             | 18.2/1              | lower Vdsat at the same offset share         |
| xbiaspdio              | 1/5                | 1/5.25              | more Vsd for the loads                       |

## 2 Supply Rejection

The table gives the input-referred rejection at 1 kHz and 1 MHz on the schematic, from the
psrr testbench, before and after the change.

| Corner     | Unchanged, 1 kHz | Unchanged, 1 MHz | Attempt 3, 1 kHz | Attempt 3, 1 MHz |
|------------|------------------|------------------|------------------|------------------|
| tt_1v8_27  | 54.42 dB         | 45.39 dB         | 60.74 dB         | 45.73 dB         |
| ss_1v7_m40 | 54.06 dB         | 43.88 dB         | 60.19 dB         | 44.08 dB         |
| ss_1v7_105 | 53.88 dB         | 43.25 dB         | 60.55 dB         | 43.55 dB         |
| ff_1v9_m40 | 53.20 dB         | 47.66 dB         | 60.62 dB         | 48.89 dB         |
| ff_1v9_105 | 52.48 dB         | 47.52 dB         | 60.13 dB         | 48.03 dB         |

The 60 dB stretch row is met at every corner, by 0.13 dB at ff_1v9_105.

## 3 Costs

The table compares the costs on the schematic. Phase margin and unity-gain frequency are those
of the 2.5 pF follower, the worse of vcm 0.3 and 0.7 V, and the offset is the sigma of 100
fixed-seed samples.

| Quantity                                   | Unchanged | Attempt 3 |
|--------------------------------------------|-----------|-----------|
| Phase margin at ff_1v9_m40                 | 59.8 deg  | 55.6 deg  |
| Unity-gain frequency at ss_1v7_105         | 24.8 MHz  | 25.5 MHz  |
| Offset sigma at tt_1v8_27                  | 2.79 mV   | 2.75 mV   |

The worst saturation margin of a stage-1 signal-path device at each crossing corner, over vin
0.15 and 0.70 V, is given below.

| Corner            | Unchanged      | Attempt 3      |
|-------------------|----------------|----------------|
| ss_1v7_m40        | xloada +11 mV  | xloada +44 mV  |
| ff_1v7_105        | xsinkb +102 mV | xsinkb +86 mV  |
| ss_1v7_105_rclow  | xcasnb +57 mV  | xcasnb +80 mV  |
| ss_1v7_m40_rclow  | xloada +12 mV  | xtail +47 mV   |
| ff_1v9_m40_rchigh | xloada +52 mV  | xsinka +54 mV  |
| ff_1v9_105_rchigh | xsinka +75 mV  | xsinka +63 mV  |

The offset holds, but the follower loses 4.2 deg of phase margin at ff_1v9_m40, and the tail
keeps 47 mV at ss_1v7_m40_rclow at 0.70 V in. The same loads with a biasp diode of l=5.5, added
to the quieter sinks alone, move the phase margin by only 0.3 deg (Stage 1 Headroom, Attempt 1),
so the margin here is lost to the pair's longer gate and to the cascodes at L = 1.

## 4 Result

Not adopted, because the phase margin at ff_1v9_m40 falls below 57 deg. With the three
attempts, 60 dB at DC was reached on a common supply only with a longer pair, and each time at
the cost of phase margin, offset or the tail's headroom. The stretch row stays open.

Runs, each on the schematic:
- `signoff sim signoff/capnull.toml psrr --corner tt_1v8_27,ss_1v7_m40,ss_1v7_105,ff_1v9_m40,ff_1v9_105 --schematic -j 2`
- `signoff sim signoff/capnull.toml loopgain --corner ff_1v9_m40,ss_1v7_105 --schematic --samples 0 -j 2`
- `signoff sim signoff/crossings/capnull_margins.toml op_margin --corner ss_1v7_m40,ff_1v7_105,ss_1v7_105_rclow,ss_1v7_m40_rclow,ff_1v9_m40_rchigh,ff_1v9_105_rchigh --samples 0 -j 2`
- `signoff sim signoff/capnull.toml offset --corner tt_1v8_27 --samples 100 --schematic -j 2`

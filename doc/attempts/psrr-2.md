# Supply Rejection, Attempt 2: Longer Pair, Cascodes and Short Mirror Loads

The first attempt left the drain conductance of the pair as the limit (Supply Rejection,
Attempt 1, section 2). This attempt lengthens the pair itself, keeps the cascodes' gate area
small, and gives the mirror loads more saturation margin at the slow, cold corners, where
their low gm/gds adds to the supply current.

## 1 Change

The changes to stage 1 are listed in the table below. Every other device is unchanged.

| Device                 | Unchanged          | Attempt 2          | Reason                                        |
|------------------------|--------------------|--------------------|-----------------------------------------------|
| xm1a1..4, xm1b1..4     | 40/0.15, 5 fingers | 40/0.18, 5 fingers | pair gm/gds about doubled                     |
| xm1r                   | 56/0.15            | 56/0.18            | pair density and length kept in the replica   |
| xcasna, xcasnb         | 16/0.5             | 16/1               | gm·ro, with half the gate area of attempt 1   |
| xloada, xloadb         | 12.9/1             | 25.8/0.5           | same gate area at half the Vdsat              |

## 2 Supply Rejection

The table gives the input-referred rejection at 1 kHz and 1 MHz on the schematic, from the
psrr testbench, before and after the change.

| Corner     | Unchanged, 1 kHz | Unchanged, 1 MHz | Attempt 2, 1 kHz | Attempt 2, 1 MHz |
|------------|------------------|------------------|------------------|------------------|
| tt_1v8_27  | 54.42 dB         | 45.39 dB         | 64.29 dB         | 45.89 dB         |
| ss_1v7_m40 | 54.06 dB         | 43.88 dB         | 65.01 dB         | 44.05 dB         |
| ss_1v7_105 | 53.88 dB         | 43.25 dB         | 64.64 dB         | 43.41 dB         |
| ff_1v9_m40 | 53.20 dB         | 47.66 dB         | 62.65 dB         | 49.23 dB         |
| ff_1v9_105 | 52.48 dB         | 47.52 dB         | 62.12 dB         | 48.16 dB         |

The 60 dB stretch row is met at every corner, with 2.1 dB to spare.

## 3 Costs

The table compares the costs on the schematic. Phase margin and unity-gain frequency are those
of the 2.5 pF follower, the worse of vcm 0.3 and 0.7 V, and the offset is the sigma of 100
fixed-seed samples.

| Quantity                                   | Unchanged | Attempt 2 |
|--------------------------------------------|-----------|-----------|
| Phase margin at ff_1v9_m40                 | 59.8 deg  | 58.3 deg  |
| Unity-gain frequency at ss_1v7_105         | 24.8 MHz  | 26.2 MHz  |
| Offset sigma at tt_1v8_27                  | 2.79 mV   | 3.47 mV   |

The worst saturation margin of a stage-1 signal-path device at each crossing corner, over vin
0.15 and 0.70 V, is given below.

| Corner            | Unchanged      | Attempt 2      |
|-------------------|----------------|----------------|
| ss_1v7_m40        | xloada +11 mV  | xtail +37 mV   |
| ff_1v7_105        | xsinkb +102 mV | xsinka +86 mV  |
| ss_1v7_105_rclow  | xcasnb +57 mV  | xsinka +139 mV |
| ss_1v7_m40_rclow  | xloada +12 mV  | xtail +6 mV    |
| ff_1v9_m40_rchigh | xloada +52 mV  | xsinka +54 mV  |
| ff_1v9_105_rchigh | xsinka +75 mV  | xsinka +63 mV  |

The longer pair needs more Vsg at 0.70 V in when slow and cold, which the tail pays: it keeps
only 6 mV at ss_1v7_m40_rclow, and the reference xref none. The loads at L = 0.5 have 1.7 times
the gm of the 12.9/1 devices for the same mismatch of threshold, so their share of the offset
grows and the sigma rises to 3.47 mV, over the 3 mV row.

## 4 Result

Not adopted. The supply rejection is met, but the offset row is missed and the tail loses its
headroom at the top of the input range.

Runs, each on the schematic:
- `signoff sim signoff/capnull.toml psrr --corner tt_1v8_27,ss_1v7_m40,ss_1v7_105,ff_1v9_m40,ff_1v9_105 --schematic -j 2`
- `signoff sim signoff/capnull.toml loopgain --corner ff_1v9_m40,ss_1v7_105 --schematic --samples 0 -j 2`
- `signoff sim signoff/crossings/capnull_margins.toml op_margin --corner ss_1v7_m40,ff_1v7_105,ss_1v7_105_rclow,ss_1v7_m40_rclow,ff_1v9_m40_rchigh,ff_1v9_105_rchigh --samples 0 -j 2`
- `signoff sim signoff/capnull.toml offset --corner tt_1v8_27 --samples 100 --schematic -j 2`

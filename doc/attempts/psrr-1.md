# Supply Rejection, Attempt 1: Longer NMOS Cascodes

Stage 1 is a folded cascode whose output out1 is referred to vss by the gate of M6, while its
PMOS mirror is referred to vdd. A step on the common supply therefore moves the mirror node
(the drain of xcasnb) with vdd and leaves out1 where it is. The mirror-side branch passes that
step to the fold node foldb through the output resistance of xcasnb, which is gm·ro of the
cascode times the conductance at foldb, and the mirror copies the change of current into
out1. The conductance at foldb is mostly the drain conductance of the L = 0.15 um pair, whose
gm/gds is 5 to 11. The pmos cascode xcaspa adds a smaller term of the same sign on the out1
side. The input-referred supply rejection is then close to the DC gain of stage 1 alone.

## 1 Testbench

The psrr testbench holds the channel at mid-scale (vin 0.425 V through the rail divider's
10 kOhm, the ADC load on vout), checks the bias current and the output level, and drives AC 1
on the common supply. It prints 20·log10(2·|v(vdd)|/|v(vout)|) at 1 kHz and 1 MHz. The table
gives the unchanged design with the core and bias extracted.

| Corner     | 1 kHz    | 1 MHz    |
|------------|----------|----------|
| tt_1v8_27  | 54.42 dB | 44.26 dB |
| ss_1v7_m40 | 53.90 dB | 42.64 dB |
| ss_1v7_105 | 54.01 dB | 42.16 dB |
| ff_1v9_m40 | 53.11 dB | 46.60 dB |
| ff_1v9_105 | 52.42 dB | 46.42 dB |

As a check at ff_1v9_105, the operating point of the same testbench gives vout of 0.850401 V
at a supply of 1.7 V and 0.849190 V at 1.9 V. The shift of 1.211 mV is 50.38 dB referred to
the input. The small-signal figure at that corner depends on the supply (47.78, 50.66 and
52.42 dB at 1.7, 1.8 and 1.9 V), and its mean over 1.7 to 1.9 V by Simpson's rule gives a
shift of 1.214 mV, or 50.36 dB, so the AC and DC figures agree within 0.02 dB.

## 2 Source of the Supply Current

A copy of the psrr testbench was split so that every group of supply pins has its own source,
and out1 and inn were held at their operating points while the current into out1 was read at
1 kHz. The deck was run with plain ngspice from the psrr run folder of the unchanged
schematic and is not kept in the project. The table gives the current into out1 per volt of
supply at ff_1v9_105, where the rejection is lowest.

| Supply pins moved                                         | Current into out1 |
|-----------------------------------------------------------|-------------------|
| Mirror loads xloada and xloadb                            | 0.61 uA/V         |
| Cascode bias source xbiasnsrc                             | 0.11 uA/V         |
| Bias block (pb and nb)                                    | -0.11 uA/V        |
| Tail, pair bodies, biasp diode, stage 2, compensation     | under 0.01 uA/V each |
| All together                                              | 0.62 uA/V         |

With gm1 of 0.26 mS this is 52.5 dB referred to the input, as the testbench gives. The bias
terms cancel, because xbiasnsrc and M7 both follow pb. At the operating point the mirror-side
cascode has gm/gds of 82 and foldb sees 68 uS (57 uS of it from the pair), so xcasnb presents
1.2 MOhm, while the out1 side presents 43 MOhm above out1. The rejection can therefore be
raised by the cascode's gm·ro or by a lower drain conductance of the pair.

## 3 Change

The NMOS cascodes xcasna and xcasnb go from 16/0.5 to 32/1 in four fingers, so W/L and the
fold node voltages are kept while gm·ro rises. Nothing else changes.

## 4 Supply Rejection

The table gives the input-referred rejection at 1 kHz and 1 MHz on the schematic, from the
psrr testbench, before and after the change.

| Corner     | Unchanged, 1 kHz | Unchanged, 1 MHz | Attempt 1, 1 kHz | Attempt 1, 1 MHz |
|------------|------------------|------------------|------------------|------------------|
| tt_1v8_27  | 54.42 dB         | 45.39 dB         | 58.69 dB         | 45.30 dB         |
| ss_1v7_m40 | 54.06 dB         | 43.88 dB         | 56.81 dB         | 43.39 dB         |
| ss_1v7_105 | 53.88 dB         | 43.25 dB         | 57.69 dB         | 42.91 dB         |
| ff_1v9_m40 | 53.20 dB         | 47.66 dB         | 57.30 dB         | 48.11 dB         |
| ff_1v9_105 | 52.48 dB         | 47.52 dB         | 57.22 dB         | 48.19 dB         |

The gain is 3 to 5 dB and the 60 dB stretch row is missed at every corner. At L = 1 the
cascode's gm/gds reaches 140 at ff_1v9_105, and a trial at 64/2 in the scratch deck of
section 2 gave only 147, so the pair's drain conductance is left as the limit.

## 5 Costs

The table compares the costs on the schematic. Phase margin and unity-gain frequency are those
of the 2.5 pF follower at vcm 0.3 V (the worse of 0.3 and 0.7 V), and the offset is the sigma
of 100 fixed-seed samples.

| Quantity                                   | Unchanged | Attempt 1 |
|--------------------------------------------|-----------|-----------|
| Phase margin at ff_1v9_m40                 | 59.8 deg  | 55.6 deg  |
| Unity-gain frequency at ss_1v7_105         | 24.8 MHz  | 24.9 MHz  |
| Offset sigma at tt_1v8_27                  | 2.79 mV   | 2.81 mV   |

The worst saturation margin of a stage-1 signal-path device at each crossing corner, over vin
0.15 and 0.70 V, is given below.

| Corner            | Unchanged      | Attempt 1      |
|-------------------|----------------|----------------|
| ss_1v7_m40        | xloada +11 mV  | xloada +10 mV  |
| ff_1v7_105        | xsinkb +102 mV | xsinkb +125 mV |
| ss_1v7_105_rclow  | xcasnb +57 mV  | xcasnb +26 mV  |
| ss_1v7_m40_rclow  | xloada +12 mV  | xloada +11 mV  |
| ff_1v9_m40_rchigh | xloada +52 mV  | xloada +50 mV  |
| ff_1v9_105_rchigh | xsinka +75 mV  | xsinka +98 mV  |

The four-fold gate area on the fold nodes costs 4.2 deg of phase margin, below the 57 deg that
a change must keep at ff_1v9_m40, and xcasnb loses 31 mV at ss_1v7_105_rclow.

## 6 Result

Not adopted. The rejection stays under 60 dB and the phase margin falls below 57 deg.

Runs, each on the schematic unless marked extracted (the divider is always a schematic):
- `signoff sim signoff/capnull.toml psrr --corner tt_1v8_27,ss_1v7_m40,ss_1v7_105,ff_1v9_m40,ff_1v9_105 -j 2` (extracted)
- `signoff sim signoff/capnull.toml psrr --corner ff_1v9_105 --at vdd=1.7,1.8,1.9 -j 2` (extracted)
- `signoff sim signoff/capnull.toml psrr --corner tt_1v8_27,ss_1v7_m40,ss_1v7_105,ff_1v9_m40,ff_1v9_105 --schematic -j 2`
- `signoff sim signoff/capnull.toml loopgain --corner ff_1v9_m40,ss_1v7_105 --schematic --samples 0 -j 2`
- `signoff sim signoff/crossings/capnull_margins.toml op_margin --corner ss_1v7_m40,ff_1v7_105,ss_1v7_105_rclow,ss_1v7_m40_rclow,ff_1v9_m40_rchigh,ff_1v9_105_rchigh --samples 0 -j 2`
- `signoff sim signoff/capnull.toml offset --corner tt_1v8_27 --samples 100 --schematic -j 2`

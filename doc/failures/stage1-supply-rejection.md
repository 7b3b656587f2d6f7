# Stage 1: supply rejection under 50 dB at the hot crossings of 1.7 V

The psrr testbench gives 52.42 to 54.42 dB at 1 kHz at the five sign-off corners with the core
and bias extracted, so the 50 dB row is met there. At the crossings of 1.7 V and 105 C it is
not. The table gives the figures before and after the nb unit and mirror-load changes of
Noise, Attempt 1 and Stage 1 Headroom, Attempt 1.

| Corner            | 1 kHz, before | 1 kHz, after | 1 MHz, after |
|-------------------|---------------|--------------|--------------|
| ff_1v7_105        | 47.78 dB      | 49.23 dB     | 44.42 dB     |
| ss_1v7_105_rclow  | 45.44 dB      | 49.91 dB     | 45.22 dB     |
| ss_1v7_m40_rclow  | 51.63 dB      | 53.91 dB     | 46.99 dB     |
| ff_1v9_m40_rchigh | 53.14 dB      | 53.54 dB     | 42.14 dB     |
| ff_1v9_105_rchigh | 53.43 dB      | 53.83 dB     | 42.62 dB     |

The supply current into out1 comes from the mirror-side cascode xcasnb, whose drain (the mirror
node) follows vdd while out1 is held by M6 (Supply Rejection, Attempt 1, section 2). At 1.7 V
and 105 C the mirror node sits lowest, xcasnb has the least Vds, and its gm/gds falls to 56
against 82 at ff_1v9_105, so it passes more of the step to foldb. The same testbench at
ff_1v9_105 gives 47.78, 50.66 and 52.42 dB at a supply of 1.7, 1.8 and 1.9 V.

Open. The remedies are those of the three supply-rejection attempts, longer cascodes and a
longer pair, whose costs in phase margin, offset and headroom are recorded there. The rows do
not list the crossing corners, so no sign-off run sees this.

Runs: `signoff sim signoff/crossings/capnull_crossings.toml psrr --corner ss_1v7_m40,ff_1v7_105,ss_1v7_105_rclow,ss_1v7_m40_rclow,ff_1v9_m40_rchigh,ff_1v9_105_rchigh --samples 0 -j 2`
(extracted core and bias) before and after the change, `signoff sim signoff/capnull.toml psrr
--corner ff_1v9_105 --at vdd=1.7,1.8,1.9 -j 2` (extracted, before), and the operating point of
xcasnb at ff_1v7_105 from a scratch copy of the schematic psrr deck.

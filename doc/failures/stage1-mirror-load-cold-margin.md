# Stage 1: mirror loads at the edge of saturation when cold

The mirror loads xloada and xloadb (12.9/1) kept only 11 mV of saturation margin at
ss_1v7_m40 and 12 mV at ss_1v7_m40_rclow, against 50 mV asked of every signal-path device. The
biasp diode (1/5) sits near its zero-temperature-coefficient point, so its Vsg stays within
1.28 to 1.42 V, while the weakly inverted pmos cascodes gain 0.14 to 0.20 V of Vsg from hot to
cold. The loads' Vsd is the difference, 0.17 V at ss_1v7_m40 against 0.33 to 0.38 V hot. A
longer diode alone moves the margin from the loads to the biasp sink: at l=6 the loads keep
40 mV cold and the sink 46 mV at ss_1v7_105_rclow.

Fix: loads of 18.2/1 (Vdsat about 25 mV lower, the same share of the offset) with the diode at
l=5.5. Every stage-1 signal-path device now keeps at least 53 mV at every crossing corner, and
the biasp sink 71 mV. The follower's phase margin at ff_1v9_m40 moves by 0.3 deg on the
schematic. Stage 1 Headroom, Attempt 1 gives the figures.

Runs: `signoff sim signoff/crossings/capnull_margins.toml op_margin --corner ss_1v7_m40,ff_1v7_105,ss_1v7_105_rclow,ss_1v7_m40_rclow,ff_1v9_m40_rchigh,ff_1v9_105_rchigh --samples 0 -j 2`
(schematic), before and after the change, and with the diode alone at l=5.5 and l=6.

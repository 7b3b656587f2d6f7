# Stage 1: mirror loads and mirror-side cascode out of saturation

The PMOS mirror loads xloada and xloadb (w=4.3 l=1) have less Vsd than Vdsat at 8 of the 10
corners run, from -0.005 V (ff_1v7_105) to -0.090 V (ss_1v7_m40_rclow). At the
low-resistor crossings the constant-gm unit current rises by up to 55%, the loads' Vsg grows,
and the mirror node falls onto the mirror-side NMOS cascode xcasnb, which is left with 29 mV of
Vds at ss_1v7_105_rclow (margin -0.167 V). The channel then carries a systematic error, and its
large-signal settling slows.

The effects, with the mended bias, are in the table below.

| Corner           | Output error at vin 0.15 V | 0.5 V step settling | Ring through the droop |
|------------------|----------------------------|---------------------|------------------------|
| ss_1v7_105_rclow | +29.9 mV                   | 416 ns              | 15.6 mV                |
| ff_1v7_105       | +9.3 mV                    | 326 ns              | 11.2 mV                |
| ss_1v7_m40_rclow | +6.9 mV                    | 230 ns              | 8.9 mV                 |

The settling row (250 ns) is missed at ss_1v7_105_rclow and ff_1v7_105.

Fix: loads of w=12.9 l=1 in four fingers (drawn ABBAABBA) and the biasp diode xbiaspdio at
l=5 in place of l=6. On the schematic every stage-1 device but the pair replica now keeps at
least +0.011 V at the six corners of make crossings, and the output error is within 1.2 mV. With the core
and bias extracted, settling at the three corners above is 66, 69 and 63 ns, and the ring
through the droop is at most 2.5 mV. The loads' gm comes back with their saturation, so the
offset sigma rose (2.49 mV at tt_1v8_27 in the sign-off run), and the follower's phase margin
at ss_1v7_m40 with the passives low fell below its row, which the failure note on the
crossing phase margin records.

Runs: `signoff sim signoff/crossings/capnull_crossings.toml op_margin settle startup --corner
<all ten> --samples 0 -j 2` (schematic, before the fix) and `make crossings` (after it).

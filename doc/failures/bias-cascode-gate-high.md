# Bias: K-side cascodes in triode at high unit current

ncas is the Vgs of M9, a 1/10-size diode. Its overdrive grows with the unit current, so at
ss_1v7_105_rclow (7.9 uA) ncas reached 1.32 V and lifted the drain of M2 until the cascodes
M2ca to M2cd had 33 mV of Vds against 0.10 V of Vdsat (margin -0.066 V). The beta multiplier
still ran, but without its cascode on the K side.

Fix: M9 is w=0.6 in place of w=0.42, which lowers ncas to 0.96 V at tt_1v8_27. The cascodes keep
at least 0.069 V (ss_1v7_105_rclow) and M2a to M2h at least 0.084 V (ff_1v9_m40_rchigh).

Runs: `signoff sim signoff/crossings/capnull_crossings.toml op_margin --corner <all ten> -j 2`
(schematic, no mismatch) before and after the change.

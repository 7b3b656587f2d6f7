# Stage 1: biasp sink at the edge at the hot corners

xbiaspsnk, a quarter nb unit, sinks the biasp diode xbiaspdio (w=1 l=6). biasp is its Vds, and
at the hot, high-current corners it comes within 37 mV of Vdsat (ss_1v7_105_rclow) and 59 mV
(ff_1v7_105). A diode of l=6 puts biasp so low because it gives the mirror loads their Vsd.

Fix (open, with the mirror loads of the note on the mirror loads' headroom): once the loads are
w=12.9 they need less Vsd, and xbiaspdio can be l=5. The sink then keeps at least 0.089 V
(ss_1v7_105_rclow) in a scratch copy.

Run: `signoff sim signoff/crossings/capnull_crossings.toml op_margin --corner <all ten> -j 2`
(schematic).

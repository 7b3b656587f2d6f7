# Bench: model spectrum leaked through a rounded time step

The first runs of the model bench's 64k-point channel record gave an SFDR of exactly 90.261 dB
at all five corners (`signoff sim signoff/capnull.toml model --corner
tt_1v8_27,ss_1v7_m40,ss_1v7_105,ff_1v9_m40,ff_1v9_105`, model). A figure that ignores the corner
is not the model's. The largest lines stood at bins 32 and 30, one bin either side of the
fundamental at 31, which is leakage rather than distortion. A sine fitted to the record left a
residual of only 0.2 uV rms.

Two slips caused it. The deck passed its step to `tran` through `set dt = $&mark`, which prints
six digits, so the record spanned 309.9997 us rather than 310 us and the 31 periods were no
longer whole. The extractor accepts a record within 1e-4 of a period, so it took this one. Before
that, `wrdata` with its default eight digits wrote times that made the record look unevenly
sampled, and the extractor refused it.

Fix: the record's timing is now a `.tran` card with parameter expressions, so the step keeps
every digit, and the deck sets `numdgt=15` before `wrdata`. The same runs then gave 97.2 to
106.2 dB, different at each corner, and a residual line of the stage 2 cubic at the third
harmonic.

Earlier still, the stage 2 deck drove out1 with `ac 0` in its first AC run, and every admittance
read zero. The bench stopped, because a zero transconductance fails its sign check. The drive
now carries `ac 1`.

# Stage 1: fold sinks too noisy for the noise row at the slow, hot corner

The input noise from 10 Hz to 1 MHz was 60.75 uV at ss_1v7_105 with the core and bias
extracted, against the 60 uV stretch row of the specification. The fold sinks carried 68% of
the noise power there (44% flicker, 24% thermal) on the schematic. At 28/2 in seven nb units
their gate area was set by the unit, and a longer sink alone would have put a length mismatch
into every current ratio taken from nb.

Fix: the whole nb unit at 5/2.5 (the bias block's M1, the M2 units and M10, and stage 1's
sinks, reference sink and biasp sink), which keeps W/L and the unit's Vdsat and adds 56% of
gate area. With the core and bias extracted the noise is 56.50 uV at ss_1v7_105 and at most
that at every other corner, and the offset sigma falls from 2.55 to 2.29 mV. Noise, Attempt 1
gives the figures and costs.

Runs: `signoff sim signoff/capnull.toml noise --corner tt_1v8_27,ss_1v7_m40,ss_1v7_105,ff_1v9_m40,ff_1v9_105 -j 2`
(extracted core and bias) before and after the change, and `--schematic` for the attempt.

# Bench: loopgain operating point by the transient fallback

With the drawn core and bias, the loopgain bench at ss_1v7_m40 and vcm 0.3 V reached its
operating point only by ngspice's transient fallback, in the nominal run and in some mismatch
samples, and `signoff run signoff/capnull.toml` notes it. The supply current printed by the
bench then read 222 uA against 214 uA from a Newton solution.

Run by hand with `set ngbehavior=hsa` on the deck of that run (extracted core and bias), the
fallback point and a Newton point found with `.option reltol=1e-4` agreed within 0.4 mV at
every node of the channel, and the UGF moved by 0.1%. Tighter tolerances, more gmin and source
steps, a 1 TOhm shunt on every node and nodesets on the ready latch and the bias start-up each
converged in some runs and not in others, so none was kept. The bench keeps its own check that
the operating point holds more than 100 uA and sets the output within 50 mV of its input.

Not fixed. The note stays in the sign-off output.

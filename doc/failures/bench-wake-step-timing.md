# Bench: wake time read from long steps

The wake bench first ran its long disables in steps of up to 20 ns. At ff_1v9_m40 after a 20
us disable it printed a wake-up of 0.799 us, 15 ns before ready rose, while the same run with 1
ns steps gave 0.253 us. The 1 mV band was crossed between two long steps, and the last crossing
that the measure found was an artefact of the interpolation.

Fix: a pulse source lays a breakpoint every few ns for the 6 us after the last wake, so vout is
timed on short steps there, and the rest of the run keeps its 20 ns steps. The same point now
reads 0.253 us.

A first version also wrote the released and the long-disable conditions with > in a let line,
which the control language takes as an output redirection. They are written with gt and ge.

Runs: `signoff sim signoff/capnull.toml wake --corner ff_1v9_m40 --at vin=0.15 --at tdis=2e-5`
with and without `--at trace=1` (extracted core and bias).

# Model bench: the faulted follower found no balance

With the AC benches' new check of the interlock, the model bench's transistor follower took the
loopgain deck's check with it. Under the planted fault that puts Cc on the mirror's diode
side, the follower has no stable balance, and at tt_1v8_27 ngspice's fallback left rzok low,
so the check stopped the run and model_ugf gave no figure: the fault was not caught
(clean-clone CI of 2026-12-25). With rzok added to the follower's nodesets, tt passed and
ff_1v9_m40 failed instead, since the fallback then ended with the output at 9 mV.

Cause: each gmin step gets 50 Newton iterations by default, and the faulted follower's steps
need more. The fallback that follows is a transient whose end depends on the corner.

Fix: the model bench's follower decks run with 1000 iterations a gmin step, and leave the
loopgain deck's interlock check out, as the bench did before the check came. On a patched copy
the fault reads 26.4 to 36.5% at the five corners, and the unfaulted follower 1.73 to 2.74%.

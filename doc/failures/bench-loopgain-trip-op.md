# Loopgain at the trip supply: no operating point right at the trip

The first trip run of the loopgain bench set the supply exactly where rzok rose on the
100 us ramp, with a nodeset on rzok alone. At ss_1v7_m40 and vcm 0.3 V every Newton method
failed, and ngspice's transient fallback, which ramps every source from zero, landed on the
bias's state with no current (idd 0.106 mA, output 0.47 V), so the bench stopped. The same run
at vcm 0.7 V converged, and swapping the offset moved the failure to the other level.

Cause: at the trip the interlock is between its two states, and the bias has a state with no
current, so a Newton start from nothing finds neither reliably.

Fix: the supply is held 10 mV above the trip, inside the hysteresis, and the operating point
starts from rzok high and from the pb and nb levels that the ramp itself reached at that
supply, passed to .nodeset through parameters. Both levels then converge without the fallback
at ss_1v7_m40 (65.7 and 62.4 deg), and at sf_1v7_m40 in the crossings. At fs_1v7_m40 no
operating point was found at vcm 0.3 V even 20 mV above the trip (a scratch copy of the bench),
so that crossing has no figure at 0.3 V, as signoff/pending lists.

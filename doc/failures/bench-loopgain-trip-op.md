# Loopgain at the trip supply: no operating point right at the trip

The first trip run of the loopgain bench set the supply exactly where rzok rose on the
100 us ramp, with a nodeset on rzok alone. At ss_1v7_m40 and vcm 0.3 V every Newton method
failed, and ngspice's transient fallback, which ramps every source from zero, landed on the
bias's state with no current (idd 0.106 mA, output 0.47 V), so the bench stopped. The same run
at vcm 0.7 V converged, and swapping the offset moved the failure to the other level.

Cause: at the trip the interlock is between its two states, and the bias has a state with no
current, so a Newton start from nothing finds neither reliably.

Fix: the trip run is a bench of its own, looptrip, so the loopgain bench keeps its own start.
The supply is held 10 mV above the trip, inside the hysteresis, and the operating point starts
from rzok high, rdyb and kick low, and the pb, nb, out1 and output levels that the ramp itself
reached at that supply, passed to .nodeset through parameters. A first form with rzok, pb and
nb alone converged at ss_1v7_m40 by hand but not at vcm 0.3 V in the clean-clone CI, nor at
fs_1v7_m40, and its nodesets on pb and nb in the loopgain bench sent 13 of 120 mismatch runs of
ugf_mismatch to a wrong point. With the fuller start, looptrip converges without the fallback at
ss_1v7_m40 (65.4 and 62.3 deg), fs_1v7_m40 (63.1 and 63.0 deg) and sf_1v7_m40 (65.4 and 85.8
deg).

* monitor_trip: supply where vok falls and rises again on a slow sweep
*==============================================================================
* monitor_trip.sp    Supply monitor trip and release, bias alone
*==============================================================================
.param vdd=1.8 vlow=1.4

* Supply ramp and 20 us hold, then down to vlow and back over 20 us each way
vsup vdd 0 pwl(0 0 10u {vdd} 20u {vdd} 40u {vlow} 41u {vlow} 61u {vdd} 65u {vdd})
xbias vdd 0 vdd pb nb vok capnull_bias

* Gate load of the channel on pb and nb
cpb  pb vdd 2p
cnb  nb 0   1p

.control
set num_threads=1
save v(vdd) v(vok)
tran 10n 65u 0 10n

* A missed crossing leaves its measure empty, and the print fails with it
let low = v(vok) - 0.5*v(vdd)
meas tran supply_fall find v(vdd) when low=0 fall=1 from=20u to=41u
meas tran supply_rise find v(vdd) when low=0 rise=1 from=41u to=65u
let vtrip = supply_fall
let vrelease = supply_rise
print vtrip vrelease
.endc
.end

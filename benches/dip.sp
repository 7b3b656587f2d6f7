* dip: ready and vout through a fast supply dip below the range
*==============================================================================
* dip.sp    vout error while ready is high, through a supply dip
*==============================================================================
.param vdd=1.8 vin=0.7 vlow=1.3
.param tdip=10u tedge=100n tbottom=1u tend={tdip + 2*tedge + tbottom + 5u}
.include spice/capnull_core.spice
.include spice/capnull.spice
.include benches/adc_load.spice

* Supply: up in 1 us with en tied to it, then down to vlow and back
vsup vdd 0 pwl(0 0 1u {vdd} {tdip} {vdd} {tdip + tedge} {vlow}
+ {tdip + tedge + tbottom} {vlow} {tdip + 2*tedge + tbottom} {vdd})
vsrc src 0 dc {vin}
rsrc src vin 10k                                               $ rail divider
xdut vdd 0 vdd vin vout ready capnull
xadc vdd 0 vout adc_load
cready ready 0 50f                                             $ logic input

* Timing marks, read by .control
vmarkdip markdip 0 {tdip}
vmarkend markend 0 {tend}
vmarklow marklow 0 {vlow}

.control
set num_threads=1
op
let mark = v(markdip)
set tdip = $&mark
let mark = v(markdip) - 1u
set tbefore = $&mark
let mark = v(markend)
set tend = $&mark
save v(vdd) v(vout) v(ready) v(xdut.rzok)
tran 1n $tend 0 5n

* vout before the dip, and its largest error while ready is high from the
* start of the dip to the end of the run
meas tran vbefore avg v(vout) from=$tbefore to=$tdip
let high = v(ready) > 0.5*v(vdd)
let error = abs(v(vout) - vbefore)*high
meas tran error_max max error from=$tdip to=$tend
meas tran ready_min min v(ready) from=$tdip to=$tend
let ready_dip_mv = error_max*1000
print vbefore ready_min ready_dip_mv
.endc
.end

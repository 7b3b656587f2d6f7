* dip: ready and vout through a fast supply dip below the range
*==============================================================================
* dip.sp    vout error while ready is high, and its peak after a dip
*==============================================================================
.param vdd=1.8 vin=0.7 vlow=1.3 trace=0
.param tdip=4u tedge=100n tbottom=1u tup={tdip + 2*tedge + tbottom} tend={tup + 2.5u}
.include spice/capnull_core.spice
.include spice/capnull.spice
.include benches/adc_load.spice

* Supply: up in 1 us with en tied to it, then down to vlow and back
vsup vdd 0 pwl(0 0 1u {vdd} {tdip} {vdd} {tdip + tedge} {vlow}
+ {tdip + tedge + tbottom} {vlow} {tup} {vdd})
vsrc src 0 dc {vin}
rsrc src vin 10k                                               $ rail divider
xdut vdd 0 vdd vin vout ready capnull
xadc vdd 0 vout adc_load
cready ready 0 50f                                             $ logic input

* Timing marks, read by .control
vmarkdip   markdip   0 {tdip}
vmarkup    markup    0 {tup}
vmarkend   markend   0 {tend}
vmarktrace marktrace 0 {trace}

.option klu

.control
set num_threads=1
op
let mark = v(markdip)
set tdip = $&mark
let mark = v(markdip) - 1u
set tbefore = $&mark
let mark = v(markup)
set tup = $&mark
let mark = v(markend)
set tend = $&mark
let mark = v(markend) - 0.5u
set tlate = $&mark
save v(vdd) v(vout) v(ready) v(xdut.rzok) v(xdut.vok)
tran 0.1n $tend 0 2n

* vout before the dip and at the end, which must agree
meas tran vbefore avg v(vout) from=$tbefore to=$tdip
meas tran vfinal avg v(vout) from=$tlate to=$tend
if abs(vfinal - vbefore) gt 1m
  echo "dip: vout not back to its value at the end of the run"
  quit 1
end

* Largest error of vout while ready is high, from the dip to the end. In a
* let, gt compares; > would be read as a redirection.
let high = v(ready) gt 0.5*v(vdd)
let error = abs(v(vout) - vbefore)*high
meas tran error_max max error from=$tdip to=$tend
let ready_dip_mv = error_max*1000

* Peak of vout over its final value, from the dip until ready rises again.
* When ready never falls, the peak is read to the end of the run.
let rising = v(ready) - 0.5*v(vdd)
meas tran ready_min min rising from=$tdip to=$tend
set tback = $tend
let return_us = 0
if ready_min lt 0
  meas tran t_back when rising=0 rise=1 from=$tup
  let mark = t_back
  set tback = $&mark
  let return_us = (t_back - $tup)*1e6
end
meas tran peak max v(vout) from=$tdip to=$tback
let dip_overshoot_mv = (peak - vfinal)*1000
print vbefore ready_dip_mv dip_overshoot_mv return_us

* Record for the datasheet, on request
if op1.v(marktrace) gt 0.5
  linearize v(vdd) v(vout) v(ready)
  wrdata dip_trace.dat v(vdd) v(vout) v(ready)
end
.endc
.end

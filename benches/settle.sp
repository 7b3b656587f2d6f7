* settle: 0.1% settling of output steps in the channel
*==============================================================================
* settle.sp    Channel step response at vout and the capacitor
*==============================================================================
.param vdd=1.8 vstep=0.5 vmid=0.85
.param vlow={(vmid - vstep/2)/2} vhigh={(vmid + vstep/2)/2}
.include spice/capnull_core.spice
.include spice/capnull.spice
.include benches/adc_load.spice

* Supply ramp, then one rising and one falling input step with 1 ns edges
vsup vdd 0 pwl(0 0 1u {vdd})
vsrc src 0 pwl(0 {vlow} 20u {vlow} 20.001u {vhigh} 25u {vhigh} 25.001u {vlow})
rsrc src vin 10k                                               $ rail divider
xdut vdd 0 vdd vin vout ready capnull
xadc vdd 0 vout adc_load
vtol tol 0 {0.001*vstep}                                       $ settling band, read by .control

.control
set num_threads=1
save v(vout) v(xadc.top) v(tol)
tran 0.5n 30u 15u 1n
let band = v(tol)[0]

* vout: final values at the end of each step
meas tran vtop    avg v(vout) from=24.5u to=25u
meas tran vbottom avg v(vout) from=29.5u to=30u

* vout: last exit from the band after each edge
let error_rise = abs(v(vout) - vtop) - band
let error_fall = abs(v(vout) - vbottom) - band
meas tran t_rise when error_rise=0 cross=last from=20u to=24.5u
meas tran t_fall when error_fall=0 cross=last from=25u to=29.5u
let ts_vout_rise = (t_rise - 20u)*1e9
let ts_vout_fall = (t_fall - 25u)*1e9

* Capacitor: the same about its own final values
meas tran vtop_cap    avg v(xadc.top) from=24.5u to=25u
meas tran vbottom_cap avg v(xadc.top) from=29.5u to=30u
let error_rise_cap = abs(v(xadc.top) - vtop_cap) - band
let error_fall_cap = abs(v(xadc.top) - vbottom_cap) - band
meas tran t_rise_cap when error_rise_cap=0 cross=last from=20u to=24.5u
meas tran t_fall_cap when error_fall_cap=0 cross=last from=25u to=29.5u
let ts_cap_rise = (t_rise_cap - 20u)*1e9
let ts_cap_fall = (t_fall_cap - 25u)*1e9

* Worst of rising and falling, then of the two probes
let ts_vout_ns = ts_vout_rise
if ts_vout_fall > ts_vout_rise
  let ts_vout_ns = ts_vout_fall
end
let ts_cap_ns = ts_cap_rise
if ts_cap_fall > ts_cap_rise
  let ts_cap_ns = ts_cap_fall
end
let ts_ns = ts_vout_ns
if ts_cap_ns > ts_vout_ns
  let ts_ns = ts_cap_ns
end
print ts_ns ts_vout_ns ts_cap_ns
print ts_vout_rise ts_vout_fall ts_cap_rise ts_cap_fall vtop vbottom

* Step record for the datasheet
* The lin-* vectors hold linearize to the step window at 5 ns, which keeps the
* record near 100 kB.
let lin-tstart = 19.5u
let lin-tstop  = 30u
let lin-tstep  = 5n
linearize v(vout) v(xadc.top)
set wr_singlescale
wrdata settle_step.dat v(vout) v(xadc.top)
.endc
.end

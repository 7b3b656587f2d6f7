* thd: distortion of the channel at full swing, coherent record
*==============================================================================
* thd.sp    Channel THD at vout and the sampling capacitor
*==============================================================================
.param vdd=1.8 vpp=1.0 fin=1e5 vmid=0.85
.include spice/capnull_core.spice
.include spice/capnull.spice
.include benches/adc_load.spice

* Supply ramp, then a sine that starts once the bias has settled
vsup vdd 0 pwl(0 0 1u {vdd})
vsrc src 0 dc {vmid/2} sin({vmid/2} {vpp/4} {fin} 20u 0 0)
rsrc src vin 10k                                               $ rail divider
xdut vdd 0 vdd vin vout ready capnull
xadc vdd 0 vout adc_load

* Record timing, read by .control: two periods to settle, four recorded
vstart tstart 0 {20u + 2/fin}
vspan  tspan  0 {4/fin}

.options reltol=1e-5 abstol=1e-13 vntol=1e-8
.control
set num_threads=1
op
let mark = v(tstart)
set t0 = $&mark
let mark = v(tstart) + v(tspan)
set stop = $&mark
let mark = v(tspan)/4096
set step = $&mark
save v(vout) v(xadc.top)
tran $step $stop $t0 $step
linearize v(vout) v(xadc.top)
wrdata thd_vout.dat v(vout)
wrdata thd_cap.dat v(xadc.top)
.endc
.end

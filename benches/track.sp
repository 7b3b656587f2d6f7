* track: ADC track time after its switch closes onto another channel's charge
*==============================================================================
* track.sp    Sampling capacitor to 1 mV after the track switch closes
*==============================================================================
.param vdd=1.8 vin=0.15
.param vprev={vin < 0.4 ? 1.4 : 0}                            $ the other end of the range
.param tclose=6u
.include spice/capnull_core.spice
.include spice/capnull.spice

* Supply ramp and a settled input
vsup vdd 0 pwl(0 0 1u {vdd})
vsrc src 0 dc {vin}
rsrc src vin 10k                                               $ rail divider
xdut vdd 0 vdd vin vout ready capnull

* Sampling capacitor, charged by another channel until tclose
vprev prev 0 {vprev}
vopen  open  0 pwl(0 {vdd} {tclose - 2n} {vdd} {tclose - 1.8n} 0)
vclose close 0 pwl(0 0 {tclose} 0 {tclose + 0.2n} {vdd})
xc top 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5              $ 2.0 pF

* Bootstrapped track switches, the gate one supply above the input while on
* and at vss while off, as the ADC's own bootstrap drives it
bprev gprev 0 v = v(open)*(v(prev) + {vdd})/{vdd}
xprev prev gprev top 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
+     ad=2.32 as=2.32 pd=17.16 ps=17.16
bown  gown 0 v = v(close)*(v(vout) + {vdd})/{vdd}
xown  vout gown top 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
+     ad=2.32 as=2.32 pd=17.16 ps=17.16
vtol tol 0 1m                                                  $ band, read by .control

.control
set num_threads=1
save v(top) v(vout) v(tol)
tran 0.2n 7.5u 5u 1n
let band = v(tol)[0]

* Final value, then the last exit from the band after the switch closes
meas tran vfinal avg v(top) from=7.3u to=7.5u
meas tran vstart find v(top) at=5.99u
let error = abs(v(top) - vfinal) - band
meas tran tlast when error=0 cross=last from=6u to=7.3u
let track_ns = (tlast - 6u)*1e9
print track_ns vfinal vstart
.endc
.end

* startup: channel start-up on a supply ramp, then a 50 mV droop
*==============================================================================
* startup.sp    Start-up time and ring after a supply droop
*==============================================================================
.param vdd=1.8 tramp=1e-6
.param tup={10u + tramp} tdroop={tup + 30u}
.include spice/capnull_core.spice
.include spice/capnull.spice
.include benches/adc_load.spice

* Supply: ramp from zero, settle, droop by 50 mV for 10 us with 100 ns edges
vsup vdd 0 pwl(0 0 10u 0 {tup} {vdd} {tdroop} {vdd} {tdroop + 0.1u} {vdd - 0.05}
+ {tdroop + 10u} {vdd - 0.05} {tdroop + 10.1u} {vdd})
vsrc src 0 dc 0.425
rsrc src vin 10k                                               $ rail divider
xdut vdd 0 vdd vin vout ready capnull
xadc vdd 0 vout adc_load

* Timing marks, read by .control
vmark90 mark90 0 {10u + 0.9*tramp}
vmarkd  markd  0 {tdroop}

.option klu

.control
set num_threads=1
op
let mark = v(mark90)
set t90 = $&mark
let mark = v(markd)
set td = $&mark
let mark = v(markd) - 2u
set tfinal = $&mark
let mark = v(markd) + 14u
set stop = $&mark
* Inner nets of the drawn core, named as its extraction names them
save v(vout) v(vdd) v(xdut.rzok) v(xdut.xcore.x1_tailgate)
tran 10n $stop 0 10n

* Supply at 90% to the output within 1% of its own final value, for good
* The band is taken about the run's own average just before the droop, so
* that the offset of a mismatch sample cannot move the output out of it.
meas tran vfinal avg v(vout) from=$tfinal to=$td
let error = abs(v(vout) - vfinal) - 0.01*vfinal
meas tran error_end find error at=$td
meas tran error_worst max error from=$t90 to=$td
print vfinal
if error_end > 0
  echo "startup: output not within 1% of its final value before the droop"
else
  if error_worst < 0
    let t_on_us = 0
  else
    * The last entry into the band can fall just before t90, when the trip
    * does, so it is sought over the whole ramp.
    meas tran t_in when error=0 cross=last from=10u to=$td
    let t_on_us = max(t_in - $t90, 0)*1e6
  end
  print t_on_us
end

* Supply when the tail turns on
let tail_drive = v(vdd) - v(xdut.xcore.x1_tailgate)
meas tran t_tail when tail_drive=0.35 rise=1
meas tran vdd_tail_on find v(vdd) at=t_tail
print vdd_tail_on

* vout while the interlock holds stage 1 off
* No device conducts below about 0.7 V of supply, where vout follows a fast
* ramp through the junction and overlap capacitance of M7 (up to 0.1 V on the
* 1 us ramp). The hold is read from 0.8 V of supply to the trip, and the
* whole ramp's peak is printed beside it.
let tripped = v(xdut.rzok) - 0.5*v(vdd)
meas tran t_trip when tripped=0 rise=last from=10u to=$td
meas tran t_live when v(vdd)=0.8 rise=1
let mark = t_trip
set trip = $&mark
let mark = t_live
set live = $&mark
meas tran vout_held max v(vout) from=$live to=$trip
meas tran vout_ramp max v(vout) from=0 to=$trip
let vout_held_mv = vout_held*1000
let vout_ramp_mv = vout_ramp*1000
print vout_held_mv vout_ramp_mv

* Output disturbance over the droop and its recovery
meas tran vmax max v(vout) from=$td to=$stop
meas tran vmin min v(vout) from=$td to=$stop
let ring_mv = (vmax - vmin)*1000
print ring_mv
.endc
.end

* wake: power-up with en low, brown-out, disable and wake of the channel
*==============================================================================
* wake.sp    Enable, hold and ready through a sequence of modes
*==============================================================================
.param vdd=1.8 vin=0.7 tdis=1e-3 trace=0
.param tfirst=5u tdip=20u toff=65u ton={toff + tdis} tend={ton + 6u}
.param tpulse={toff + tdis/2} wpulse={tdis >= 10u ? 50n : 1n} lpulse={tdis >= 10u ? 1.8 : 0}
.include spice/capnull_core.spice
.include spice/capnull.spice
.include benches/adc_load.spice
.include benches/en_drive.spice

* Supply: ramp with en low, then a brown-out to 1.2 V and back
vsup  vdd  0 pwl(0 0 1u {vdd} {tdip} {vdd} {tdip + 10u} 1.2 {tdip + 20u} 1.2 {tdip + 30u} {vdd})
vsupd vddd 0 pwl(0 0 1u {vdd} {tdip} {vdd} {tdip + 10u} 1.2 {tdip + 20u} 1.2 {tdip + 30u} {vdd})

* en: high at tfirst, low at toff for tdis, with a 50 ns high pulse in the
* middle of a long disable, then high again
vctl ctl 0 pwl(0 0 {tfirst} 0 {tfirst + 1n} 1.8 {toff} 1.8 {toff + 1n} 0
+ {tpulse} 0 {tpulse + 1n} {lpulse} {tpulse + 1n + wpulse} {lpulse} {tpulse + 2n + wpulse} 0
+ {ton} 0 {ton + 1n} 1.8)
xdrive vddd 0 ctl en en_drive

* Breakpoints every few ns for 1.5 us after the last wake, so that vout is
* timed to 1 mV on short steps while the rest of the run takes long ones
vtick tick 0 pulse(0 1 {ton} 1n 1n 3n 10n 150)

vsrc src 0 dc {vin}
rsrc src vin 10k                                               $ rail divider
xdut vdd 0 en vin vout ready capnull
xadc vdd 0 vout adc_load
cready ready 0 50f                                             $ logic input

* Timing marks, read by .control
vmarkoff markoff 0 {toff}
vmarkon  markon  0 {ton}
vmarkend markend 0 {tend}
vmarkdis markdis 0 {tdis}
vmarkfirst markfirst 0 {tfirst}
vmarkdip markdip 0 {tdip}
vmarktrace marktrace 0 {trace}
vmarkstep markstep 0 {trace > 0.5 ? 1n : 20n}
vmarkset markset 0 {toff + min(1u, tdis/2)}

.option klu

.control
set num_threads=1
op
let mark = v(markoff)
set toff = $&mark
let mark = v(markon)
set ton = $&mark
let mark = v(markend)
set tend = $&mark
let mark = v(markend) - 1u
set tlate = $&mark
let mark = v(markset)
set toffset = $&mark
let mark = v(markstep)
set tmax = $&mark
let mark = v(markfirst)
set tfirst = $&mark
let mark = v(markdip)
set tdip = $&mark
let mark = v(markoff) + 0.75*v(markdis)
set tquiet = $&mark
save v(vdd) v(en) v(vout) v(ready) v(xdut.rzok) i(vsup)

* Steps of up to 20 ns, shorter where the ticks fall. The ready edge is
* timed on the recorded run alone, in 1 ns steps.
tran 1n $tend 0 $tmax

* Final value, wake time and ready
let half = 0.5*v(vdd)
meas tran vfinal avg v(vout) from=$tlate to=$tend
let enabled = v(en) - half
meas tran t_en when enabled=0 rise=last from=$ton
let error = abs(v(vout) - vfinal) - 1e-3
meas tran t_in when error=0 cross=last from=$ton to=$tlate
let wake_us = (t_in - t_en)*1e6
let rising = v(ready) - half
meas tran t_ready when rising=0 rise=last from=$ton
meas tran v_ready find v(vout) at=t_ready
let ready_error_mv = abs(v_ready - vfinal)*1000
let ready_delay_us = (t_ready - t_en)*1e6
let low = v(ready) - 0.1*v(vdd)
let high = v(ready) - 0.9*v(vdd)
meas tran t_ready10 when low=0 rise=last from=$ton
meas tran t_ready90 when high=0 rise=last from=$ton
print vfinal wake_us ready_error_mv ready_delay_us
if op1.v(marktrace) gt 0.5
  let ready_edge_ns = (t_ready90 - t_ready10)*1e9
  print ready_edge_ns
end

* ready must be low from en falling to the wake
meas tran ready_off max v(ready) from=$toffset to=$ton
if ready_off > 0.1
  echo "wake: ready is high while disabled"
  quit 1
end

* vout while en is high and the interlock released: the first wake, the
* brown-out and the last wake. The hold can act only once rzok has fallen, and
* takes about 20 ns to pull vout down, so the brown-out is read from 50 ns
* after the release.
let tripped = v(xdut.rzok) - half
meas tran t_trip1 when tripped=0 rise=1 from=$tfirst
meas tran t_release when tripped=0 fall=1 from=$tdip
let mark = t_release
set release = $&mark
meas tran t_trip2 when tripped=0 rise=1 from=$release
let mark = t_trip1
set trip1 = $&mark
let mark = t_release + 50e-9
set settled = $&mark
let mark = t_trip2
set trip2 = $&mark
meas tran held_first max v(vout) from=$tfirst to=$trip1
meas tran held_dip max v(vout) from=$settled to=$trip2

* Every disable must reset the interlock. One that leaves it tripped has no
* released state to read, so the hold is then read over the whole last wake,
* and the row sees the output's full value.
meas tran rzok_on find v(xdut.rzok) at=$ton
meas tran vdd_on find v(vdd) at=$ton
if rzok_on > 0.5*vdd_on
  echo "wake: the interlock was still tripped when en rose"
  meas tran held_last max v(vout) from=$ton to=$tend
else
  meas tran t_trip when tripped=0 rise=last from=$ton
  let trip_us = (t_trip - t_en)*1e6
  print trip_us
  let mark = t_trip
  set trip = $&mark
  meas tran held_last max v(vout) from=$ton to=$trip
end
let vout_held_mv = max(max(held_first, held_dip), held_last)*1000
print vout_held_mv

* vout while disabled: after the power-up with en low, and through a long
* disable
meas tran vout_powerup max v(vout) from=2u to=$tfirst
let vout_off_mv = vout_powerup*1000
let long = op1.v(markdis) ge 10e-6
if long > 0.5
  meas tran vout_off max v(vout) from=$toffset to=$ton
  meas tran idd_off avg i(vsup) from=$tquiet to=$ton
  let vout_off_mv = max(vout_powerup, vout_off)*1000
  let idd_off_ua = -idd_off*1e6
  print idd_off_ua
end
print vout_off_mv

* Record of the last wake for the datasheet, on request
if op1.v(marktrace) gt 0.5
  linearize v(en) v(ready) v(vout) v(xdut.rzok)
  wrdata wake_trace.dat v(en) v(ready) v(vout) v(xdut.rzok)
end
.endc
.end

* rewake: output peak and ready delay over a power-up wake and a re-wake
*==============================================================================
* rewake.sp    Wake overshoot and ready delay after short disables
*==============================================================================
.param vdd=1.8 vin=0.7 tdis=2e-5 trace=0
.param tfirst=3u toff=7u ton={toff + tdis} tend={ton + 3u}
.include spice/capnull_core.spice
.include spice/capnull.spice
.include benches/adc_load.spice
.include benches/en_drive.spice

* Supply ramps in 1 us with en low
vsup  vdd  0 pwl(0 0 1u {vdd})
vsupd vddd 0 pwl(0 0 1u {vdd})

* en: high at tfirst, low for tdis from toff. The edges of ctl are 0.1 ns, so
* en stays below half the supply for about tdis.
vctl ctl 0 pwl(0 0 {tfirst} 0 {tfirst + 0.1n} 1.8 {toff} 1.8 {toff + 0.1n} 0
+ {ton + 0.1n} 0 {ton + 0.2n} 1.8)
xdrive vddd 0 ctl en en_drive

vsrc src 0 dc {vin}
rsrc src vin 10k                                               $ rail divider
xdut vdd 0 en vin vout ready capnull
xadc vdd 0 vout adc_load
cready ready 0 50f                                             $ logic input

* Timing marks, read by .control
vmarkfirst markfirst 0 {tfirst}
vmarkoff   markoff   0 {toff}
vmarkon    markon    0 {ton}
vmarkdis   markdis   0 {tdis}
vmarkend   markend   0 {tend}
vmarktrace marktrace 0 {trace}

.option klu

.control
set num_threads=1
op
let mark = v(markfirst)
set tfirst = $&mark
let mark = v(markoff)
set toff = $&mark
let mark = v(markon)
set ton = $&mark
let mark = v(markend)
set tend = $&mark
let mark = v(markoff) - 0.5u
set tsettled = $&mark
let mark = v(markend) - 0.5u
set tlate = $&mark
save v(vdd) v(en) v(vout) v(ready) v(xdut.rzok)
tran 0.1n $tend 0 2n

* Final value, before the disable and at the end
let half = 0.5*v(vdd)
meas tran vfirst avg v(vout) from=$tsettled to=$toff
meas tran vfinal avg v(vout) from=$tlate to=$tend
print vfirst vfinal

* Edges of en and ready in each wake. Every edge must be found, or the run
* fails with no figure.
let enabled = v(en) - half
let rising = v(ready) - half
meas tran t_en1 when enabled=0 rise=1 from=$tfirst
meas tran t_ready1 when rising=0 rise=1 from=$tfirst to=$toff
meas tran t_dis when enabled=0 fall=1 from=$toff
meas tran t_en2 when enabled=0 rise=1 from=$toff
meas tran t_ready2 when rising=0 rise=1 from=t_en2
let mark = t_en1
set en1 = $&mark
let mark = t_ready1
set ready1 = $&mark
let mark = t_dis
set dis = $&mark
let mark = t_ready2
set ready2 = $&mark

* ready must fall with en in the disable, however short
meas tran ready_low min v(ready) from=$dis to=$ready2
if ready_low > half
  echo "rewake: ready did not fall in the disable"
  quit 1
end

* Peak of vout above its final value, from en rising to ready in the first
* wake, and from en falling to ready in the second, so that the short disable
* itself is read too
meas tran peak1 max v(vout) from=$en1 to=$ready1
meas tran peak2 max v(vout) from=$dis to=$ready2
let overshoot_mv = max(peak1 - vfirst, peak2 - vfinal)*1000
meas tran v_ready1 find v(vout) at=t_ready1
meas tran v_ready2 find v(vout) at=t_ready2
let ready_error_mv = max(abs(v_ready1 - vfirst), abs(v_ready2 - vfinal))*1000
let delay1_us = (t_ready1 - t_en1)*1e6
let delay2_us = (t_ready2 - t_en2)*1e6
let ready_delay_us = max(delay1_us, delay2_us)
print peak1 peak2 delay1_us delay2_us
print overshoot_mv ready_delay_us ready_error_mv

* Record for the datasheet, on request
if op1.v(marktrace) gt 0.5
  linearize v(en) v(ready) v(vout) v(xdut.rzok)
  wrdata rewake_trace.dat v(en) v(ready) v(vout) v(xdut.rzok)
end
.endc
.end

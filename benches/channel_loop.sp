* channel_loop: loop gain of the gain-of-2 channel, broken at inn
*==============================================================================
* channel_loop.sp    Channel loop gain and closed-loop response
*==============================================================================
.param vdd=1.8 vin=0.425
.include spice/capnull_core.spice
.include benches/adc_load.spice

* Supply, bias and input
vsup vdd 0 {vdd}
vsrc src 0 dc {vin} ac 0
rsrc src inp 10k
vset set 0 {2*vin}                                             $ expected output, read by .control
xbias vdd 0 vdd pb nb vok capnull_bias
xcore vdd 0 vdd inp inn pb nb vout rzok vdd capnull_core
xdiv  vout fb 0 capnull_divider
xadc  vdd 0 vout adc_load

* Wire load estimates, as in the channel
cw_pb  pb  0 15f
cw_nb  nb  0 1f
cw_fb  fb  0 2f
cw_vin inp 0 1f

* Probe between the divider tap and inn
vprobe inn fb dc 0 ac 1
iprobe 0 fb dc 0 ac 0

.control
set num_threads=1
save all
op
let idd = -i(vsup)
print idd v(vout)
if (idd < 100e-6) or (abs(v(vout) - v(set)) > 0.05)
  echo "channel_loop: operating point not reached"
  quit 1
end

* The interlock must be tripped at the operating point, or stage 1 is off
let vdd_op = v(vdd)
let rzok_op = v(rzok)
print vdd_op rzok_op
if rzok_op < 0.5*vdd_op
  echo "channel_loop: the interlock is not tripped at the operating point"
  quit 1
end

* Voltage injection
ac dec 40 1 1g
let tv = -v(fb)/v(inn)

* Current injection
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1 1g
let forward = -i(vprobe)
let ti = (1 - forward)/forward
let tv = ac1.tv
let t = (tv*ti - 1)/(tv + ti + 2)
wrdata loop.dat t

* Closed loop at vout and the capacitor, since the loop gain is the same at both
alter iprobe acmag=0
alter vsrc acmag=1
ac dec 40 1 1g
meas ac gain_vout find vdb(vout) at=10
meas ac gain_cap  find vdb(xadc.top) at=10
meas ac max_vout  max vdb(vout)
meas ac max_cap   max vdb(xadc.top)
meas ac f3_vout   when vdb(vout)={gain_vout - 3} fall=1
meas ac f3_cap    when vdb(xadc.top)={gain_cap - 3} fall=1
let bw_vout_mhz  = f3_vout/1e6
let bw_cap_mhz   = f3_cap/1e6
let peak_vout_db = max_vout - gain_vout
let peak_cap_db  = max_cap - gain_cap
print bw_vout_mhz bw_cap_mhz peak_vout_db peak_cap_db
.endc
.end

* looptrip: follower loop gain with the supply at the interlock's trip
*==============================================================================
* looptrip.sp    Follower loop gain into cload at the trip supply
*==============================================================================
.param vdd=1.8 cload=2.5e-12 vcm=0.3 tramp=1e-4
.param vhold={vdd} pbset={vdd - 1.1} nbset=0.7 out1set=0.7 drvset={vcm}
.csparam tramp={tramp}
* The MIM is sized at the kit's low cap corner (1.78 fF/um^2, 0.055 um edge),
* so it holds at least cload at every corner: 2.82 pF nominal, 3.16 pF high.
.param cside={sqrt(cload/1.78e-15) - 0.055}                    $ MIM side in um
.include spice/capnull_core.spice

* Start of the operating point, from the ramp. rdyb and kick are named as the
* extraction and as the schematic name them, and a nodeset on a node that
* does not exist is ignored.
.nodeset v(rzok)={vhold} v(pb)={pbset} v(nb)={nbset} v(xcore.out1)={out1set} v(drv)={drvset}
.nodeset v(xcore.x3_rdyb)=0 v(xcore.x3.rdyb)=0 v(xbias.kick)=0

* Supply, bias and input. The ramp is the startup bench's, and the operating
* point takes the held dc value.
vsup vdd 0 dc {vhold} pwl(0 0 10u 0 {10u + tramp} {vdd})
vsrc src 0 dc {vcm}
rsrc src inp 10k
xbias vdd 0 vdd pb nb vok capnull_bias
xcore vdd 0 vdd inp ld pb nb drv rzok vdd capnull_core
xload ld 0 sky130_fd_pr__cap_mim_m3_1 w={cside} l={cside}

* Probe between the output and inn; both injections keep DC and loading
vprobe ld drv dc 0 ac 1
iprobe 0 drv dc 0 ac 0

.control
set num_threads=1

* Interlock trip
* The supply ramps as in the startup bench, and the loop is measured with the
* supply held 10 mV above the point where rzok rises through half of it. The
* interlock has about 50 mV of hysteresis and the bias a state with no
* current, so the operating point there starts from the levels that the ramp
* itself reached at that supply.
save v(vdd) v(rzok) v(pb) v(nb) v(xcore.out1) v(drv)
let tstop = 20u + tramp
tran 10n $&tstop 0 10n
let level = v(rzok) - 0.5*v(vdd)
let t_live = 0
let t_trip = 0
let vdd_trip = 0
meas tran t_live when v(vdd)=1.0 rise=1
if t_live > 0
  set live = $&t_live
  meas tran t_trip when level=0 rise=1 from=$live
end
if t_trip > t_live
  meas tran vdd_trip find v(vdd) at=t_trip
end
if vdd_trip < 1.0
  echo "looptrip: rzok never rose on the supply ramp"
  quit 1
end
print vdd_trip
let vdd_hold = vdd_trip + 0.01
let t_hold = 0
meas tran t_hold when v(vdd)=vdd_hold rise=1
meas tran pb_hold find v(pb) at=t_hold
meas tran nb_hold find v(nb) at=t_hold
meas tran out1_hold find v(xcore.out1) at=t_hold
meas tran drv_hold find v(drv) at=t_hold
alterparam vhold = $&vdd_hold
alterparam pbset = $&pb_hold
alterparam nbset = $&nb_hold
alterparam out1set = $&out1_hold
alterparam drvset = $&drv_hold
reset
destroy all

save all
op
let idd = -i(vsup)
print idd v(drv)
if (idd < 100e-6) or (abs(v(drv) - v(inp)) > 0.05)
  echo "looptrip: operating point not reached"
  quit 1
end

* The interlock must be tripped at the operating point, or stage 1 is off
let vdd_op = v(vdd)
let rzok_op = v(rzok)
print vdd_op rzok_op
if rzok_op < 0.5*vdd_op
  echo "looptrip: the interlock is not tripped at the operating point"
  quit 1
end

* Voltage injection
ac dec 40 1 1g
let tv = -v(drv)/v(ld)

* Current injection
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1 1g
let forward = -i(vprobe)
let ti = (1 - forward)/forward
let tv = ac1.tv
let t = (tv*ti - 1)/(tv + ti + 2)
wrdata loop.dat t
.endc
.end

* loopgain: core as a unity-gain follower, loop gain by double injection
*==============================================================================
* loopgain.sp    Follower loop gain into cload at vcm
*==============================================================================
.param vdd=1.8 cload=2.5e-12 vcm=0.3 trip=0 tramp=1e-4
.param vhold={vdd} pbset={vdd - 1.1} nbset=0.7
.csparam trip={trip}
.csparam tramp={tramp}
* The MIM is sized at the kit's low cap corner (1.78 fF/um^2, 0.055 um edge),
* so it holds at least cload at every corner: 2.82 pF nominal, 3.16 pF high.
.param cside={sqrt(cload/1.78e-15) - 0.055}                    $ MIM side in um
.include spice/capnull_core.spice
.nodeset v(rzok)={vhold} v(pb)={pbset} v(nb)={nbset}

* At ss_1v7_m40 and vcm 0.3 V ngspice may reach the operating point only by
* its transient fallback. Run by hand, that point agreed with the Newton one
* within 0.4 mV at every node and moved the UGF by 0.1%, while the printed
* supply current read 4% high. No option tried converged in every sample.

* Supply, bias and input. The ramp is the startup bench's, and only the trip
* run uses it.
vsup vdd 0 dc {vhold} pwl(0 0 10u 0 {10u + tramp} {vdd})
vsrc src 0 dc {vcm}
rsrc src inp 10k
xbias vdd 0 vdd pb nb capnull_bias
xcore vdd 0 vdd inp ld pb nb drv rzok capnull_core
xload ld 0 sky130_fd_pr__cap_mim_m3_1 w={cside} l={cside}

* Probe between the output and inn; both injections keep DC and loading
vprobe ld drv dc 0 ac 1
iprobe 0 drv dc 0 ac 0

.control
set num_threads=1

* Interlock trip
* With trip = 1 the supply ramps as in the startup bench, and the loop is
* measured with the supply held 10 mV above the point where rzok rises
* through half of it. The interlock has about 50 mV of hysteresis and the
* bias a state with no current, so the operating point there starts from the
* bias lines that the ramp itself reached at that supply.
if trip = 1
  save v(vdd) v(rzok) v(pb) v(nb)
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
    echo "loopgain: rzok never rose on the supply ramp"
    quit 1
  end
  print vdd_trip
  let vdd_hold = vdd_trip + 0.01
  let t_hold = 0
  meas tran t_hold when v(vdd)=vdd_hold rise=1
  meas tran pb_hold find v(pb) at=t_hold
  meas tran nb_hold find v(nb) at=t_hold
  alterparam vhold = $&vdd_hold
  alterparam pbset = $&pb_hold
  alterparam nbset = $&nb_hold
  reset
  destroy all
end

save all
op
let idd = -i(vsup)
print idd v(drv)
if (idd < 100e-6) or (abs(v(drv) - v(inp)) > 0.05)
  echo "loopgain: operating point not reached"
  quit 1
end

* The interlock must be tripped at the operating point, or stage 1 is off
let vdd_op = v(vdd)
let rzok_op = v(rzok)
print vdd_op rzok_op
if rzok_op < 0.5*vdd_op
  echo "loopgain: the interlock is not tripped at the operating point"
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

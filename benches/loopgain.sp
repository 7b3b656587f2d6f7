* loopgain: core as a unity-gain follower, loop gain by double injection
*==============================================================================
* loopgain.sp    Follower loop gain into cload at vcm
*==============================================================================
.param vdd=1.8 cload=2.5e-12 vcm=0.3
* The MIM is sized at the kit's low cap corner (1.78 fF/um^2, 0.055 um edge),
* so it holds at least cload at every corner: 2.82 pF nominal, 3.16 pF high.
.param cside={sqrt(cload/1.78e-15) - 0.055}                    $ MIM side in um
.include spice/capnull_core.spice

* At ss_1v7_m40 and vcm 0.3 V ngspice may reach the operating point only by
* its transient fallback. Run by hand, that point agreed with the Newton one
* within 0.4 mV at every node and moved the UGF by 0.1%, while the printed
* supply current read 4% high. No option tried converged in every sample.

* Supply, bias and input
vsup vdd 0 {vdd}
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

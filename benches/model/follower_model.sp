* model follower_model: the Verilog-A core as a 2.5 pF follower, loop gain
*==============================================================================
* follower_model.sp    Follower loop gain of the model, by double injection
*==============================================================================
.param cload=2.5e-12
.param cside={sqrt(cload/1.78e-15) - 0.055}                   $ MIM side, as loopgain

* The driver of this deck supplies vcm and the model card, capnull_model.

vsup vdd 0 {vdd}
vsrc src 0 dc {vcm}
rsrc src inp 10k
ncore vdd 0 inp ld drv capnull_model
xload ld 0 sky130_fd_pr__cap_mim_m3_1 w={cside} l={cside}

* Probe between the output and inn
vprobe ld drv dc 0 ac 1
iprobe 0 drv dc 0 ac 0

.control
pre_osdi capnull.osdi
set num_threads=1
op
let idd  = -i(vsup)
let vdrv = v(drv)
print idd vdrv

ac dec 40 1 1g
let tv = -v(drv)/v(ld)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1 1g
let forward = -i(vprobe)
let ti = (1 - forward)/forward
let tv = ac1.tv
let t = (tv*ti - 1)/(tv + ti + 2)
wrdata follower_loop.dat t
.endc
.end

* bias_unit: unit current of the bias after a supply ramp
*==============================================================================
* bias_unit.sp    Bias start-up and unit current
*==============================================================================
.param vdd=1.8

* Supply and enable ramp together, so the start-up branch is shown at once
vsup vdd 0 pwl(0 0 10u {vdd})
ren  vdd en 1k
xbias vdd 0 en pb nb vok capnull_bias

* Unit copies as stage 1 and stage 2 see them, their drains held mid-supply
xpu  pdrain pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnu  ndrain nb 0   0   sky130_fd_pr__nfet_01v8 w=5  l=2.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vpd  pdrain 0 {vdd/2}
vnd  ndrain 0 {vdd/2}

* Gate load of the channel on pb and nb
cpb  pb vdd 2p
cnb  nb 0   1p

.control
set num_threads=1
save i(vpd) i(vnd) v(pb) v(nb)
tran 10n 20u
meas tran ip avg i(vpd) from=18u to=20u
meas tran in avg i(vnd) from=18u to=20u
let unit_ua = ip*1e6
let unit_n_ua = -in*1e6
let mirror_ratio = unit_n_ua/unit_ua
print unit_ua unit_n_ua
.endc
.end

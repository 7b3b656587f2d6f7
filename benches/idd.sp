* idd: quiescent supply current of the channel at mid-scale
*==============================================================================
* idd.sp    Channel supply current from a transient
*==============================================================================
.param vdd=1.8
.include spice/capnull_core.spice
.include spice/capnull.spice
.include benches/adc_load.spice

vsup vdd 0 pwl(0 0 1u {vdd})
vsrc src 0 dc 0.425
rsrc src vin 10k                                               $ rail divider
xdut vdd 0 vdd vin vout ready capnull
xadc vdd 0 vout adc_load

.control
set num_threads=1
save i(vsup) v(vout)
tran 10n 30u
meas tran idd avg i(vsup) from=25u to=30u
meas tran vo  avg v(vout) from=25u to=30u
let idd_ma = -idd*1000
print idd_ma vo
.endc
.end

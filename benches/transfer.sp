* transfer: closed-loop gain of the channel over the input range
*==============================================================================
* transfer.sp    Channel gain from 0.15 to 0.70 V in
*==============================================================================
.param vdd=1.8
.include spice/capnull_core.spice
.include spice/capnull.spice
.include benches/adc_load.spice

* Supply ramp and input steps
vsup vdd 0 pwl(0 0 1u {vdd})
vsrc src 0 pwl(0 0.15 20u 0.15 20.001u 0.425 30u 0.425 30.001u 0.70)
rsrc src vin 10k                                               $ rail divider
xdut vdd 0 vdd vin vout ready capnull
xadc vdd 0 vout adc_load

.control
set num_threads=1
save v(vout) v(vin)
tran 10n 40u

* Settled points
meas tran vlow  avg v(vout) from=18u to=20u
meas tran vmid  avg v(vout) from=28u to=30u
meas tran vhigh avg v(vout) from=38u to=40u
let gain = (vhigh - vlow)/0.55
let gain_low  = (vmid - vlow)/0.275
let gain_high = (vhigh - vmid)/0.275
print gain gain_low gain_high vlow vhigh
.endc
.end

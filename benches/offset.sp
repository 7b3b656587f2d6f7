* offset: input offset of the core as a follower, one mismatch sample
*==============================================================================
* offset.sp    Follower offset at 0.425 V
*==============================================================================
.param vdd=1.8
.include spice/capnull_core.spice
.include benches/adc_load.spice

vsup vdd 0 pwl(0 0 1u {vdd})
vsrc src 0 dc 0.425
rsrc src inp 10k                                               $ rail divider
xbias vdd 0 vdd pb nb vok capnull_bias
xcore vdd 0 vdd inp vout pb nb vout rzok vdd capnull_core
xadc  vdd 0 vout adc_load

.control
set num_threads=1
save v(vout) v(inp) i(vsup)
tran 10n 20u
meas tran vo avg v(vout) from=18u to=20u
meas tran vi avg v(inp)  from=18u to=20u
meas tran idd avg i(vsup) from=18u to=20u
if -idd < 100e-6
  echo "offset: bias has not started"
  quit 1
end
let vos_mv = (vo - vi)*1000
print vos_mv
.endc
.end

* channel_loop: loop gain of the gain-of-2 channel, broken at inn
*==============================================================================
* channel_loop.sp    Channel loop gain with the divider and ADC load
*==============================================================================
.param vdd=1.8 vin=0.425
.include spice/capnull_core.spice
.include benches/adc_load.spice

* Supply, bias and input
vsup vdd 0 {vdd}
vsrc src 0 dc {vin}
rsrc src inp 10k
vset set 0 {2*vin}                                             $ expected output, read by .control
xbias vdd 0 pb nb capnull_bias
xcore vdd 0 inp inn pb nb vout capnull_core
xdiv  vout fb 0 capnull_divider
xadc  vdd 0 vout adc_load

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
.endc
.end

* noise: input-referred noise of the channel, a .noise estimate
*==============================================================================
* noise.sp    Channel noise from 10 Hz to 1 MHz
*==============================================================================
.param vdd=1.8
.include spice/capnull_core.spice
.include spice/capnull.spice
.include benches/adc_load.spice

vsup vdd 0 {vdd}
vsrc src 0 dc 0.425 ac 1
rsrc src vin 10k noisy=0                                       $ the rail divider's noise is not the IP's
xdut vdd 0 vdd vin vout ready capnull
xadc vdd 0 vout adc_load

.control
set num_threads=1
op
let idd = -i(vsup)
if idd < 100e-6
  echo "noise: bias has not started"
  quit 1
end

* The interlock must be tripped at the operating point, or stage 1 is off
let vdd_op = v(vdd)
let rzok_op = v(xdut.rzok)
print vdd_op rzok_op
if rzok_op < 0.5*vdd_op
  echo "noise: the interlock is not tripped at the operating point"
  quit 1
end
noise v(vout) vsrc dec 20 10 1meg
setplot noise2
let vn_uvrms = inoise_total*1e6
print vn_uvrms
.endc
.end

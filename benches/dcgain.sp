* dcgain: open-loop gain of the core at a held output
*==============================================================================
* dcgain.sp    Core open-loop gain, output held by an RC servo
*==============================================================================
.param vdd=1.8 vout=0.85
.include spice/capnull_core.spice
.include benches/adc_load.spice

* Supply, bias and input
vsup vdd 0 {vdd}
vsrc src 0 dc {vout/2} ac 1
rsrc src inp 10k
vset set 0 {vout}                                              $ set point, read by .control
xbias vdd 0 vdd pb nb vok capnull_bias
xcore vdd 0 vdd inp inn pb nb vout rzok vdd capnull_core
xdiv  vout fb 0 capnull_divider
xadc  vdd 0 vout adc_load

* Wire load estimates, as in the channel
cw_pb  pb  0 20f
cw_nb  nb  0 15f
cw_fb  fb  0 10f
cw_vin inp 0 10f

* DC servo from the divider tap to inn; its corner is far below the sweep
rservo fb inn 1g
cservo inn 0 1

.control
set num_threads=1
save all
op
let idd = -i(vsup)
print idd v(vout) v(inn)

* The bias must have started, and the output must sit at its set point
if (idd < 100e-6) or (abs(v(vout) - v(set)) > 0.05)
  echo "dcgain: operating point not reached"
  quit 1
end

ac dec 10 0.1 100meg
meas ac a0 find vdb(vout) at=1
meas ac f3db when vdb(vout)={a0 - 3}
let a0_db = a0
print a0_db f3db
.endc
.end

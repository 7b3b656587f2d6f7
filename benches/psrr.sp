* psrr: input-referred rejection of the common supply at mid-scale
*==============================================================================
* psrr.sp    Channel supply rejection at 1 kHz and 1 MHz
*==============================================================================
.param vdd=1.8
.include spice/capnull_core.spice
.include spice/capnull.spice
.include benches/adc_load.spice

* Supply, input and load
vsup vdd 0 dc {vdd} ac 1
vsrc src 0 dc 0.425
rsrc src vin 10k                                               $ rail divider
xdut vdd 0 vdd vin vout ready capnull
xadc vdd 0 vout adc_load

.control
set num_threads=1
save v(vdd) v(vout) i(vsup) v(xdut.rzok)
op
let idd = -i(vsup)
print idd v(vout)

* The bias must have started, and the output must sit at twice the input
if (idd < 100e-6) or (abs(v(vout) - 0.85) > 0.05)
  echo "psrr: operating point not reached"
  quit 1
end

* The interlock must be tripped at the operating point, or stage 1 is off
let vdd_op = v(vdd)
let rzok_op = v(xdut.rzok)
print vdd_op rzok_op
if rzok_op < 0.5*vdd_op
  echo "psrr: the interlock is not tripped at the operating point"
  quit 1
end

* Gain of 2, so the output is halved to refer it to the input. The sweep
* starts and ends exactly on the two printed frequencies.
ac dec 10 1k 1meg
let rejection = db(2*v(vdd)/v(vout))
let last = length(rejection) - 1
let psrr_1khz_db = rejection[0]
let psrr_1mhz_db = rejection[last]
print psrr_1khz_db psrr_1mhz_db
.endc
.end

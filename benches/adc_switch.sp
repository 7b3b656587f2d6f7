* adc_switch: on-resistance of the ADC's track switch over the output range
*==============================================================================
* adc_switch.sp    Track switch resistance at 0.3, 0.85 and 1.4 V
*==============================================================================
.param vdd=1.8 vtest=1m
.include benches/adc_load.spice

vsup vdd 0 {vdd}

* One switch at each input, its far side held vtest lower
vin1  in1  0 0.3
vtop1 top1 0 {0.3 - vtest}
xsw1  vdd  0 in1 top1 adc_switch

vin2  in2  0 0.85
vtop2 top2 0 {0.85 - vtest}
xsw2  vdd  0 in2 top2 adc_switch

vin3  in3  0 1.4
vtop3 top3 0 {1.4 - vtest}
xsw3  vdd  0 in3 top3 adc_switch

vmark test 0 {vtest}                                           $ read by .control

.control
set num_threads=1
op
let ron_0v3_kohm  = v(test)/i(vtop1)/1000
let ron_0v85_kohm = v(test)/i(vtop2)/1000
let ron_1v4_kohm  = v(test)/i(vtop3)/1000
print ron_0v3_kohm ron_0v85_kohm ron_1v4_kohm
.endc
.end

* model linearity: the Verilog-A core in the channel, DC transfer
*==============================================================================
* linearity.sp    Model channel transfer over the input range
*==============================================================================
.include benches/adc_load.spice

* The driver of this deck supplies the model card and the input span vinlow
* to vinhigh.

vsup vdd 0 {vdd}
vsrc src 0 dc {vinlow}
rsrc src vin 10k                                               $ rail divider
ncore vdd 0 vin fb vout capnull_model
xdiv  vout fb 0 capnull_divider
xadc  vdd 0 vout adc_load

.dc vsrc {vinlow} {vinhigh} 0.0005

.control
pre_osdi capnull.osdi
set num_threads=1
set numdgt=15
run
wrdata linearity.dat v(vout)
.endc
.end

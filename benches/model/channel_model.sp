* model channel_model: the Verilog-A core in the channel, coherent sine record
*==============================================================================
* channel_model.sp    Model channel with divider and ADC load, full swing
*==============================================================================
.include benches/adc_load.spice

* The driver of this deck supplies the model card, the output span vlow to
* vhigh, fin, the number of whole periods in the record and its points.

.param vmid={(vlow + vhigh)/2} vamp={(vhigh - vlow)/2}
.param tstart={2/fin} tstop={tstart + cycles/fin} tstep={cycles/(fin*points)}

vsup vdd 0 {vdd}
vsrc src 0 dc {vmid/2} sin({vmid/2} {vamp/2} {fin} 0 0 0)
rsrc src vin 10k                                               $ rail divider
ncore vdd 0 vin fb vout capnull_model
xdiv  vout fb 0 capnull_divider
xadc  vdd 0 vout adc_load

* The record's timing is a .tran card, so its step keeps every digit
.tran {tstep} {tstop} {tstart} {tstep}

.options reltol=1e-6 abstol=1e-14 vntol=1e-9
.control
pre_osdi capnull.osdi
set num_threads=1
set numdgt=15
save v(vout) v(xadc.top)
run
linearize v(vout) v(xadc.top)
wrdata channel_vout.dat v(vout)
wrdata channel_cap.dat v(xadc.top)
.endc
.end

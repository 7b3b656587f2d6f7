*==============================================================================
* capnull.spice    Telemetry driver channel, gain of 2
*==============================================================================

.subckt capnull vdd vss vin vout

xbias vdd vss pb nb                   capnull_bias
xcore vdd vss vin fb pb nb vout       capnull_core
xdiv  vout fb vss                     capnull_divider

* Wire load estimates
* The core and the bias are drawn, but the wiring between the blocks is not.
cw_pb  pb  vss 20f                                             $ bias to every source
cw_nb  nb  vss 15f
cw_fb  fb  vss 10f                                             $ divider tap to inn
cw_vin vin vss 10f

.ends capnull

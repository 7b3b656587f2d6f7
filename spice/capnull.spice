*==============================================================================
* capnull.spice    Telemetry driver channel, gain of 2
*==============================================================================

.subckt capnull vdd vss en vin vout ready

xenable vdd vss en ien                      capnull_enable
xbias  vdd vss ien pb nb                     capnull_bias
xcore  vdd vss ien vin fb pb nb vout rzok    capnull_core
xready vdd vss en pb rzok ready              capnull_ready
xdiv   vout fb vss                           capnull_divider

* Wire load estimates
* The core and the bias are drawn, but the wiring between the blocks is not.
cw_pb   pb   vss 20f                                             $ bias to every source
cw_nb   nb   vss 15f
cw_fb   fb   vss 10f                                             $ divider tap to inn
cw_vin  vin  vss 10f
cw_en   en   vss 10f
cw_ien  ien  vss 5f
cw_rzok rzok vss 5f

.ends capnull

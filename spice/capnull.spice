*==============================================================================
* capnull.spice    Telemetry driver channel, gain of 2
*==============================================================================

.subckt capnull vdd vss en vin vout ready

xenable vdd vss en ien                      capnull_enable
xbias  vdd vss ien pb nb vok                 capnull_bias
xcore  vdd vss ien vin fb pb nb vout rzok vok capnull_core
xready vdd vss en vok pb rzok ready          capnull_ready
xdiv   vout fb vss                           capnull_divider

* Wire load estimates
* The blocks are extracted on their own, so the wiring between them is added
* here, each net's from the drawn macro (layout/wire_load.py on the extracted
* macro and blocks of 2026-12-26, with the supply monitor), rounded up to the
* whole fF. Coupling is counted as load to vss. make layout drops every cw_
* line from the macro's LVS netlist, whose drawn wiring replaces them.
cw_pb    pb    vss 16f
cw_nb    nb    vss 1f
cw_fb    fb    vss 2f
cw_vin   vin   vss 1f
cw_en    en    vss 11f
cw_ien   ien   vss 6f
cw_rzok  rzok  vss 12f
cw_vok   vok   vss 12f
cw_vout  vout  vss 4f
cw_ready ready vss 5f

.ends capnull

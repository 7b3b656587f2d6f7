*==============================================================================
* capnull_core.spice    Two-stage amplifier core
*==============================================================================

.subckt capnull_core vdd vss inp inn pb nb vout

x1 vdd vss inp inn pb nb out1 ready capnull_stage1
x2 vdd vss out1 pb vout       capnull_stage2
x3 vdd vss out1 vout pb ready capnull_comp

* Wire load estimates
cw_out1 out1 vss 10f                                           $ stage 1 to M6, Rz
cw_vout vout vss 20f                                           $ M6, Cc, divider tap

.ends capnull_core

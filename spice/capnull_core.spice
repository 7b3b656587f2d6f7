*==============================================================================
* capnull_core.spice    Two-stage amplifier core
*==============================================================================

.subckt capnull_core vdd vss en inp inn pb nb vout rzok vok

x1 vdd vss inp inn pb nb out1 rzok capnull_stage1
x2 vdd vss out1 pb vout            capnull_stage2
x3 vdd vss en vok out1 vout pb rzok capnull_comp

.ends capnull_core

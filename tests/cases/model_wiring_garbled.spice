* A capacitor line with no value
.subckt capnull_core vdd vss inp inn pb nb vout
Cw0 out1 vss 10f
Cw1 out1 vout
Cw2 vout vss 1e-13
.ends capnull_core

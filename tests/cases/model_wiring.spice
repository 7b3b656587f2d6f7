* Extracted-style netlist with known wiring, for the model's wiring reader
.subckt capnull_core vdd vss inp inn pb nb vout
X0 vout pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2
Cw0 out1 vss 10f
Cw1 out1 x1_folda 2e-15
Cw2 out1 vout 5e-15
Cw3 vout vss 1e-13
Cw4 pb vout 2e-14
Cw5 x3_plate vss 3e-15
Cw6 x3_plate vout 4e-15
Cw7 out1 x3_plate 9e-15
Cw8 inp inn 6e-15
.ends capnull_core
.subckt other vout out1
Cw0 out1 vout 1p
.ends other

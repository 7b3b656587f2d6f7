* capnull cut short
.subckt capnull vdd vss en vin vout ready
X0 xcore_x1_foldb fb xcore_x1_tail vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15

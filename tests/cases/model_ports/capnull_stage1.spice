* A block whose ports run over a continuation line
.subckt capnull_stage1 vdd vss inp inn pb nb
+ out1 ready mirror
x1 out1 inp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends capnull_stage1

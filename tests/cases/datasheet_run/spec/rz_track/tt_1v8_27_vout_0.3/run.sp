* run at tt, 1.8 V, 27 C
.include cells.spice
.subckt capnull_stage2 vdd vss out1 pb vout
xm6 vout out1 vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.3 ad=46 as=46 pd=330 ps=330
.ends capnull_stage2
xbias vdd 0 pb nb capnull_bias
x2 vdd 0 out1 pb vout capnull_stage2
.end

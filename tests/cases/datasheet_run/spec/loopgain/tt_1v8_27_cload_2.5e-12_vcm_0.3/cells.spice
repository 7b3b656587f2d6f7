* The cells of bench loopgain
* capnull_bias, extracted by Magic
.subckt capnull_bias vdd vss pb nb
X0 nb nb vss vss sky130_fd_pr__nfet_01v8 ad=1.44 pd=8.72 as=1.44 ps=8.72 w=4 l=2
.ends
* capnull_core, extracted by Magic
.subckt capnull_core vdd vss inp inn pb nb vout
X0 vout nb vss vss sky130_fd_pr__nfet_01v8 ad=1.44 pd=8.72 as=1.44 ps=8.72 w=4 l=2
.ends

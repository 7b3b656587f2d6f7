* capnull, extracted by Magic
.subckt capnull vdd vss en vin vout ready
X0 xcore_x1_foldb fb xcore_x1_tail vdd sky130_fd_pr__pfet_01v8 ad=2.88 pd=16.72 as=1.44 ps=8.36 w=8 l=0.15
X1 xcore_x1_folda vin xcore_x1_tail vdd sky130_fd_pr__pfet_01v8 ad=1.44 pd=8.36 as=1.44 ps=8.36 w=8 l=0.15
X2 xcore_x1_tail fb xcore_x1_foldb vdd sky130_fd_pr__pfet_01v8
+ ad=1.44 pd=8.36 as=1.44 ps=8.36 w=8 l=0.15
X3 vout fb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X4 fb xdiv_rg1 vss sky130_fd_pr__res_high_po w=0.69 l=25.5
X5 fb fb fb vss sky130_fd_pr__nfet_01v8 w=1 l=1
C0 fb vss 4.2f
.ends

.subckt capnull_other a fb
X0 a fb a a sky130_fd_pr__pfet_01v8 w=1 l=1
.ends

* capnull with nothing gated by fb
.subckt capnull vdd vss en vin vout ready
X0 vout fb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X1 fb xdiv_rg1 vss sky130_fd_pr__res_high_po w=0.69 l=25.5
.ends

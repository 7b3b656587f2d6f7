* two levels, a kit resistor and a wire load
.subckt top a b vss
x1  a b vss blk
xg1 vss a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.6 as=0.6 pd=2.6 ps=2.6
xr  b vss vss sky130_fd_pr__res_high_po w=0.69 l=10
cw_a a vss 5f
.ends top

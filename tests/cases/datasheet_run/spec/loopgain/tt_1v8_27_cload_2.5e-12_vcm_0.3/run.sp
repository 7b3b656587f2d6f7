* run at tt, 1.8 V, 27 C
.include cells.spice
xbias vdd 0 pb nb capnull_bias
xcore vdd 0 inp ld pb nb drv capnull_core
xload ld 0 sky130_fd_pr__cap_mim_m3_1 w=37.4 l=37.4
.end

* inverter leg with its source on the other pin
.subckt blk in out vss
xm  out in vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
+   ad=1.2 as=0.9 pd=4.6 ps=4.6
xp  vss in out vss sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.3 as=0.25 pd=2.6 ps=2.6
.ends blk

*==============================================================================
* en_drive.spice    CMOS gate that drives the channel's en pin
*==============================================================================
* The chip's logic drives en from the same supply as the channel. ctl is the
* bench's ideal control edge, so en itself has the edges of a real gate.

.subckt en_drive vdd vss ctl en
xp1 ctlb ctl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+   ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1 ctlb ctl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 en ctlb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1
+   ad=0.4872 as=0.4872 pd=3.94 ps=3.94           $ a standard cell's x2 output
xn2 en ctlb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+   ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends en_drive

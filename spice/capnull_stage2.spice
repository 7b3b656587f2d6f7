*==============================================================================
* capnull_stage2.spice    NMOS common-source output stage
*==============================================================================

.subckt capnull_stage2 vdd vss out1 pb vout

* driver
xm6 vout out1 vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.3 nf=10
+   ad=29 as=29 pd=205.8 ps=205.8                 $ gm/Id near 20 at 150 uA

* current-source load
xm7 vout pb vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=1 nf=30
+   ad=69.6 as=69.6 pd=497.4 ps=497.4             $ 30 bias units of 8/1, 150 uA

.ends capnull_stage2

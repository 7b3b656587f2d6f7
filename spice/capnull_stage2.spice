*==============================================================================
* capnull_stage2.spice    NMOS common-source output stage
*==============================================================================

.subckt capnull_stage2 vdd vss out1 pb vout

* driver
xm6 vout out1 vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.3 nf=10
+   ad=29 as=29 pd=205.8 ps=205.8                 $ gm/Id near 20 at 180 uA

* current-source load
xm7 vout pb vdd vdd sky130_fd_pr__pfet_01v8 w=576 l=2 nf=36
+   ad=167.04 as=167.04 pd=1172.88 ps=1172.88   $ 36 bias units of 16/2, 180 uA

.ends capnull_stage2

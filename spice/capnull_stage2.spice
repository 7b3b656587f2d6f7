*==============================================================================
* capnull_stage2.spice    NMOS common-source output stage
*==============================================================================

.subckt capnull_stage2 vdd vss out1 pb vout

* driver
xm6 vout out1 vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.3 nf=16
+   ad=46.4 as=46.4 pd=329.28 ps=329.28           $ gm/Id near 20 at 290 uA

* current-source load
xm7 vout pb vdd vdd sky130_fd_pr__pfet_01v8 w=928 l=2 nf=58
+   ad=269.12 as=269.12 pd=1889.64 ps=1889.64   $ 58 bias units of 16/2, 290 uA

.ends capnull_stage2

*==============================================================================
* capnull_ready.spice    Wake-up delay and ready output
*==============================================================================

.subckt capnull_ready vdd vss en pb rzok ready

*------------------------------------------------------------------------------
* Delay
*------------------------------------------------------------------------------
* A bias-unit fraction charges a MOS capacitor from the interlock's trip, so
* the delay follows the channel's own currents. It is sized to the slowest
* settling after the trip, with margin.
xrzp   rzokb rzok vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26              $ rzok inverter
xrzn   rzokb rzok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsrc   delay pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1
+      ad=0.29 as=0.29 pd=2.58 ps=2.58                  $ about 1/32 of the 16/2 unit
xclear delay rzokb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42              $ holds the delay at zero until the trip
xcap   vdd delay vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=8 nf=1
+      ad=1.74 as=1.74 pd=12.58 ps=12.58                $ 0.4 pF gate, inverted below the threshold

*------------------------------------------------------------------------------
* Output
*------------------------------------------------------------------------------
* The first inverter is long, since delay crosses its threshold slowly. en
* gates the output directly, so ready falls with en at once.
xd1p   early delay vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26              $ limits crossover current
xd1n   early delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2p   late  early vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd2n   late  early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnap   readyb late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26              $ nand of late and en
xnbp   readyb en   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnan   readyb late stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnbn   stack  en   vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xop    ready readyb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+      ad=0.58 as=0.58 pd=4.58 ps=4.58                  $ edges of about 1 ns into 50 fF
xon    ready readyb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+      ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends capnull_ready

*==============================================================================
* capnull_comp.spice    Miller compensation with replica-biased Rz
*==============================================================================

.subckt capnull_comp vdd vss out1 vout pb

* Miller capacitor
xcc vout plate sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3   $ 1.1 pF

* Rz
* Mz and Ma sit in an isolated p-well (deep n-well), so each body is tied to
* its own source here. With the bodies at vss the Rz gate needs 1.63 V at
* ss_1v7_m40 and the replica source drops out of saturation.
xmz plate rzgate out1 out1 sky130_fd_pr__nfet_01v8 w=43.2 l=0.3 nf=18
+   ad=12.528 as=12.528 pd=96.84 ps=96.84         $ 18 fingers of Ma, Rz = 1/gm6

* Rz gate replica
xmr rzgate pb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=3
+   ad=6.96 as=6.96 pd=49.74 ps=49.74             $ 3 bias units, 15 uA
xma rzgate rzgate foot foot sky130_fd_pr__nfet_01v8 w=2.4 l=0.3 nf=1
+   ad=0.696 as=0.696 pd=5.38 ps=5.38             $ one Mz finger, sets the Rz gate
xmb foot foot vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=1
+   ad=2.9 as=2.9 pd=20.58 ps=20.58               $ M6 / 10 at 1/10 current, Vgs = Vgs6

* wiring
cgate rzgate vss 10f                              $ estimate

.ends capnull_comp

*==============================================================================
* capnull_comp.spice    Miller compensation with replica-biased Rz
*==============================================================================

.subckt capnull_comp vdd vss en vok out1 vout pb rzok

* Miller capacitor
xcc vout plate sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1   $ 1.0 pF

* Rz
* Mz and Ma sit in an isolated p-well (deep n-well), so each body is tied to
* its own source here. With the bodies at vss the Rz gate needs 1.63 V at
* ss_1v7_m40 and the replica source drops out of saturation.
xmz plate rzgate out1 out1 sky130_fd_pr__nfet_01v8 w=74.4 l=0.3 nf=31
+   ad=21.576 as=21.576 pd=166.78 ps=166.78       $ 31 fingers of Ma, Rz = 1/gm6

* Rz gate replica
xmr rzgate pb vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 nf=3
+   ad=13.92 as=13.92 pd=97.74 ps=97.74           $ 3 bias units, 15 uA
xma rzgate rzgate foot foot sky130_fd_pr__nfet_01v8 w=2.4 l=0.3 nf=1
+   ad=0.696 as=0.696 pd=5.38 ps=5.38             $ one Mz finger, sets the Rz gate
xmb foot foot vss vss sky130_fd_pr__nfet_01v8 w=8.3 l=0.3 nf=1
+   ad=2.407 as=2.407 pd=17.18 ps=17.18           $ M6 / 19.3 at 1/19.3 current, Vgs = Vgs6

*------------------------------------------------------------------------------
* Rz-ready interlock
*------------------------------------------------------------------------------
* rzok rises once the replica carries half its current, so the Rz gate is
* read where it is made. It falls again only below a third of it. The sense
* copies Mb whole, since a half-size copy lost 31% of its current in one of
* 30 mismatch samples at ss_1v7_m40 and never tripped.
*
* When stage 1 turns on, vout slews and kicks pb through Cgd of M7, which
* made rzok chatter for up to 3 us at its trip. The gate capacitor on rdyb
* holds it through the kick. It returns to vdd, so rdyb starts high and
* rzok low on a supply ramp.
xsense rdyb foot vss vss sky130_fd_pr__nfet_01v8 w=8.3 l=0.3 nf=1
+   ad=2.407 as=2.407 pd=17.18 ps=17.18           $ copy of Mb, the replica current
xpull  rdyb pb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=1
+   ad=6.96 as=6.96 pd=48.58 ps=48.58             $ 1.5 bias units, trips at half
xhyst  hyst foot vss vss sky130_fd_pr__nfet_01v8 w=4.15 l=0.3 nf=1
+   ad=1.2035 as=1.2035 pd=8.88 ps=8.88             $ Mb / 2 more once rzok
xhsw   rdyb rzok  hyst vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1
+   ad=0.58 as=0.58 pd=4.58 ps=4.58               $ a switch, carries the hysteresis leg alone
xcrdy  vdd rdyb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=10 nf=1
+   ad=0.87 as=0.87 pd=6.58 ps=6.58               $ 0.25 pF gate to vdd, rides out pb kicks
xinvp  rzok  rdyb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
+   ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ long, to limit crossover current
xinvn  rzok  rdyb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=1 nf=1
+   ad=0.3654 as=0.3654 pd=3.1 ps=3.1             $ three times the pfet, so rzok falls within the hold's window

* Without the reset, rdyb floats on its gate capacitor while disabled and
* rzok stays latched, so the next wake runs stage 1 before the Rz gate is up.
xrst   rdyb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+   ad=0.29 as=0.29 pd=2.58 ps=2.58               $ en low resets the interlock

* A supply below the monitor's threshold releases it as well, so a dip is a
* brown-out: the hold takes vout and the ready delay is cleared. ready itself
* falls with vok a few ns before the hold moves vout. At 0.42/0.5 this pfet
* lost to the sense at ff_1v9_105, and ready came back with vok, undelayed.
xdip   rdyb vok vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+   ad=0.29 as=0.29 pd=2.58 ps=2.58               $ as the reset, overrides the sense at every corner

.ends capnull_comp

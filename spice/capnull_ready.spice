*==============================================================================
* capnull_ready.spice    Wake-up delay and ready output
*==============================================================================

.subckt capnull_ready vdd vss en vok pb rzok ready

*------------------------------------------------------------------------------
* Delay
*------------------------------------------------------------------------------
* A bias-unit fraction charges a MIM capacitor from the interlock's trip,
* which is also the output hold's release, so the delay follows the channel's
* own currents as its settling does. It is sized so that 30 mismatch samples
* at ss_1v7_m40 are within 0.5 mV of final when ready rises, and ready still
* comes within 0.9 us of en at ss_1v7_105.
xrzp   rzokb rzok vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26              $ rzok inverter
xrzn   rzokb rzok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42              $ least size
xsrc   delay pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1
+      ad=1.16 as=1.16 pd=8.58 ps=8.58                  $ 1/16 of the 16/2 unit, wide enough to track it
xclear delay rzokb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42              $ holds the delay at zero until the trip
xcap   delay vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10          $ 0.21 pF, with the drawn wiring's 23 fF as before

* ready falls with the pin's en at once, and the delay is cleared with it.
xenp   enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26              $ en inverter
xenn   enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42              $ least size
xenclr delay enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+      ad=0.58 as=0.58 pd=4.58 ps=4.58                  $ empties 0.25 pF in about 1 ns

*------------------------------------------------------------------------------
* Output
*------------------------------------------------------------------------------
* The first inverter is long, since delay crosses its threshold slowly. en,
* rzok and the supply monitor's vok gate the output directly, so ready falls
* with any of them at once, and the delay node that rides up with a fast
* supply ramp cannot raise it. vok reaches the gate a few ns before the
* interlock, which it releases, so ready is low before the hold moves vout.
*
* xd2p and xop are off with the full supply across them while disabled. At
* 0.15 um the pfet leaks about 90 nA per um at ff_1v9_105, and at 0.25 um
* under 0.02 nA per um for 60% of the drive, so both are 0.25 um long. xop is
* widened to keep its drive. xd2p keeps its width, because early falls slowly
* through xd1n and more gate load on it delays ready.
xd1p   early delay vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26              $ limits crossover current
xd1n   early delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42              $ long as its pfet
xd2p   late  early vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26              $ long for leakage, width kept
xd2n   late  early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42              $ least size
xnap   readyb late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26              $ nand of late, en, rzok and vok
xnbp   readyb en   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26              $ as xnap
xncp   readyb rzok vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26              $ as xnap
xndp   readyb vok  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26              $ as xnap
xnan   readyb late stack1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1
+      ad=0.4872 as=0.4872 pd=3.94 ps=3.94              $ four in series
xnbn   stack1 en   stack2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1
+      ad=0.4872 as=0.4872 pd=3.94 ps=3.94              $ as xnan
xncn   stack2 rzok stack3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1
+      ad=0.4872 as=0.4872 pd=3.94 ps=3.94              $ as xnan
xndn   stack3 vok  vss    vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1
+      ad=0.4872 as=0.4872 pd=3.94 ps=3.94              $ as xnan
xop    ready readyb vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.25 nf=1
+      ad=0.986 as=0.986 pd=7.38 ps=7.38                $ 1 ns edges into 50 fF, long for leakage
xon    ready readyb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+      ad=0.29 as=0.29 pd=2.58 ps=2.58                  $ matches the drive of xop

.ends capnull_ready

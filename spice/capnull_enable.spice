*==============================================================================
* capnull_enable.spice    Enable with a minimum disable time
*==============================================================================

.subckt capnull_enable vdd vss en ien

* An en pulse of a nanosecond or two knocks nb down but leaves pb and the
* interlock nearly where they were, and the bias then takes about 1 us to
* recover while stage 1 runs. Every disable is therefore stretched, so the
* bias and the interlock always reset completely and the wake that follows
* is an ordinary one.

* en inverter
xinp  enb  en   vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+     ad=0.4872 as=0.4872 pd=3.94 ps=3.94                  $ fast, drives the timing switch
xinn  enb  en   vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5
+     ad=0.2436 as=0.2436 pd=2.26 ps=2.26                  $ long, off and leaking while disabled

*------------------------------------------------------------------------------
* Timing node
*------------------------------------------------------------------------------
* Emptied within a nanosecond of en falling, and refilled slowly once en is
* high again, so ien follows the fall at once and the rise only after the
* stretch.
xdump stretch enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+     ad=0.58 as=0.58 pd=4.58 ps=4.58                      $ empties 30 fF in well under 1 ns
xfill stretch enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8
+     ad=0.1218 as=0.1218 pd=1.42 ps=1.42                  $ under 1 uA, sets the stretch
xcap  vss stretch vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.5
+     ad=0.58 as=0.58 pd=4.58 ps=4.58                      $ 25 fF gate

*------------------------------------------------------------------------------
* Output
*------------------------------------------------------------------------------
xb1p  ienb stretch vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
+     ad=0.2436 as=0.2436 pd=2.26 ps=2.26                  $ long, stretch crosses slowly
xb1n  ienb stretch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+     ad=0.1218 as=0.1218 pd=1.42 ps=1.42                  $ long, leaks little while disabled
xb2p  ien  ienb    vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5
+     ad=0.4872 as=0.4872 pd=3.94 ps=3.94                  $ drives about 20 fF of enable gates
xb2n  ien  ienb    vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5
+     ad=0.2436 as=0.2436 pd=2.26 ps=2.26                  $ as its pfet

.ends capnull_enable

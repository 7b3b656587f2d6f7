*==============================================================================
* capnull_stage1.spice    Folded-cascode PMOS input stage
*==============================================================================

.subckt capnull_stage1 vdd vss inp inn pb nb out1 rzok

*------------------------------------------------------------------------------
* Input pair
*------------------------------------------------------------------------------
* Pair at L = 0.15 for headroom at 0.70 V in, 160 um a side for offset
xm1a1 folda inp tail vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=5
+     ad=11.6  as=11.6  pd=82.9  ps=82.9           $ 4 x 40 um, 15 uA a side
xm1a2 folda inp tail vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=5
+     ad=11.6  as=11.6  pd=82.9  ps=82.9
xm1a3 folda inp tail vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=5
+     ad=11.6  as=11.6  pd=82.9  ps=82.9
xm1a4 folda inp tail vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=5
+     ad=11.6  as=11.6  pd=82.9  ps=82.9
xm1b1 foldb inn tail vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=5
+     ad=11.6  as=11.6  pd=82.9  ps=82.9
xm1b2 foldb inn tail vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=5
+     ad=11.6  as=11.6  pd=82.9  ps=82.9
xm1b3 foldb inn tail vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=5
+     ad=11.6  as=11.6  pd=82.9  ps=82.9
xm1b4 foldb inn tail vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=5
+     ad=11.6  as=11.6  pd=82.9  ps=82.9

*------------------------------------------------------------------------------
* Tail and its reference
*------------------------------------------------------------------------------
xtail tail tailgate vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=1 nf=12
+     ad=27.84 as=27.84 pd=198.96 ps=198.96        $ 6 x Mref, 30 uA
xref  refdrain tailgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2
+     ad=4.64  as=4.64  pd=33.16 ps=33.16          $ 5 uA, tail density

* The reference drain is held at the tail's own Vsd by a pair replica in the
* loop. At low input the replica drops into triode and the reference becomes a
* plain diode, where the tail has room to spare.
xm1r  tailgate inp refdrain vdd sky130_fd_pr__pfet_01v8 w=56 l=0.15 nf=7
+     ad=16.24 as=16.24 pd=116.06 ps=116.06        $ pair density at 5 uA
xrefsink refswitch nb vss vss sky130_fd_pr__nfet_01v8 w=5 l=2.5
+     ad=1.45  as=1.45  pd=10.58 ps=10.58          $ one nb unit

*------------------------------------------------------------------------------
* Fold sinks and NMOS cascodes
*------------------------------------------------------------------------------
* Each sink carries more than the whole tail, so neither cascode cuts off in
* a full step. Seven 5/2.5 units give each 88 um2 of gate, which keeps their
* flicker noise, the largest in the channel, low at the unit's own Vdsat.
xsinka folda nb vss vss sky130_fd_pr__nfet_01v8 w=35 l=2.5 nf=7
+     ad=10.15 as=10.15 pd=74.06 ps=74.06          $ 7 nb units, 35 uA
xsinkb foldb nb vss vss sky130_fd_pr__nfet_01v8 w=35 l=2.5 nf=7
+     ad=10.15 as=10.15 pd=74.06 ps=74.06          $ 7 nb units, 35 uA
xcasna out1 biasn folda vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2
+     ad=4.64  as=4.64  pd=33.16 ps=33.16          $ low Vdsat for out1 down to 0.5 V
xcasnb mirror biasn foldb vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2
+     ad=4.64  as=4.64  pd=33.16 ps=33.16          $ low Vdsat for out1 down to 0.5 V

*------------------------------------------------------------------------------
* PMOS cascode mirror load
*------------------------------------------------------------------------------
xloada loada mirror vdd vdd sky130_fd_pr__pfet_01v8 w=18.2 l=1 nf=4
+     ad=5.278 as=5.278 pd=38.72 ps=38.72        $ 18 um2, 50 mV of margin at ss cold, ABBA fingers
xloadb loadb mirror vdd vdd sky130_fd_pr__pfet_01v8 w=18.2 l=1 nf=4
+     ad=5.278 as=5.278 pd=38.72 ps=38.72        $ 18 um2, 50 mV of margin at ss cold, ABBA fingers
xcaspa out1 biasp loada vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4
+     ad=9.28  as=9.28  pd=66.32 ps=66.32          $ out1 up to 0.85 V saturated
xcaspb mirror biasp loadb vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4
+     ad=9.28  as=9.28  pd=66.32 ps=66.32          $ out1 up to 0.85 V saturated

*------------------------------------------------------------------------------
* Cascode biases
*------------------------------------------------------------------------------
xbiasnsrc biasn pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
+     ad=2.32  as=2.32  pd=16.58 ps=16.58          $ half a pb unit
xbiasndio biasn biasn biasnfoot vss sky130_fd_pr__nfet_01v8 w=0.5 l=2.75
+     ad=0.145 as=0.145 pd=1.58  ps=1.58           $ moderate inversion tracks the cascode
xbiaspsnk biasp nb vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=2.5
+     ad=0.3625 as=0.3625 pd=3.08 ps=3.08          $ quarter nb unit
xbiaspdio biasp biasp biasphead vdd sky130_fd_pr__pfet_01v8 w=1 l=5.5
+     ad=0.29  as=0.29  pd=2.58  ps=2.58           $ loads saturated cold, sink saturated hot

* Cascode bias park
* While rzok is low, biasp sits at vss and biasn at vdd, where every cascode
* conducts, and their diodes are switched out, so the park draws no current.
* Left to their diodes, both lines would start the next wake from the side
* where the cascodes are off, and the released loop would slew into the rail.
xrzokp    rzokb rzok vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
+     ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ rzok inverter, long to leak little
xrzokn    rzokb rzok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+     ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ as its pfet
xbiasppark biasp rzokb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
+     ad=0.29  as=0.29  pd=2.58  ps=2.58           $ empties 0.3 pF of biasp in about 10 ns
xbiasnpark biasn rzok vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5
+     ad=0.29  as=0.29  pd=2.58  ps=2.58           $ lifts biasn in about 10 ns
xbiaspsw  biasphead rzokb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
+     ad=0.58  as=0.58  pd=4.58  ps=4.58           $ under 5 mV at 1.25 uA, long to leak little hot
xbiasnsw  biasnfoot rzok vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
+     ad=0.29  as=0.29  pd=2.58  ps=2.58           $ under 10 mV at 2.5 uA, as its pfet

*------------------------------------------------------------------------------
* Start-up interlock
*------------------------------------------------------------------------------
* Tail held off until the compensation reports the Rz gate up (rzok). The series
* switch opens the reference sink even below a pfet threshold of supply, where
* the clamp alone cannot conduct.
xclamp tailgate rzok vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
+     ad=0.58  as=0.58  pd=4.58  ps=4.58           $ pulls the tail gate to vdd
xrefswitch tailgate rzok refswitch vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
+     ad=1.16  as=1.16  pd=8.58  ps=8.58           $ under 50 mV when on

* Output hold
* While the tail is held off, out1 would fall and M7 would pull vout to the
* supply. out1 is pulled up instead, so M6 holds vout low until the trip.
xhold out1 rzok vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5
+     ad=3.48  as=3.48  pd=24.58 ps=24.58          $ vout under 0.1 V 50 ns after a release at 1.3 V, every sample

.ends capnull_stage1

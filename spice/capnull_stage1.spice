*==============================================================================
* capnull_stage1.spice    Folded-cascode PMOS input stage
*==============================================================================

.subckt capnull_stage1 vdd vss inp inn pb nb out1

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
xrefsink refswitch nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
+     ad=0.58  as=0.58  pd=4.58  ps=4.58           $ one nb unit
ctailgate tailgate vss 5f

*------------------------------------------------------------------------------
* Fold sinks and NMOS cascodes
*------------------------------------------------------------------------------
xsinka folda nb vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=6
+     ad=3.48  as=3.48  pd=27.48 ps=27.48          $ 6 nb units, pair plus 12 uA
xsinkb foldb nb vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=6
+     ad=3.48  as=3.48  pd=27.48 ps=27.48          $ 6 nb units, pair plus 12 uA
xcasna out1 biasn folda vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2
+     ad=4.64  as=4.64  pd=33.16 ps=33.16          $ low Vdsat for out1 down to 0.5 V
xcasnb mirror biasn foldb vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2
+     ad=4.64  as=4.64  pd=33.16 ps=33.16          $ low Vdsat for out1 down to 0.5 V
cfolda folda vss 10f
cfoldb foldb vss 10f

*------------------------------------------------------------------------------
* PMOS cascode mirror load
*------------------------------------------------------------------------------
xloada loada mirror vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.6 nf=2
+     ad=5.8   as=5.8   pd=41.16 ps=41.16          $ 12 um2 keeps the doublet high
xloadb loadb mirror vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.6 nf=2
+     ad=5.8   as=5.8   pd=41.16 ps=41.16          $ 12 um2 keeps the doublet high
xcaspa out1 biasp loada vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2
+     ad=4.64  as=4.64  pd=33.16 ps=33.16          $ out1 up to 0.85 V saturated
xcaspb mirror biasp loadb vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2
+     ad=4.64  as=4.64  pd=33.16 ps=33.16          $ out1 up to 0.85 V saturated
cmirror mirror vss 10f
cout1 out1 vss 10f

*------------------------------------------------------------------------------
* Cascode biases
*------------------------------------------------------------------------------
xbiasnsrc biasn pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
+     ad=1.16  as=1.16  pd=8.58  ps=8.58           $ half a pb unit
xbiasndio biasn biasn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2.75
+     ad=0.145 as=0.145 pd=1.58  ps=1.58           $ moderate inversion tracks the cascode
xbiaspsnk biasp nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
+     ad=0.58  as=0.58  pd=4.58  ps=4.58           $ quarter nb unit
xbiaspdio biasp biasp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=6
+     ad=0.29  as=0.29  pd=2.58  ps=2.58           $ load Vsd 0.3 to 0.45 V

*------------------------------------------------------------------------------
* Bias-good detector
*------------------------------------------------------------------------------
* A small copy of the Rz gate stack. Its top device keeps its body at vss and a
* longer channel than Ma, so it needs more supply than the real Rz gate, and
* the tail comes on only once Rz conducts.
xdetsrc detect pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1
+     ad=2.32  as=2.32  pd=16.58 ps=16.58          $ one pb unit
xdeta detect detect detmid vss sky130_fd_pr__nfet_01v8 w=2 l=1
+     ad=0.58  as=0.58  pd=4.58  ps=4.58           $ stands in for Ma, body at vss
xdetb detmid detmid vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.3
+     ad=0.957 as=0.957 pd=7.18  ps=7.18           $ M6 density, 1.5 uA/um

* Detector current against a weaker nb sink
xcmpn cmpgate detmid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3
+     ad=0.29  as=0.29  pd=2.58  ps=2.58           $ 0.3 copy, same L as xdetb
xcmpd cmpgate cmpgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
+     ad=0.58  as=0.58  pd=4.58  ps=4.58           $ 1:1 mirror of the copy
xcmpp enable cmpgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
+     ad=0.58  as=0.58  pd=4.58  ps=4.58           $ 1:1 mirror of the copy
xcmpk enable nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=6
+     ad=0.29  as=0.29  pd=2.58  ps=2.58           $ trips near 0.45 of the copy

* Tail held off until the detector conducts. The series switch opens the
* reference sink even below a pfet threshold of supply, where the clamp alone
* cannot conduct.
xclamp tailgate enable vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
+     ad=0.58  as=0.58  pd=4.58  ps=4.58           $ pulls the tail gate to vdd
xrefswitch tailgate enable refswitch vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
+     ad=1.16  as=1.16  pd=8.58  ps=8.58           $ under 50 mV when on

.ends capnull_stage1

*==============================================================================
* capnull_bias.spice    Constant-gm bias with start-up
*==============================================================================
.subckt capnull_bias vdd vss en pb nb vok

*------------------------------------------------------------------------------
* Beta multiplier
*------------------------------------------------------------------------------
* The unit current sets every bias in the channel, so its devices are large
* (12.5 um2 nfets, 32 um2 pfets) and K = 8 puts about 0.1 V across Rs. With
* 2 um2 devices and K = 4 the unit spread by 9% over mismatch.
*
* The loop itself runs at two units, each device two fingers of the unit.
* pb carries 16 pF of gates, and the start-up kick leaves it about 0.1 V
* low. At one unit it recovered with a time constant near 0.3 us, and the
* output followed it by 1 to 2 mV in mismatch samples long after the wake.

* nb diode
xm1   nb   nb   vss  vss  sky130_fd_pr__nfet_01v8 w=10   l=2.5 nf=2 ad=2.9    as=2.9    pd=21.16  ps=21.16  $ two fingers of the W=5 L=2.5 unit

* K = 8 side
xm2a  m2d  nb   src  vss  sky130_fd_pr__nfet_01v8 w=10   l=2.5 nf=2 ad=2.9    as=2.9    pd=21.16  ps=21.16  $ as M1, K = 8
xm2b  m2d  nb   src  vss  sky130_fd_pr__nfet_01v8 w=10   l=2.5 nf=2 ad=2.9    as=2.9    pd=21.16  ps=21.16  $ as M1, K = 8
xm2c  m2d  nb   src  vss  sky130_fd_pr__nfet_01v8 w=10   l=2.5 nf=2 ad=2.9    as=2.9    pd=21.16  ps=21.16  $ as M1, K = 8
xm2d  m2d  nb   src  vss  sky130_fd_pr__nfet_01v8 w=10   l=2.5 nf=2 ad=2.9    as=2.9    pd=21.16  ps=21.16  $ as M1, K = 8
xm2e  m2d  nb   src  vss  sky130_fd_pr__nfet_01v8 w=10   l=2.5 nf=2 ad=2.9    as=2.9    pd=21.16  ps=21.16  $ as M1, K = 8
xm2f  m2d  nb   src  vss  sky130_fd_pr__nfet_01v8 w=10   l=2.5 nf=2 ad=2.9    as=2.9    pd=21.16  ps=21.16  $ as M1, K = 8
xm2g  m2d  nb   src  vss  sky130_fd_pr__nfet_01v8 w=10   l=2.5 nf=2 ad=2.9    as=2.9    pd=21.16  ps=21.16  $ as M1, K = 8
xm2h  m2d  nb   src  vss  sky130_fd_pr__nfet_01v8 w=10   l=2.5 nf=2 ad=2.9    as=2.9    pd=21.16  ps=21.16  $ as M1, K = 8
xrs   src  vss  vss       sky130_fd_pr__res_high_po w=0.69 l=18.17                                          $ two units of 5 uA at tt, the heads counted

* cascodes on the K side
xm2ca pb   ncas m2d  vss  sky130_fd_pr__nfet_01v8 w=8    l=0.5 nf=2 ad=2.32   as=2.32   pd=17.16  ps=17.16  $ two fingers of M2 each
xm2cb pb   ncas m2d  vss  sky130_fd_pr__nfet_01v8 w=8    l=0.5 nf=2 ad=2.32   as=2.32   pd=17.16  ps=17.16  $ two fingers of M2 each
xm2cc pb   ncas m2d  vss  sky130_fd_pr__nfet_01v8 w=8    l=0.5 nf=2 ad=2.32   as=2.32   pd=17.16  ps=17.16  $ two fingers of M2 each
xm2cd pb   ncas m2d  vss  sky130_fd_pr__nfet_01v8 w=8    l=0.5 nf=2 ad=2.32   as=2.32   pd=17.16  ps=17.16  $ two fingers of M2 each

* PMOS mirror
xm4   pb   pb   vdd  vdd  sky130_fd_pr__pfet_01v8 w=32   l=2   nf=2 ad=9.28   as=9.28   pd=65.16  ps=65.16  $ two fingers of the W=16 L=2 unit
xm3   m3d  pb   vdd  vdd  sky130_fd_pr__pfet_01v8 w=32   l=2   nf=2 ad=9.28   as=9.28   pd=65.16  ps=65.16  $ matches M4
xm3c  nb   pcas m3d  vdd  sky130_fd_pr__pfet_01v8 w=32   l=0.5 nf=2 ad=9.28   as=9.28   pd=65.16  ps=65.16   $ holds M3 near 0.35 V of Vsd

*------------------------------------------------------------------------------
* Cascode bias
*------------------------------------------------------------------------------
xm8   ncas pb   vdd  vdd  sky130_fd_pr__pfet_01v8 w=16   l=2   nf=1 ad=4.64   as=4.64   pd=32.58  ps=32.58  $ unit copy, 5 uA
xm9   ncas ncas vss  vss  sky130_fd_pr__nfet_01v8 w=0.6  l=2   nf=1 ad=0.174  as=0.174  pd=1.78   ps=1.78   $ ncas near 0.96 V, keeps M2c out of triode at 8 uA
* pcas is sunk by an nb unit, since a copy of M9 needs 0.4 V and pcas sits only
* 0.3 V above vss at 1.7 V. While nb is low, M12 pulls pcas down from the kick
* so that M3c conducts and the kick can reach nb.
xm10  pcas nb   vss  vss  sky130_fd_pr__nfet_01v8 w=5    l=2.5 nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58  $ nb unit, 5 uA
xm11  pcas pcas vdd  vdd  sky130_fd_pr__pfet_01v8 w=2    l=2   nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 1/8 of the unit, pcas about 1.37 V below vdd

*------------------------------------------------------------------------------
* Start-up
*------------------------------------------------------------------------------
xm5   kick nb   vss  vss  sky130_fd_pr__nfet_01v8 w=4    l=2   nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 4/2, overrides M6 once nb is up
xm6   kick nb   m6s  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=10  nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ weak, under 0.25 uA once running
xm7   pb   kick vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ pulls pb down with 15 to 35 uA
xm12  pcas kick vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ turns M3c on with the kick


*------------------------------------------------------------------------------
* Enable
*------------------------------------------------------------------------------
* en low holds pb at vdd and nb at vss. The start-up branch would then pull
* pb down against the hold with 65 to 76 uA, so its pull-up is switched off
* and kick is held low as well.
xenp  enb  en   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ en inverter
xenn  enb  en   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ least size, drives three gates
xpboff pb  en   vdd  vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ lifts 16 pF of pb in 20 ns
xnboff nb  enb  vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ empties 1.3 pF of nb in a few ns
xm6en m6s  enb  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ start-up pull-up off while disabled
xkickoff kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ start-up pull-downs off while disabled

*------------------------------------------------------------------------------
* Supply monitor
*------------------------------------------------------------------------------
xmon  vdd  vss  nb   vok  capnull_monitor

.ends capnull_bias

*==============================================================================
* capnull_monitor.spice    Supply monitor
*==============================================================================
* vok falls while the supply is below about 1.51 to 1.53 V and rises again
* about 35 mV higher. The reference is the Vgs of an nfet at twice the
* density of the bias unit, at the unit's constant-gm current, where the rise
* of its overdrive with temperature cancels the fall of its threshold: it
* holds within 0.760 to 0.773 V over the sign-off corners, where the nb unit
* itself spreads from 0.672 to 0.715 V. Just under half the supply is read
* against it. The core takes vok low as a brown-out (the interlock releases,
* the hold takes vout and the ready delay is cleared), and ready falls with
* vok directly.

.subckt capnull_monitor vdd vss nb vok

*------------------------------------------------------------------------------
* Supply divider
*------------------------------------------------------------------------------
* Eight units of one width, the upper four 4% longer, so the fraction 0.49
* holds over process and temperature. The speed-up capacitor lets the tap follow
* a fast fall of the supply more closely than 0.49, which makes up much of
* the comparator's delay in a dip, while a 50 mV droop moves it little. At
* 1.0 pF ready fell with vout 10.4 mV off in a dip at 5 V/us (tt_1v8_27).
* The foot switch opens the divider while the bias is off.
xr1 vdd r1  vss sky130_fd_pr__res_high_po w=0.69 l=53   $ 26 kOhm units, 9 uA at 1.8 V
xr2 r1  r2  vss sky130_fd_pr__res_high_po w=0.69 l=53
xr3 r2  r3  vss sky130_fd_pr__res_high_po w=0.69 l=53
xr4 r3  tap vss sky130_fd_pr__res_high_po w=0.69 l=53
xr5 tap r5  vss sky130_fd_pr__res_high_po w=0.69 l=51
xr6 r5  r6  vss sky130_fd_pr__res_high_po w=0.69 l=51
xr7 r6  r7  vss sky130_fd_pr__res_high_po w=0.69 l=51
xr8 r7  foot vss sky130_fd_pr__res_high_po w=0.69 l=51
xfoot foot nb vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4
+     ad=5.8 as=5.8 pd=45.8 ps=45.8                   $ about 0.5 kOhm at nb, long to leak little
xspeed vdd tap sky130_fd_pr__cap_mim_m3_1 w=22.4 l=30   $ 1.34 pF, 70 ns with the divider

*------------------------------------------------------------------------------
* Comparator
*------------------------------------------------------------------------------
* The reference nfet against one unit from a local pfet diode: o rises once
* the tap is below its Vgs. pb itself lags a fast dip, since its 16 pF of
* gates slew at about 0.6 V/us, so a pfet on pb would lose its current just
* when the dip needs it; the local diode carries only its own gates.
xpd pl  pl  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
+   ad=2.32 as=2.32 pd=16.58 ps=16.58                $ local diode, follows vdd within ns
xpn pl  nb  vss vss sky130_fd_pr__nfet_01v8 w=10 l=2.5 nf=2
+   ad=1.45 as=2.9 pd=10.58 ps=21.16                 $ two nb units, 10 uA
xnt o   tap vss vss sky130_fd_pr__nfet_01v8 w=5 l=2.5
+   ad=1.45 as=1.45 pd=10.58 ps=10.58                $ twice the unit's density, flat over temperature
xpt o   pl  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
+   ad=2.32 as=2.32 pd=16.58 ps=16.58                $ copy of the diode, 10 uA, o moves in a few ns
* Hysteresis: a sixteenth more current while vok is low, 27 to 44 mV of
* supply. Half held vok low at 1.7 V after a dip at ss_1v7_105.
xph hys pl  vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5
+   ad=0.145 as=0.145 pd=1.58 ps=1.58                $ a sixteenth of the diode
xhs o   vok hys vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5
+   ad=0.29 as=0.29 pd=2.58 ps=2.58                  $ switch

*------------------------------------------------------------------------------
* Output
*------------------------------------------------------------------------------
xop vok o vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+   ad=0.1218 as=0.1218 pd=1.42 ps=1.42              $ weak, so o trips the output near 0.5 V
xon vok o vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5
+   ad=0.4872 as=0.4872 pd=3.94 ps=3.94              $ strong, long to leak little

.ends capnull_monitor

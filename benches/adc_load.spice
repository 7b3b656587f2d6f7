*==============================================================================
* adc_load.spice    Housekeeping ADC track switch and sampling capacitor
*==============================================================================
* The switch is held in track, the state that the driver sees while it settles.

*------------------------------------------------------------------------------
* Bootstrapped track switch
*------------------------------------------------------------------------------
* The ADC's bootstrap holds the gate one supply above the input while it
* tracks. Its capacitor stands here as an ideal source, since it belongs to the
* ADC, and the body stays at vss as in the ADC.

.subckt adc_switch vdd vss in top
ebootstrap gate in vdd vss 1
xsw in gate top vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
+   ad=2.32 as=2.32 pd=17.16 ps=17.16             $ 0.16 kOhm worst, 0.1% on 2.25 pF in 2.5 ns
.ends adc_switch

*------------------------------------------------------------------------------
* Sampling load
*------------------------------------------------------------------------------

.subckt adc_load vdd vss in
xswitch vdd vss in top adc_switch
xc top vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5            $ 2.0 pF
.ends adc_load

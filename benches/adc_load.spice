*==============================================================================
* adc_load.spice    Housekeeping ADC track switch and sampling capacitor
*==============================================================================
* The switch is held in track, which is the state the driver sees while it settles.

.subckt adc_load vdd vss in
xn in  vdd top vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp in  vss top vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc top vss     sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5       $ 2.0 pF
.ends adc_load

* run at tt, 1.8 V, 27 C
.include cells.spice
.subckt adc_switch vdd vss in top
xsw in gate top vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
.ends adc_switch
.end

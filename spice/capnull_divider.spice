*==============================================================================
* capnull_divider.spice    Gain-of-2 feedback divider
*==============================================================================
* Rf and Rg are four equal res_high_po units each, so their ratio holds over
* process and temperature; the units are interleaved in layout.

.subckt capnull_divider vout fb vss

* Rf, vout to fb                                              $ 4 x 12.5 kOhm
xrf1 vout rf1  vss sky130_fd_pr__res_high_po w=0.69 l=25.5   $ 0.69 um for matching
xrf2 rf1  rf2  vss sky130_fd_pr__res_high_po w=0.69 l=25.5
xrf3 rf2  rf3  vss sky130_fd_pr__res_high_po w=0.69 l=25.5
xrf4 rf3  fb   vss sky130_fd_pr__res_high_po w=0.69 l=25.5

* Rg, fb to vss
xrg1 fb   rg1  vss sky130_fd_pr__res_high_po w=0.69 l=25.5
xrg2 rg1  rg2  vss sky130_fd_pr__res_high_po w=0.69 l=25.5
xrg3 rg2  rg3  vss sky130_fd_pr__res_high_po w=0.69 l=25.5
xrg4 rg3  vss  vss sky130_fd_pr__res_high_po w=0.69 l=25.5

* Lead capacitor across Rf                                    $ cancels Cin at inn
xcf  vout fb   sky130_fd_pr__cap_mim_m3_1 w=10 l=10          $ 0.2 pF, about Cin(inn)

.ends capnull_divider

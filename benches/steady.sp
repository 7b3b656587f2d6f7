* steady: ready through the ADC kick, a full-scale step and a droop
*==============================================================================
* steady.sp    Lowest ready level while the supply stays in its range
*==============================================================================
.param vdd=1.8 vin=0.15
.param vother={vin < 0.4 ? 0.7 : 0.15}                        $ the other end of the input range
.param vprev={vin < 0.4 ? 1.4 : 0}                            $ and of the output range
.param tclose=6u tstep=7.5u tdroop=9u tend=11u
.include spice/capnull_core.spice
.include spice/capnull.spice

* Supply: up in 1 us with en tied to it, then a 50 mV droop with 100 ns edges
vsup vdd 0 pwl(0 0 1u {vdd} {tdroop} {vdd} {tdroop + 0.1u} {vdd - 0.05}
+ {tdroop + 1u} {vdd - 0.05} {tdroop + 1.1u} {vdd})
xdut vdd 0 vdd vin vout ready capnull
cready ready 0 50f                                             $ logic input

* Input: full scale to the other end in 10 ns, through the rail divider
vsrc src 0 pwl(0 {vin} {tstep} {vin} {tstep + 10n} {vother})
rsrc src vin 10k

* Sampling capacitor, charged by another channel to the other end of the
* output range until tclose, then the ADC's switch closes it onto vout
vprev prev 0 {vprev}
vopen  open  0 pwl(0 {vdd} {tclose - 2n} {vdd} {tclose - 1.8n} 0)
vclose close 0 pwl(0 0 {tclose} 0 {tclose + 0.2n} {vdd})
xc top 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5              $ 2.0 pF
bprev gprev 0 v = v(open)*(v(prev) + {vdd})/{vdd}
xprev prev gprev top 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
+     ad=2.32 as=2.32 pd=17.16 ps=17.16
bown  gown 0 v = v(close)*(v(vout) + {vdd})/{vdd}
xown  vout gown top 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
+     ad=2.32 as=2.32 pd=17.16 ps=17.16

* Timing marks, read by .control
vmarkclose markclose 0 {tclose}
vmarkend   markend   0 {tend}

.option klu

.control
set num_threads=1
op
let mark = v(markclose) - 1u
set tready = $&mark
let mark = v(markend)
set tend = $&mark
save v(vdd) v(vout) v(ready) v(top)
tran 0.2n $tend 0 2n

* ready must be up before the kick, or the figure says nothing
meas tran ready_before find v(ready) at=$tready
meas tran vdd_before find v(vdd) at=$tready
if ready_before lt 0.9*vdd_before
  echo "steady: ready not high before the ADC kick"
  quit 1
end

* Lowest ready against the supply of the moment, through the kick, the
* step and the droop
let ratio = v(ready)/(v(vdd) + 1e-6)                           $ the supply starts at zero
meas tran ready_steady min ratio from=$tready to=$tend
meas tran vout_min min v(vout) from=$tready to=$tend
meas tran vout_max max v(vout) from=$tready to=$tend
print ready_steady vout_min vout_max
.endc
.end

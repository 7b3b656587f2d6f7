* ready_trip: interlock trip to ready of the wake-up delay block
*==============================================================================
* ready_trip.sp    Ready delay from rzok rising, block alone
*==============================================================================
.param vdd=1.8
.include benches/en_drive.spice

vsup  vdd 0 {vdd}

*------------------------------------------------------------------------------
* Bias
*------------------------------------------------------------------------------
* pb comes from a diode-connected 16/2 unit fed by a fixed 5 uA, the bias's
* unit current at tt, so the figure leaves out the bias's own spread over the
* corners. In the channel pb carries about 16 pF of gates.
ibias pb 0 5u
xunit pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=1
+     ad=4.64 as=4.64 pd=32.58 ps=32.58
cpb   pb 0 16p

*------------------------------------------------------------------------------
* Inputs
*------------------------------------------------------------------------------
* en from a logic gate, high at 1 us
vctl  ctl 0 pwl(0 0 1u 0 {1u + 0.1n} 1.8)
xdrive vdd 0 ctl en en_drive
cwen  en 0 10f

* rzok from a copy of the core's interlock inverter, rising at 2 us, with the
* core's own rzok gates as its load
vrdyb rdyb 0 pwl(0 {vdd} 2u {vdd} {2u + 10n} 0)
xinvp rzok rdyb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
+     ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn rzok rdyb 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=1 nf=1
+     ad=0.3654 as=0.3654 pd=3.1 ps=3.1
crzok rzok 0 85f

xdut  vdd 0 en vdd pb rzok ready capnull_ready
cready ready 0 50f                                             $ logic input

.control
set num_threads=1
save v(vdd) v(en) v(rzok) v(ready)
tran 1n 4u 0 2n

* ready must stay low until the trip
let half = 0.5*v(vdd)
meas tran ready_early max v(ready) from=1.1u to=2u
if ready_early > half
  echo "ready_trip: ready rose before rzok"
  quit 1
end

let tripped = v(rzok) - half
let rising = v(ready) - half
meas tran t_trip when tripped=0 rise=1 from=2u
meas tran t_ready when rising=0 rise=1 from=2u
let trip_to_ready_us = (t_ready - t_trip)*1e6
print trip_to_ready_us
.endc
.end

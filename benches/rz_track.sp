* rz_track: replica-biased MOS Rz and a fixed poly Rz against 1/gm6
*==============================================================================
* rz_track.sp    MOS and poly Rz times gm6 at an output level
*==============================================================================

.param vdd=1.8 vout=0.85 trip=0 tramp=1e-4
.csparam trip={trip}
.csparam tramp={tramp}

* The bench measures the schematic blocks. signoff drops these copies while
* the blocks are listed, and the includes keep the bench running once a drawn
* core takes their place in the cell list.
.include spice/capnull_bias.spice
.include spice/capnull_stage2.spice
.include spice/capnull_comp.spice

*------------------------------------------------------------------------------
* Reference branch with a fixed poly Rz
*------------------------------------------------------------------------------

.subckt comp_poly out1 vout vss
xcc vout plate sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1   $ same Cc as capnull_comp
xrz plate out1 vss sky130_fd_pr__res_high_po w=10.7 l=4.51    $ 1/gm6 at tt_1v8_27
.ends comp_poly

*------------------------------------------------------------------------------
* Supply and bias
*------------------------------------------------------------------------------

* The ramp is the startup bench's, and only the trip run uses it.
vsupply vdd   0    dc {vdd} pwl(0 0 10u 0 {10u + tramp} {vdd})
vsensea vdd   vdda 0
vsensec vdd   vddc 0
xbias   vdd   0    vdd pb nb vok capnull_bias

*------------------------------------------------------------------------------
* out1 servo
*------------------------------------------------------------------------------
* The servo sets out1 so that stage A sinks exactly its own load current with
* its output held at vout. Its 1 F hold keeps the loop out of the AC analysis.
* Its output is bounded to the supply by a tanh, since a plain 1e8
* transresistance let the operating point at the trip land on a false root
* with out1 above 1 kV.

bservo  sense 0     v = {vdd}*tanh(1e8*i(vholda)/{vdd})
rservo  sense bias1 1g
cservo  bias1 0     1

*------------------------------------------------------------------------------
* Three stages at one operating point
*------------------------------------------------------------------------------

vdrivea out1a bias1 dc 0 ac 1
xstagea vdda  0     out1a pb vouta capnull_stage2
vholda  vouta 0     {vout}

vdriveb out1b bias1 dc 0 ac 1
xstageb vdd   0     out1b pb voutb capnull_stage2
xcomp   vddc  0     vddc vddc out1b voutb pb rzok capnull_comp
vholdb  voutb 0     {vout}

vdrivep out1p bias1 dc 0 ac 1
xstagep vdd   0     out1p pb voutp capnull_stage2
xpoly   out1p voutp 0 comp_poly
vholdp  voutp 0     {vout}

*------------------------------------------------------------------------------
* Analysis
*------------------------------------------------------------------------------

.control
set num_threads=1
set opgood = 0
set acgood = 0

* Interlock trip
* With trip = 1 the supply ramps as in the startup bench, the compensation's
* own interlock comparator (rzok) is read on the way up, and the figures below are taken
* at the supply where it trips. The comparator only senses the replica's
* foot, so Rz and gm6 there do not depend on its state.
set tripgood = 0
if trip = 1
  let tstop = 20u + tramp
  * The trip is read within one step. A 100 ns step, 1.7 mV of this ramp, read
  * it up to 1.4 mV early, and a 10 ns step lands within 0.1 mV of a 3 ns one.
  tran 10n $&tstop 0 10n
  let trip_level = v(rzok) - 0.5*v(vdd)
  let t_low = 0
  let t_trip = 0
  let vdd_on = 0
  meas tran t_low when v(vdd)=1.0 rise=1
  if t_low > 0
    set tfrom = $&t_low
    meas tran t_trip when trip_level=0 rise=1 from=$tfrom
  end
  if t_trip > t_low
    meas tran vdd_on find v(vdd) at=t_trip
  end
  if vdd_on > 1.0
    set tripgood = 1
    print vdd_on
    alter vsupply dc = $&vdd_on
  else
    echo "rz_track: rzok never rose on the supply ramp"
  end
end

* operating point
op
let vgs6     = v(bias1)
let istage   = i(vsensea)
let iresid   = abs(i(vholda))
let ireplica = i(vsensec)
let vgate    = v(xcomp.rzgate)
let vsource  = v(vdd) - vgate
let vdd_op   = v(vdd)
let rzok_op  = v(rzok)
echo "operating point: vgs6 $&vgs6 V, stage $&istage A, servo residual $&iresid A"
echo "operating point: replica $&ireplica A, rz gate $&vgate V, replica source vsd $&vsource V"
print vdd_op rzok_op
if rzok_op < 0.5*vdd_op
  echo "rz_track: interlock not tripped at the operating point"
  quit 1
end
if istage > 50e-6
  if iresid < 1e-3*istage
    if vgs6 > 0.3
      set opgood = 1
    end
  end
end
if $opgood = 0
  echo "rz_track: no valid operating point (bias off or out1 servo not settled)"
end

* gm6 at 10 kHz, Rz at 1 MHz
* Rz is read as the branch's transfer admittance, the current that Cc carries
* into the held output, since that is what cancels the zero. The admittance at
* out1 also holds Mz's gate capacitance into the replica, which grows with Mz.
* Below about 100 kHz the junction conductance at the branch midpoint adds to
* Re(Z), so the branch is read at 1 MHz, well below its own RC corner.
* Under mismatch the stages' gm6 differ by tens of uS, which swamps the
* branch's real part at 1 MHz (about 16 nS at 400 Ohm), so the difference of
* their real parts at 10 kHz, where the branch is a pure Cc, is taken out.
ac dec 1 10k 1meg
let iheld   = i(vholda)
let iheldb  = i(vholdb)
let iheldp  = i(vholdp)
let gm6     = -real(iheld[0])
let rz      = real(1/(iheldb[2] - iheld[2] - real(iheldb[0] - iheld[0])))
let rzpoly  = real(1/(iheldp[2] - iheld[2] - real(iheldp[0] - iheld[0])))
echo "small signal: gm6 $&gm6 S, rz $&rz ohm, poly rz $&rzpoly ohm"
if gm6 > 1e-4
  if rz > 10
    if rzpoly > 10
      set acgood = 1
    end
  end
end
if $acgood = 0
  echo "rz_track: gm6 or rz measurement failed"
end

* figures
if $opgood = 1
  if $acgood = 1
    if trip = 1
      if $tripgood = 1
        let rz_gm6_on = rz*gm6
        print rz_gm6_on
      end
    else
      let rz_gm6      = rz*gm6
      let rz_gm6_poly = rzpoly*gm6
      print rz_gm6 rz_gm6_poly
    end
  end
end
.endc

.end

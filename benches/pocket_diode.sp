* pocket_diode: Mz's p-well pocket against its deep n-well at out1's operating point
*==============================================================================
* pocket_diode.sp    Junction capacitance of Mz's p-well pocket
*==============================================================================

.param vdd=1.8 vout=0.85
.include spice/capnull_bias.spice
.include spice/capnull_stage2.spice

*------------------------------------------------------------------------------
* Supply, bias and out1 servo
*------------------------------------------------------------------------------
* The servo sets out1 so that stage 2 sinks its own load current with its
* output held at vout, as in rz_track.

vsupply vdd   0     {vdd}
vsense  vdd   vdds  0
xbias   vdd   0     vdd pb nb vok capnull_bias
hservo  sense 0     vhold 1e8
rservo  sense out1  1g
cservo  out1  0     1
xstage  vdds  0     out1 pb vo capnull_stage2
vhold   vo    0     {vout}

*------------------------------------------------------------------------------
* Pocket junction
*------------------------------------------------------------------------------
* The drawn pocket of Mz is 129.34 um2 with 57.58 um of edge (build/gds,
* p-well inside deep n-well less n-well). Its n side is the deep n-well at vdd.

vdrive  pocket out1 dc 0 ac 1
xpocket pocket vdd  sky130_fd_pr__model__parasitic__diode_pw2dn area=129.34 perim=57.58

*------------------------------------------------------------------------------
* Analysis
*------------------------------------------------------------------------------

.control
set num_threads=1
op
let vpocket  = v(out1)
let vreverse = v(vdd) - v(out1)
let istage   = i(vsense)
let iresid   = abs(i(vhold))
let idiode   = abs(i(vdrive))
echo "operating point: out1 $&vpocket V, reverse bias $&vreverse V, stage 2 $&istage A, diode $&idiode A"
set opgood = 0
if istage > 50e-6
  if iresid < 1e-3*istage
    if vpocket > 0.3
      set opgood = 1
    end
  end
end
if $opgood = 1
  print vpocket vreverse
else
  echo "pocket_diode: no valid operating point (bias off or out1 servo not settled)"
end

ac lin 1 1meg 1meg
let c_pocket_ff = abs(imag(i(vdrive)))/(2*pi*1e6)*1e15
if $opgood = 1
  if c_pocket_ff > 1
    print c_pocket_ff
  else
    echo "pocket_diode: no junction capacitance measured"
  end
end
.endc
.end

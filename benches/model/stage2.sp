* model stage2: output stage alone, transfer and two-port at one output level
*==============================================================================
* stage2.sp    Stage 2 transfer, gm6, output resistance and capacitance
*==============================================================================
.include spice/capnull_stage2.spice

* The driver of this deck supplies vout_op, the output level of the run.

vsup  vdd  0 {vdd}
vsupb vddb 0 {vdd}
xbias vddb 0 vddb pb nb vok capnull_bias

*------------------------------------------------------------------------------
* out1 servo
*------------------------------------------------------------------------------
* The servo sets out1 so that the stage sinks exactly its own load current with
* its output held. Its 1 F hold keeps the loop out of the AC analysis. Its
* output is bounded to the supply by a tanh, since a plain 1e8 transresistance
* let the DC sweep land on a false root near 0.4 V out with out1 at 1.6 kV.

bservo sense 0    v = {vdd}*0.5*(1 + tanh(2e8*i(vhold)/{vdd}))
rservo sense hold 1g
cservo hold  0    1

xstage2 @capnull_stage2
vdrive  out1 hold dc 0 ac 1
vhold   vout 0    dc {vout_op} ac 0

.control
set num_threads=1

* Transfer over the output range, read back as out1 against vout
dc vhold 0.25 1.45 0.005
wrdata stage2_transfer.dat v(hold) i(vhold)

* Operating point at vout_op
op
let v1_op   = v(hold)
let iresid  = i(vhold)
let istage  = -i(vsup)
let vpb     = v(pb)
let vnb     = v(nb)
print v1_op iresid istage vpb vnb

* Two-port admittance, out1 driven, then vout driven
ac dec 10 1k 100meg
let current = -i(vhold)
let drive   = -i(vdrive)
wrdata stage2_drive1.dat drive current
alter vdrive acmag=0
alter vhold acmag=1
ac dec 10 1k 100meg
let current = -i(vhold)
let drive   = -i(vdrive)
wrdata stage2_drive2.dat drive current
.endc
.end

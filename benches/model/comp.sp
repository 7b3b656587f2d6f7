* model comp: compensation alone, between held out1 and vout
*==============================================================================
* comp.sp    Cc, Rz and the shunt capacitances of the compensation
*==============================================================================
.include spice/capnull_comp.spice

* The driver of this deck supplies v1_op and vout_op, the levels of the run.

vsup  vdd  0 {vdd}
vsupb vddb 0 {vdd}
xbias vddb 0 vddb pb nb vok capnull_bias

xcomp  @capnull_comp
ven    en   0 {vdd}                                           $ enabled
vdrive out1 0 dc {v1_op} ac 1
vhold  vout 0 dc {vout_op} ac 0

.control
set num_threads=1

* Operating point, with the interlock's verdict
op
let vrzok = v(rzok)
let istage = -i(vsup)
print vrzok istage

* Two-port admittance, out1 driven, then vout driven
ac dec 10 1k 100meg
let drive   = -i(vdrive)
let current = -i(vhold)
wrdata comp_drive1.dat drive current
alter vdrive acmag=0
alter vhold acmag=1
ac dec 10 1k 100meg
let drive   = -i(vdrive)
let current = -i(vhold)
wrdata comp_drive2.dat drive current
.endc
.end

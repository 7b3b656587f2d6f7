* model stage1: input stage alone, out1 held at the stage 2 operating point
*==============================================================================
* stage1.sp    Stage 1 gm1, output resistance and capacitance, tail current
*==============================================================================
.include spice/capnull_stage1.spice

* The driver of this deck supplies vcm, the input level of the run, and v1_op,
* the out1 level that stage 2 needs at the run's output. Each copy of the
* stage has its own bias, so the copies share nothing but the ideal supplies.

vsup  vdd  0 {vdd}
vsupb vddb 0 {vdd}

*------------------------------------------------------------------------------
* Small signal at vcm
*------------------------------------------------------------------------------

xbias   vddb  0 vddb pb nb vok capnull_bias
vrzok   rzok  0 {vdd}                                         $ interlock released
xstage1 @capnull_stage1
vinp    inp   0 dc {vcm} ac 0.5
vinn    inn   0 dc {vcm} ac 0.5 180
vhold   out1  0 dc {v1_op} ac 0

*------------------------------------------------------------------------------
* Tail steered to each side
*------------------------------------------------------------------------------

vsupp    vddp   0 {vdd}
xbiasp   vddb   0 vddb pbp nbp vokp capnull_bias
vrzokp   rzokp  0 {vdd}
xsteerp  @capnull_stage1 p
vinpp    inpp   0 {vcm + 0.2}
vinnp    innp   0 {vcm - 0.2}
vholdp   out1p  0 {v1_op}

vsupn    vddn   0 {vdd}
xbiasn   vddb   0 vddb pbn nbn vokn capnull_bias
vrzokn   rzokn  0 {vdd}
xsteern  @capnull_stage1 n
vinpn    inpn   0 {vcm - 0.2}
vinnn    innn   0 {vcm + 0.2}
vholdn   out1n  0 {v1_op}

.control
set num_threads=1

* Operating point
op
let iout    = i(vhold)
let istage  = -i(vsup)
let isink   = i(vholdp)
let isource = i(vholdn)
print iout istage isink isource

* gm1 with out1 held, then the admittance at out1
ac dec 10 1k 100meg
let current = -i(vhold)
wrdata stage1_gm.dat current
alter vinp acmag=0
alter vinn acmag=0
alter vhold acmag=1
ac dec 10 1k 100meg
let current = -i(vhold)
wrdata stage1_out.dat current
.endc
.end

* model stage1_cm: input stage alone, gm1 over the input range
*==============================================================================
* stage1_cm.sp    Stage 1 gm1 over the channel's input range
*==============================================================================
.include spice/capnull_stage1.spice

* The driver of this deck supplies v1_op, the out1 level that stage 2 needs at
* the channel's mid-scale.

vsup  vdd  0 {vdd}
vsupb vddb 0 {vdd}
xbias vddb 0 vddb pb nb vok capnull_bias
vrzok rzok 0 {vdd}                                             $ interlock released

xstage1 @capnull_stage1
vicm    cm    0   dc 0.425
vinp    inp   cm  dc 0     ac 0.5
vinn    inn   cm  dc 0     ac 0.5 180
vhold   out1  0   dc {v1_op}

.control
set num_threads=1

* One operating point for each input level. A DC sweep of vicm sent every
* point to gmin stepping at four corners and took four times as long.
foreach level 0.15 0.20 0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70
  alter vicm dc=$level
  ac lin 1 1k 1k
  let gm = real(-i(vhold))
  echo "$level $&gm" >> stage1_range.dat
end
.endc
.end

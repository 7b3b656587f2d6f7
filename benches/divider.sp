* divider: DC ratio vout/fb of the feedback divider
*==============================================================================
* divider.sp    Feedback divider ratio at an output level
*==============================================================================
.param vout=0.85
.include spice/capnull_divider.spice

* Output drive and divider
vsrc src 0 dc {vout}
rsrc src vout 100
xdiv vout fb 0 capnull_divider

.control
set num_threads=1
op
let gain = v(vout)/v(fb)
let rdiv_kohm = v(vout)/(-i(vsrc))/1000
print gain rdiv_kohm
.endc
.end

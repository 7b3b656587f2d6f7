# Layout: p-diffusion of the ready pull-up too far from an n-tap

The gate capacitor on rdyb (xcrdy, w = 12 um, l = 10 um) was first placed in the output
stage's pmos row between the pull-up (xpull) and the inverter (xinvp). That moved M7 and its
n-tap strap 12.3 um to the right, and the top of the pull-up's 24 um finger was left more than
15 um from every n-tap. Magic reported LU.3 twice, at (117.33, 43.23) and (119.69, 43.23),
and only Magic reported it.

Fix: the capacitor is placed between Mr and the pull-up instead. The pull-up keeps its old
distance to the M7 strap, and the 12 um finger of the capacitor stays within 15 um of the
ring's bottom side.

Seen in `signoff run signoff/capnull_core.toml -j 2 --only drc,lvs` (drawn layout, Magic DRC).

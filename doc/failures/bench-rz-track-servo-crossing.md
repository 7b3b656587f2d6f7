# Bench: rz_track servo lost at ss_1v7_105_rclow

With the bias as it was before the pcas and ncas changes, rz_track printed no figure at
ss_1v7_105_rclow and vout 0.3 V. The operating point put the out1 servo at 368 V and left a
3.7 uA residual, so the bench's own check refused it and the row read "not measured". The
other two output levels at that corner and every other corner measured normally.

With the mended bias the same run gives rz_gm6 = 1.175. The cause of the lost operating point
was not traced further, so the bench may lose it again at a corner where stage 2 needs its
highest Vgs at the lowest output.

Run: `signoff sim signoff/crossings/capnull_crossings.toml rz_track --corner ss_1v7_105_rclow
--samples 0` (schematic), before and after the bias change.

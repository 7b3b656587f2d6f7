# Bench: rz_track leaned on the cell list

The rz_track bench instantiated capnull_stage2 and capnull_comp without including them. It ran
only while both were listed cells, and would stop with "unknown subckt capnull_comp" once a
drawn core takes their place in the cell list.

Fix: the bench includes the bias, stage 2 and the compensation itself. signoff drops these
copies while the blocks are listed. With the three blocks taken out of the cell list for one
run, rz_gm6 was 0.99318 at tt_1v8_27, as with them listed. The planted replica fault still
fails rz_tracking (1.446 at tt_1v8_27, 1.358 at ss_1v7_m40).

Seen in `signoff sim signoff/capnull.toml rz_track --corner NAME` (schematic).

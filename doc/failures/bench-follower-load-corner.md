# Bench: follower load under 2.5 pF at the low cap corner

The loopgain bench sized its MIM load for 2.5 pF at the kit's nominal 2 fF/um2 and 0.15 um
edge. The kit's MIM spans 1.78 to 2.23 fF/um2 with an edge of 0.055 to 0.245 um, so the load
was 2.21 pF at the ff corners and 2.80 pF at the ss corners.

Fix: the side is sized at the low cap corner (37.42 um), which gives 2.50 pF at ff, 2.82 pF at
tt and 3.16 pF at ss. The worst phase margin is now 60.7 deg (ff_1v9_m40) and the lowest UGF
21.7 MHz (ss_1v7_105), against 61.9 deg and 21.8 MHz before.

Seen in `signoff sim signoff/capnull.toml loopgain --corner NAME` at all five corners (schematic).

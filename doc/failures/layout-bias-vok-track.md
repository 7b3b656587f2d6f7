# Layout: vok track that moved the bias's pins

The vok track was first added to the bias's channel as an eighth track. To keep the bias's
height, the gap between the Rs ring and the nmos ring went from 1.00 to 0.40 um, which moved
the channel, and with it the nb, pb and en pins, 0.60 um down. Two faults followed. In the
bias, the psdm of the two rings came 0.15 um apart (psdm.1, KLayout, at (20.05, 4.29)). In the
macro, the nb stubs from the core and from the bias reached their metal3 jog 0.51 um apart
instead of overlapping, and the jog's shared via left a 0.11 um metal2 gap between them
(m2.2 in KLayout at (231.93, 18.86), met2.2 4 times in Magic).

Fix: the ring gap is back at 1.00 um, so every existing pin keeps its place. vok runs on
metal4 one pitch over the channel's last track (en), at the channel's top edge. The pmos posts
cross it on metal3 and no pad of another metal4 track comes near, so the bias keeps its height
without an eighth track in the channel.

Seen in `signoff run signoff/capnull_bias.toml --only drc,lvs -j 2` and
`signoff run signoff/capnull_macro.toml --only drc,lvs -j 2` after `make layout` (drawn layouts).

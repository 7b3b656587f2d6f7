# Layout: metal3 notch between posts of one net

Two posts of out1, from the drains of the cascodes casna and caspa, reached the out1 track
0.67 um apart. Their via pads left a 0.22 um gap of metal3, which KLayout reported 3 times
and Magic 16 times as m3.2 near (68.5, 17.1).

Fix: posts of one net that meet at a track closer than a post pitch plus a post width are
bridged in metal3 across the track.

Seen in `signoff run signoff/capnull_core.toml --only drc,lvs` (extracted layout).

# Layout: top of Mr too far from an n-tap

The output stage's pmos row was moved 2.0 um further into its ring to part two posts (see
layout-pocket-post-clash.md). The top right corner of Mr's 16 um fingers was then more than
15 um from every n-tap, since the ring's left side and its bottom side were both out of reach.
Magic reported LU.3 once at (117.37, 40.86), and KLayout reported nothing.

Fix: an n-tap column runs up the left side of Mr, 0.8 um from its diffusion, from the bottom of
the row to the ring's top side, joined to the ring in li and metal1. Mr's far corner is then
8.2 um from an n-tap.

A first column stopped 0.04 um short of the ring's li and metal1, which gave li.3 and m1.2
errors at (109.06, 61.65) in both decks. The column's li and metal1 now run into the ring.

Seen in `signoff run signoff/capnull_core.toml -j 2 --only drc,lvs` (drawn layout, Magic and
KLayout DRC).

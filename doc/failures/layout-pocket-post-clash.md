# Layout: ready post on the Mz body post after stage 2 grew

M6 grew from 10 to 16 fingers, which moved the Rz pocket 3.96 um to the right. Its body post
(out1, at x = 135.29 um) then ended 0.60 um under the ready post of the comparator inverter's
pmos (x = 135.33 um), one track higher. The layout script stopped with "posts too close" before
writing the GDS.

A first fix started the output stage's pmos row 5.0 um rather than 4.2 um past its ring
(OUTPUT_PMOS_SHIFT). It passed for the core as drawn, but the replica_misscaled fault, whose Ma
has two fingers, widens Ma's pocket by 0.66 um and brought the same two posts back to 0.18 um.

Fix: OUTPUT_PMOS_SHIFT is 6.2 um, the middle of the range (5.8 to 6.6 um) in which both the core
and its replica_misscaled copy pass the check. The ready post is then 2.04 um right of the body
post, and 1.38 um with the fault applied.

Seen in `$PYTHON_EXE layout/capnull_core.py`, on the clone and on a copy with
tests/faults/replica_misscaled.patch applied (script check, before any extraction).

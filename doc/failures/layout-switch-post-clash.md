# Layout: out1 hold moved onto the vout post of M6

Stage 1's out1 hold (xhold) and the interlock reset (xrst) were first placed against the n-tap
column beside Mr, in the room that the output stage's PMOS row leaves at its left end. The
rdyb_reset_removed fault drops the reset, and the hold then moved 2.47 um to the right. Its rzok
and out1 posts (x = 106.34 and 107.83 um) came within 0.75 um of the vout post on the drains of
M6 (x = 107.09 um). The layout script stopped with "posts too close" before writing the GDS.

Fix: both switches are placed from the left side of the ring, OUTPUT_SWITCHES_SHIFT past the
usual start of a row, so the hold stays where it is when the reset is removed. The core and its
rdyb_reset_removed copy both pass the check for shifts from 0.55 to 0.76 um, and 0.65 um is
used. At 0.80 um the reset comes closer than 0.8 um to the n-tap column, which the script
refuses.

Seen in `$PYTHON_EXE layout/capnull_core.py`, on the clone and on a copy with
tests/faults/rdyb_reset_removed.patch applied, with OUTPUT_SWITCHES_SHIFT from 0.40 to 0.80 um
(script check, before any extraction).

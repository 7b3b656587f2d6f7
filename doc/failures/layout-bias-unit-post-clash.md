# Layout: pb hold post on the pcas post of M10 after the nb unit grew

The nb unit of the bias grew from 4/2 to 5/2.5 (M1, the eight M2 units and M10), which made the
nmos row 6.0 um wider. The pmos row is centred over that row, so it moved 3.0 um to the right,
and the pb post of the pb hold (xpboff) went from 48.86 to 51.86 um, 0.06 um from the pcas post of
M10's drain at 51.80 um in the nmos row below. The pb post reaches down to the second track of
the channel and the pcas post up to the fourth, so the two overlapped in height. The layout
script stopped with "posts too close" before writing the GDS.

Fix: the pmos row sits 3.5 um left of the centre (PMOS_OFFSET) instead of 1.5 um. The bias and
its startup_ungated copy both pass the check for offsets from -4.6 to -2.4 um, and from 0.6 to
1.9 um, so the middle of the wider range is used. The pb post is then at 49.86 um, 1.90 um from
the nb post of M10's gate and 1.94 um from the pcas post.

Seen in `$PYTHON_EXE layout/capnull_bias.py`, on the clone and on a copy with
tests/faults/startup_ungated.patch applied, with PMOS_OFFSET from -12 to 6 um (script check,
before any extraction).

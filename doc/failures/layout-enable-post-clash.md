# Layout: pb hold post on the kick post of M5

The enable switches of the bias were added at the right ends of its rows. The pb hold (xpboff)
then took its drain post from its right-hand strip at x = 49.37 um, 0.75 um from the kick post
of M5's drain (x = 50.12 um) in the nmos row below. The pb post reaches down to the second track
of the channel and the kick post up to the fifth, so the two overlapped in height. The layout
script stopped with "posts too close" before writing the GDS.

Fix: the pb hold is drawn drain first, which puts its pb post at x = 48.86 um, 1.26 um from the
kick post and 2.08 um from the nb post of M5's gate.

The startup_ungated fault removes M6's enable switch from the same PMOS row, which moves the pb
hold 2.47 um left, onto the pcas post of M10 and the nb post of M5 (45.80 and 46.78 um against
46.39 um), and the drain post of the en inverter's pfet onto the kick post. In the fault's copy
the inverter's pfet is placed ahead of the pb hold, both drain first, which clears every post.

Seen in `$PYTHON_EXE layout/capnull_bias.py`, on the clone and on a copy with
tests/faults/startup_ungated.patch applied (script check, before any extraction).

# Layout: posts of the ready and enable cells too close in the first track order

The first drawings of capnull_ready and capnull_enable took their channel tracks in signal
order (rzok, delay, rzokb, en and so on, and en, enb, stretch, ienb, ien). The pmos rows are
offset from the nmos rows by the long delay source (4/8) and the long refill pfet (0.42/8), so
gate and strip posts of the two rows fell within 0.8 um of each other while their tracks were
less than two apart. The layout scripts stopped with "posts too close" before writing the GDS,
with seven clashes in the ready cell (enb at x = 5.56 um against en at 6.24 um, among others)
and two in the enable cell (ienb at x = 13.23 um against stretch at 13.41 um, and ien at
15.07 um against stretch at 14.39 um).

Fix: the tracks are ordered so that wherever an nmos post and a pmos post of different nets
stand within 0.8 um of each other, the pmos post's track lies at least two tracks above the
nmos post's. The orders were found by trying orders of the track list against the post
positions that the scripts draw. The delay net keeps a metal4 track, which runs onto the MIM's
top plate.

Seen in `$PYTHON_EXE layout/capnull_ready.py` and `$PYTHON_EXE layout/capnull_enable.py`
(script check, before any extraction).

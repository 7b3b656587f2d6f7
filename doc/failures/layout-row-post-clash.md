# Layout: gate and strip posts too close after a row moved

The mirror loads of stage 1 grew from one finger to four (ABBAABBA), which made the stage 1
pmos row 8.2 um wider. Two of its posts then met posts of the nmos row below in the routing
channel: biasn from M_biasnsrc at x = 88.61 um against ready from the reference switch's gate at
88.05 um, and biasp from M_biaspdio at 89.59 um against tailgate at 89.89 um. The layout script
stopped with "posts too close" before writing the GDS.

Fix: the reference sink and its switch are placed 2.0 um further right (STAGE1_NMOS_REF_SHIFT),
which leaves at least 0.9 um between posts of different nets.

The same check stopped the first bias layout when its pmos row was centred over the nmos row
(kick at 45.93 um against pcas at 45.80 um). The pmos row sits 1.5 um left of the centre
(PMOS_OFFSET).

Seen in `$PYTHON_EXE layout/capnull_core.py` and `$PYTHON_EXE layout/capnull_bias.py` (script
check, before any extraction).

# Layout: vout post on the plate post after M7 moved

The same move of M7 put its first vout post (the second drain of the lower half) at
x = 144.37 um, 0.58 um from the plate post of Mz at 144.95 um. The layout script stopped with
"posts too close" before writing the GDS.

Fix: the two vout posts of M7 drop from its third drain and third-last drain, which are still
symmetric about the device and clear the plate post by 4.1 um.

Seen in `$PYTHON_EXE layout/capnull_core.py` (script check, before any extraction).

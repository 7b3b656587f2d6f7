# Bench: rz_track read Rz at the wrong port

rz_track took Rz from the compensation branch's admittance at out1. That admittance also holds
the path through Mz's gate capacitance into the replica, which grows with the width of Mz. A
trial Mz of 46 fingers read Rz times gm6 as 1.49 where the branch's transfer admittance gave
1.07, and widening Mz seemed to raise Rz.

Fix: Rz is read as the branch's transfer admittance, the current that Cc carries into the held
output per volt at out1, since that current is what cancels the zero. The poly reference is read
the same way.

With the present 19 fingers the bench gives rz_gm6 of 1.030 at vout = 0.85 V at tt_1v8_27, and
the planted mis-scaled replica gives 1.636 there, so it is still caught.

Seen in `signoff sim signoff/capnull.toml rz_track --corner tt_1v8_27` (schematic).

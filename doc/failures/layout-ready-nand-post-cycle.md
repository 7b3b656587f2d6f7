# Layout: posts of the four-input ready nand too close

The supply monitor's vok became the fourth input of the ready nand. The first drawing placed
the new series nfet xndn left of the stack, which moved xncn, xnbn, xnan and xon one device to
the right, and gave vok a new track at the top of the channel. The layout script stopped with
"posts too close" before writing the GDS, with five clashes (vok at x = 16.47 um against delay
at 15.88 and 16.86 um, en at 21.41 um against late at 21.27 um, readyb at 23.74 um against late
at 23.88 um, and ready at 27.84 um against rzok at 27.19 um). Three of the nmos and pmos post
pairs form a cycle, where late must lie two tracks above en, readyb two above late and en two
above readyb, so no order of the tracks clears them.

Fix: the stack is drawn from readyb at the left (xnan, xnbn, xncn, then xndn with its source on
vss), led by the output nfet xon, whose gate is on readyb as well. This group is shifted right
of the delay inverters by NAND_SHIFT. Shifts from 3.15 to 4.00 um clear every post with the old
track order and vok on a metal2 track at the top, and 3.6 um is used. They were found by trying
shifts up to 5.9 um for every order of the four nand pfets, both directions of the stack and
xon at either end, and the range was then read in 0.05 um steps. The nmos row stays shorter
than the pmos row, so the shift costs no width, and the cell widens only by the new pfet xndp.

Seen in `$PYTHON_EXE layout/capnull_ready.py` (script check, before any extraction). The block
then passed `signoff run signoff/capnull_ready.toml -j 2` (extracted layout).

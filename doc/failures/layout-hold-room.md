# Layout: out1 hold at L = 0.5 too wide for its room beside Mr

The out1 hold (xhold) went from 4/0.15 to 8/0.5. It was placed with the interlock reset (xrst)
in the room left of the n-tap column beside Mr, and at L = 0.5 the two devices ended 0.24 um
inside the column's clearance. The layout script stopped at its check of that room before
writing the GDS.

Fix: the hold keeps the room alone, drawn as two fingers of 4 um with their common drain on
out1, which halves its drain junction on out1 against one finger of 8 um. Its posts clear the
out1 and vout posts of M6 for shifts (OUTPUT_HOLD_SHIFT) from 0.55 to 1.30 um, and 0.90 um is
used. The reset is placed over the rdyb capacitor (xcrdy), which went from 12/10 to 3/10 and
leaves the ring's room above it empty. Its posts reach only the en and rdyb tracks, where no
post of another net comes near. Neither move widens the core.

The rdyb_reset_removed fault removes the reset, so its en pad for the port label is now placed
over the capacitor as well.

Seen in `$PYTHON_EXE layout/capnull_core.py`, on the clone and with OUTPUT_HOLD_SHIFT from 0 to
2.5 um (script check, before any extraction). Both cells then passed
`signoff run signoff/capnull_core.toml --only drc,lvs,pex -j 2` (extracted layout).

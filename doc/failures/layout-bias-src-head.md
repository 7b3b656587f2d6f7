# Layout: Rs head off the src post

The first drawn bias failed LVS with src split in two: one net held the M2 sources, the other
the end of Rs. The resistor's left edge was placed half a contact slot left of the src post
instead of right of it, so the post's via stack landed on the poly body 2.0 um away from the
head's metal1.

Fix: Rs starts one half slot right of the post, so the post sits on the middle of the src head.
LVS then matched both cells.

Seen in `signoff run signoff/capnull_core.toml --only drc,lvs -j 2 --out build/signoff/bias_check`
(extracted layout).

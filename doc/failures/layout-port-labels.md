# Layout: input labels off their risers

The first drawn core failed LVS with port inp lacking two pfet gates. The inp and inn labels
were placed 1 um above the bottom of the pair's guard ring, below the ends of their metal3
risers, so Magic attached both to the metal2 line of inn that runs there. The gates of one
pair half and of M1r then formed an unnamed net.

Fix: each input label sits on its riser at the floor of the routing channel, which every
riser crosses. LVS then matched 39 devices and 7 ports.

Seen in `signoff run signoff/capnull_core.toml --only drc,lvs` (extracted layout).

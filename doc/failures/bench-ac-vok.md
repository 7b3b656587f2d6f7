# Bench: the Cc fault gave no figure once the AC benches took vok from the bias

When the supply monitor was added, the benches that take the core alone (loopgain, looptrip,
channel_loop, dcgain and offset) first gave the core's vok the bias's own monitor output. Under
the planted Cc fault the model bench's transistor follower, built from the loopgain deck, then
found an operating point at tt_1v8_27 whose loop gain was below unity at the first frequency,
and the bench stopped with no figure there. signoff counted the row as not measured rather than
failed, so the fault was not caught, although the other four corners failed at 26 to 36%.

Fix: these benches hold the core's vok at the supply, the level the monitor sits at in every
operating point they read, as the core was run before the monitor existed. The faulted model
bench then reads 27.5% at tt_1v8_27. looptrip so reads the follower at the interlock's own trip,
below the monitor's release.

Runs: `signoff sim signoff/capnull.toml model --corner tt_1v8_27` on a copy with the Cc fault
applied, with the core's vok from the bias and at the supply (extracted blocks).

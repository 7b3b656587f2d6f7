# Stage 1: longer fold sinks did not lower the offset

Offset sigma is 3.31 mV over 100 fixed-seed samples at tt_1v8_27, against the 3 mV row. A hand
estimate from the kit's mismatch coefficients (3.36 mV um for nfet_01v8, 5.86 mV um for
pfet_01v8) gives about 1.7 mV from the pair, 1.6 mV from the fold sinks and 1.3 mV from the
mirror, input-referred.

Attempt: the sinks were drawn at W = 24 um, L = 2 um to halve their mismatch. Mirrored from the
L = 1 um nb unit they carried more current, the channel drew 288 uA instead of 265 uA, and the
offset sigma rose to 3.74 mV. The sinks went back to 12/1. The offset row stays open.

Both offset figures are `signoff sim signoff/capnull.toml offset --corner tt_1v8_27` (schematic, 100 samples), the second with the 24/2 sinks in place.

# Bench: hand-built channels without wire loads

The channel_loop and dcgain benches build the channel from its blocks, so that a probe or a
servo can sit at inn, and they left out the wire-load estimates of the capnull subcircuit
(cw_pb, cw_nb, cw_fb and cw_vin).

Fix: both benches carry the same four capacitors. With them and the new ADC load, channel_pm
is 78.6 deg at its worst (ff_1v9_m40, 0.70 V in) and dc_gain 83.3 dB (ff_1v9_105).

Seen in `signoff sim signoff/capnull.toml channel_loop --corner NAME` and dcgain at all five
corners (schematic).

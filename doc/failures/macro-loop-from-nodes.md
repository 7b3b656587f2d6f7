# Macro: the loop gain read from the closed loop's nodes

The gain-of-2 loop closes inside the drawn macro, so its phase margin was first read without a
break, as fb over the pair's error (vin less fb) in one AC run of the closed channel. At
ff_1v9_m40 that gave 85.5 and 84.4 deg at vin 0.15 and 0.70 V, against 75.7 and 75.2 deg from
the double injection of channel_loop on the same circuit, while the unity-gain frequencies agreed
within 0.3%. The pair's gate capacitance carries vin through the tail to fb outside the
amplifier, and that feed-forward path enters the ratio as if it were loop gain.

The macro's bench now copies the extracted netlist with the pair's 20 gate fingers on fb moved to
a port of their own and injects between that port and fb as channel_loop does. On the drawn
macro it gives 75.67 deg at ff_1v9_m40, vin 0.70 V.

Figures from `signoff sim` of both benches on the schematic channel at ff_1v9_m40 and from
`signoff run signoff/capnull_macro.toml` of 2026-12-26 (extracted macro).

# Ready in a Supply Dip, Attempt 1: the Monitor as First Drawn

The monitor as first drawn compares 0.49 of the supply with the Vgs of an nfet at twice the
bias unit's density (W = 5 um, L = 2.5 um at two units), against a copy of a local pfet diode,
with a 1.0 pF speed-up capacitor (22.4 x 22.4 um) across the divider's upper half. Its output
inverter is a 0.84/0.5 pfet over a 0.42/0.5 nfet.

In the sign-off run of signoff/capnull.toml on 2026-12-26 with every block extracted, ready_dip
read 2.49 to 10.38 mV over its 20 points, and two missed 10 mV: 10.38 mV at tt_1v8_27 and
10.27 mV at ff_1v9_m40, both at vin 0.15 V in the dip to 1.3 V. dip_overshoot read 46.9 mV at
most and ready_steady 0.9998 at least. On the schematic the same points read 8.19 and 8.07 mV.

At vin 0.15 V the error is the amplifier's own response to the falling supply. With the
supply falling at 5 to 6 V/us it reaches 4 to 5 mV 20 ns into the dip and grows by about
0.15 mV/ns after 40 ns, so ready must fall within about 50 ns. The records of both points show
the tap crossing the reference 32 to 40 ns into the dip and vok falling 12 to 16 ns later,
as the comparator's node o rises slowly under a small overdrive. In the extracted monitor vok
falls 6 to 8 ns later than in the schematic.

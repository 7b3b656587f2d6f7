# Layout: psdm gaps between the monitor's rings

The supply monitor was first drawn with its p-tap rings 0.40 um from each other and from the
bias's nmos ring, joined by metal1 across each gap. Each ring's psdm reaches 0.125 um past its
tap, which left 0.15 um between the implants. KLayout reported psdm.1 (0.38 um) 9 times along
the gaps, near (106.15, 12.26), (124.47, 12.43) and (124.47, 0.42).

Fix: psdm is drawn across each gap together with the metal1, from the bottom of the lower ring
to the top of the shorter one, so the rings' implants form one shape.

Seen in `signoff run signoff/capnull_bias.toml --only drc,lvs -j 2` (drawn layout, KLayout DRC).

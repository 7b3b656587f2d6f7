# Layout: tap via beside the speed-up capacitor

The tap track of the supply monitor (metal4) first reached the speed-up capacitor's bottom plate
through a via3 placed 0.6 um left of the plate, with a metal3 stub from the via to the plate.
Magic reported capm.11 (MiM cap spacing to unrelated metal3 < 1.34 um) 14 times inside the
capacitor's left edge, from (125.2, 12.2) to (125.9, 15.5). The marks lie within 1.34 um of
the via's metal3 pad, although the stub joins the pad to the plate, and the stub itself drew
none. KLayout's rules passed.

Fix: the via sits 1.34 um plus its half width and enclosure left of the capacitor, and the
stub ends inside the plate's margin instead of at the capacitor's edge.

Seen in `signoff run signoff/capnull_bias.toml --only drc,lvs -j 2` (drawn layout, Magic DRC).

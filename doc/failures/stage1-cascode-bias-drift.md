# Stage 1: NMOS cascode bias drifted with temperature

The NMOS cascode gate first came from a strong-inversion diode (0.5/12). It moved from 0.23 V
above the fold nodes when cold to 0.36 V when hot, because the diode's temperature coefficient
did not follow the weak-inversion cascodes. At ss_1v7_105 the cascode left saturation with out1
at 0.5 V and the stage gain fell to 39.6 dB.

Fix: a moderate-inversion diode (0.5/2.75) at 2.5 uA and wider cascodes (16/0.5). The least
margin over Vdsat is now 0.098 V, at ss_1v7_105 with out1 at 0.5 V.

Figures from stage 1's own operating-point and swing test decks with an ideal bias (schematic), not kept in the project.

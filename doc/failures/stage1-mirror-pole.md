# Stage 1: mirror pole too low

With 16/1 mirror devices the mirror pole sat at 119 MHz, because of their low gm/Id and large
gate capacitance. The mirror is now 20/0.6 (12 um^2, the least that the offset budget allows),
which puts the pole near 210 MHz with its zero at twice that. The fold pole was near 100 MHz at
8 uA branches and moved to about 430 MHz with 13 uA branches.

Pole figures are estimates from the phase of stage 1's transconductance in its own AC test decks with an ideal bias (schematic), not kept in the project.

Later the mirror became 4.3/1 for the offset and then 12.9/1 in four fingers to stay saturated at
the crossings (stage1-mirror-load-headroom.md).

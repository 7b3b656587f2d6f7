# Bias: supply sensitivity of the plain beta multiplier

Without cascodes the unit current moved 3.7% between 1.7 and 1.9 V. Cascodes at L = 0.5 um on
M2 and M3 bring this to 0.4 to 1.1%. The cascoded M3 sits near 0.35 V of Vsd against 1.13 V on
M4, which cut the current by 16%, so Rs was shortened from l = 31 um to l = 27 um.

Figures from the bias block's own DC test decks (schematic), which are not kept in the project.

Later the beta multiplier moved to 4/2 nfet units, 16/2 pfet units and K = 8, with Rs at
l = 37.5 um, for the unit's spread under mismatch.

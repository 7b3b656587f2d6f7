# Compensation: Rz tracking lost to narrow-width effects

A single wide Mz against a narrow replica Ma saw different narrow-width thresholds, and Rz
drifted from 1/gm6 over the corners. Mz is now built from fingers identical to Ma
(W = 2.4 um, L = 0.3 um), which brought the spread to about 9%. Shorter L (0.15 to 0.18 um)
tracked worse, and L of 0.5 to 1 um needed far larger, slower devices.

Figures from the compensation's own test decks (schematic), which are not kept in the project.

# Stage 1: bias-good detector tripped too early

The detector's comparator first tripped at 10% of the detector current, so the tail came on at
1.32 V of supply at tt. Its "quarter copy" at L = 1.2 um against the L = 0.3 um diode carried
4 uA instead of 1.25 uA. Fix: a copy at the same length (1/0.3), which trips near 0.45 of the
detector current.

The tail also leaked 0.3 uA from 0.8 V of supply on the 100 us ramp, because the pfet clamp
cannot conduct below its threshold while the reference sink still pulls the tail gate down. An
nfet switch in series with the reference sink, driven by the comparator, fixed it.

Figures from stage 1's own supply-ramp test decks with an ideal bias (schematic), not kept in the project.

Later the detector was removed, and the compensation reports ready from the Rz replica itself
(stage1-interlock-mismatch.md).

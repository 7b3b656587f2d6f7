# Stage 1: tail reference sink off by short-channel scaling

A reference sink of W = 2 um, L = 2 um meant for 2.5 uA carried 3.2 uA, because the nb unit is
drawn at L = 1 um and the two lengths do not scale as W/L. The tail rose to 38 uA and pushed the
fold sinks into triode.

Fix: the reference carries one whole nb unit (5 uA) into a 16/1 pfet, and the tail is six times
that reference (96/1, 30 uA).

Figures from stage 1's own test decks with an ideal bias (schematic), which are not kept in the project.

Later the nb unit became 4/2, and the reference sink is one such unit at the same L.

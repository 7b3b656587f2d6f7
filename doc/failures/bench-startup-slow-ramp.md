# Bench: start-up time not measured on the slow ramp

On the 100 us ramp the output was already within 1% of 0.85 V when the supply reached 90%, so
the last crossing into the band lay before the measuring window and the measurement found
nothing. The run gave no figure at tt_1v8_27. The deck now reads the error at the end and its
worst after the 90% point, and reports 0 us where the output never leaves the band.

Seen in `signoff sim signoff/capnull.toml startup --corner tt_1v8_27` (schematic).

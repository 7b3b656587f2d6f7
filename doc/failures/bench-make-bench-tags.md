# Bench: make bench tagged schematic figures as extracted

`make bench` tagged every figure but the model's as extracted and dropped signoff's closing
line, which names the blocks simulated from their schematics. The transfer bench, which holds
the divider and capnull_ready as schematics, and rz_track, whose deck includes stage 2 and the
compensation itself, were both printed as extracted.

Fix: benches/netlist_source.py reads the closing line. A bench with a block named there is
schematic. On the extracted or configured netlists it reads the run folder that the line names,
as the datasheet does, and the bench is extracted only where every capnull block in it is drawn.
A missing or unread line prints the bench untagged, and make returns non-zero.

Runs: `make bench CORNER=tt_1v8_27 BENCH=transfer`, `BENCH=loopgain` and `BENCH="rz_track
adc_switch"`, with OUT set to a run folder (transfer, rz_track and adc_switch schematic,
loopgain extracted).

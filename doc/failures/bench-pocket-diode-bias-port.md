# Bench: pocket_diode stopped on the bias's enable port

The bias gained its en port (vdd vss en pb nb), but the pocket_diode bench still instantiated it
with four nodes. ngspice stopped with "Too few parameters for subcircuit type capnull_bias" and
the bench printed nothing.

Fix: en is tied to vdd, as in the other benches. The bench then gives the same junction
capacitance as before the enable circuits, 37.8 fF (ff_1v9_m40) to 63.8 fF (ss_1v7_105).

Runs: `signoff sim signoff/crossings/capnull_crossings.toml pocket_diode --corner NAME --samples
0 -j 1` at tt_1v8_27, before and after, and after at the four other sign-off corners (extracted
bias, schematic stage 2).

# Bench: the dip deck scaled its error by ready

The dip deck read its error as `abs(v(vout) - vbefore)*high` with `let high = v(ready) > half`.
Inside a `let`, ngspice reads `>` as a redirection of the command's output to a file named
half, so high was v(ready) itself and every error while ready was high came out multiplied by
the supply, 1.7 to 1.9 times too large. The figures of the deck before its rewrite (139.9 and
224.7 mV in a dip to 1.3 V, 22.7 and 49.4 mV to 1.45 V) carry that factor, and a run left a
file called half in its folder.

Fix: the deck compares with `gt`. A dip at ff_1v9_105 that read 12.08 mV now reads 7.24 mV,
the error at the instant where ready is just above half the supply.

Runs: `signoff sim` of the dip deck at the five corners, vin 0.15 and 0.7 V, dips to 1.3 and
1.45 V, before and after the change (schematic).

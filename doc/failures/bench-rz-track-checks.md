# Bench: rz_track printed figures after a failed check

The first rz_track deck tested its operating point with nested `if` blocks on vectors. A missing
vector made the test error out without setting the failure flag, so figures could still be
printed. The deck now sets a pass flag only when each check succeeds, and prints nothing
otherwise. A run with a dead bias printed no figure.

An `ac lin 2 10k 1meg` sweep also gave one point, so the vector index failed. The deck uses
`ac dec 1 10k 1meg` instead.

Seen in the rz_track bench's own runs while it was written (schematic).

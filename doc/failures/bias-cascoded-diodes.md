# Bias: start-up blind with cascoded diodes

A wide-swing version of the beta multiplier cascoded the nb and pb diodes too. In the
zero-current state nb then floated near 0.55 V with no path to ground, the start-up sense read
that as running, and the kick never fired.

Fix: only M2 and M3 are cascoded. M1 and M4 stay plain diodes, so nb and pb have a DC path
while the loop is off.

Found in the bias block's own transient test decks (schematic), which are not kept in the project.

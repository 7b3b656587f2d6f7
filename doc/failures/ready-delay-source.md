# Ready: the delay's source and capacitor

The delay was a 1/4 pfet from pb, about 1/32 of the 16/2 unit, into a 10/8 pfet MOS capacitor
referred to vdd, and ready rose 1.06 to 1.35 us after en (rewake bench, tdis = 50 ns,
schematic), against the 1.0 us of the ready-delay row.

The source's length did not match the unit's, and at W = 1 um its narrow-width threshold
differs from the 16 um unit's, so its share of the unit current moved with the corner. The
MOS capacitor leaves inversion as the delay node rises toward vdd less a threshold, which
happens earlier when cold, so its charge moved with temperature too.

Fix: the source is a 4/8 pfet, 1/16 of the unit at a width where it tracks, and the capacitor
is a 0.23 pF MIM to vss, which does not move with the supply or temperature. The delay from
the trip now scales with the unit current as the loop's settling does. With the bias at two
units and a 0.23 pF capacitor, ready rises 0.37 to 0.89 us after en over the five corners
(rewake and wake benches, extracted core and bias), and the ready error over 30 samples of the
wake bench at ss_1v7_m40 stays at or under 0.42 mV. The source still runs fast while pb is low
after the start-up kick, so the margin is thinnest at ff_1v9_m40, as signoff/pending lists.

# Enable: a 1 ns en-low pulse left the bias half down for a microsecond

With the cascode park in place, an en-low pulse of 1 ns at ss_1v7_m40 still left ready low for
1.65 us (rewake bench, tdis = 1 ns, vin 0.70 V, schematic). The pulse lifted rdyb only to
0.35 V, so the interlock stayed tripped, while the nb switch pulled nb from 0.715 to 0.46 V and
the pb switch lifted pb by 50 mV. The bias then took about 1 us to recover, stage 1 ran
throughout, and the ready delay's source, gated by pb, was starved. A 5 ns pulse did reset the
interlock, so some width in between gives a partial reset.

Fix: a new block, capnull_enable, stretches every disable. Its timing node is emptied within a
nanosecond of en falling and refilled by a 0.42/8 pfet once en is high, so the internal enable
follows en's fall at once and its rise about 27 ns later at ss_1v7_m40. Every disable then
resets the bias and the interlock completely, and the wake that follows is an ordinary one.
The same run gave a second wake like the first (ready 1.058 us after en against 1.080 us for
the power-up wake, before the delay was shortened), and 1 and 5 ns pulses at ss_1v7_m40,
ff_1v9_m40 and ff_1v9_105 did the same.

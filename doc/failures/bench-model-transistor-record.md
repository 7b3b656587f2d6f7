# Bench: transistor record refused as unevenly sampled

The first run of the model bench with the thd bench's channel on transistors stopped at
ss_1v7_m40 with "thd record at vout: record is not uniformly sampled". The same deck run by
`signoff sim` as the thd bench gave a clean record. signoff's runs set numdgt=10, and the
model bench's own folder sets only ngbehavior=hsa, so wrdata wrote eight digits and the steps
of 9.8 ns no longer looked equal.

Fix: the model bench puts `set numdgt=10` at the head of the taken-over deck's control block.
The record then gives the same SFDR as the thd bench's own run at 1.1 Vpp (80.52 dB at
ss_1v7_m40).

Runs: `signoff sim signoff/capnull.toml model --corner ss_1v7_m40 -j 2` before and after, and
`signoff sim signoff/capnull.toml thd --corner ss_1v7_m40 --at vpp=1.1 -j 2` (core and bias
extracted, divider, capnull_enable and capnull_ready as schematics).

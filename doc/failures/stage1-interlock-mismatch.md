# Stage 1: interlock trips inside the supply range under mismatch

With 30 mismatch samples at ss_1v7_m40 on the 100 us ramp, the tail turned on at 1.52 to 1.70 V
of supply. In samples 14, 16 and 21 the 50 mV droop at 1.7 V turned stage 1 off, so the output
fell to about 1 mV and ring_mv was 839 to 845 mV. Sample 21 also started in 10.87 us against 10
us. On the 1 us ramp the same three samples fell through the droop.

The cause is given in the Design Review of the Architecture (section 2, R1). The bias-good
detector was built of 1 to 3 um2 devices. It copied the Rz gate stack with its body at vss,
while Mz and Ma sit in an isolated p-well, so it asked about 100 mV more supply than Rz needs.

Fix: the detector is gone. The compensation now reports ready from the replica itself. A copy
of Mb senses the replica's own current against 1.5 bias units and trips at half of it, and a
switched half-size copy lowers the release to about a third (hysteresis). A first sense of half
Mb's width lost 31% of its current in sample 19 and never tripped, so the sense copies Mb whole.
After the fix, `signoff sim signoff/capnull.toml startup --corner ss_1v7_m40 --at tramp=1e-4
--samples 30` gives a tail-on supply of 1.47 to 1.54 V (sigma 12.9 mV), t_on_us of 1.56 to 4.36
and ring_mv of 2.61 to 3.70 in all 30 samples (schematic).

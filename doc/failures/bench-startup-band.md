# Bench: start-up band moved by offset

The startup bench took its 1% band about 0.85 V. A mismatch sample whose offset moves the output
by more than 8.5 mV never enters that band, and 5 of 30 samples at ss_1v7_m40 printed no t_on_us
in the Design Review of the Architecture (section 2, R1).

Fix: the band is 1% of the run's own final output, its average over the 2 us before the droop.
Over 30 samples at ss_1v7_m40 that final output spans 0.836 to 0.870 V, and every sample prints
t_on_us and ring_mv on both the 1 us and the 100 us ramp.

Seen in `signoff sim signoff/capnull.toml startup --corner ss_1v7_m40 --samples 30`, and with
`--at tramp=1e-4` (schematic).

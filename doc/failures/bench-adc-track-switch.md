# Bench: ADC load behind a dead zone

The benches first tracked the 2 pF through a 4/0.15 and 8/0.15 transmission gate. At ss_1v7_m40
its n and p thresholds add up to about the supply, so it is 44 to 64 kOhm in mid-range and the
capacitor lags vout. The Design Review of the Architecture (section 2, R7) measured -30.4 dB of
THD on the capacitor against -83.1 dB at vout.

Fix: the load is now the track switch of a sampling ADC, an nfet_01v8 of 8/0.15 whose gate the
ADC's bootstrap holds one supply above the input. It is 0.066 to 0.158 kOhm from 0.3 to 1.4 V at
every corner, worst at ss_1v7_105 and 1.4 V, so 2.25 pF settles to 0.1% in 2.5 ns behind it. The
thd and settle benches now read the capacitor too. It is at most 1.1 dB worse in THD (-82.6 dB
at ss_1v7_m40, the worst) and at most 0.35 ns later to settle (131.4 ns at ss_1v7_105).

Seen in `signoff sim signoff/capnull.toml adc_switch --corner NAME`, and in thd and settle, at all
five corners (schematic).

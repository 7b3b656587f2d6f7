# Ready: delay shorter than the settling

The first delay charged 0.4 pF from 1/8 of a bias unit (2/2 against the 16/2 unit). It ended
about 0.12 us after the trip, while vout needs about 0.15 us after it to come within 1 mV, so
ready rose with vout 2.1 to 5.3 mV short of its final value at vin 0.7 V (tt_1v8_27,
ss_1v7_m40 and ff_1v9_105).

Fix: the source became 1/4 (about 1/32 of the unit), which gave 0.45 to 0.52 us after the trip
and ready errors of 0.11 to 0.24 mV. Over 30 samples at ss_1v7_m40 the fresh review of the modes
then found the loop needing 0.20 to 0.49 us after the trip against a delay of 0.47 to 0.55 us,
with 0.998 mV of error in one sample. The capacitor was raised to 10/8 (0.67 pF), so the delay
ends about 1.5 times the slowest settling after the trip. Over 30 samples at ss_1v7_m40 the
ready error then read 0.584 mV at worst at vin 0.15 V and 0.541 mV at vin 0.7 V (extracted core
and bias), and ready_error_mismatch reads 0.613 mV at vin 0.15 V in the sign-off run of the
clean-clone CI.

Runs: `signoff sim signoff/capnull.toml wake --corner tt_1v8_27,ss_1v7_m40,ff_1v9_105
--schematic --at vin=0.15,0.7 --at tdis=5e-8` (schematic), the reviewer's 30 samples at
ss_1v7_m40 (schematic), `signoff run signoff/capnull.toml` before the wake bench had its
breakpoints (extracted core and bias), and the clean-clone CI.

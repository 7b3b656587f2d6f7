# Bench: the hold read on a fast ramp below any threshold

On the 1 us supply ramp the startup bench first read the highest vout from the start of the
ramp to the trip, and found 89 to 105 mV at ff_1v9_105, tt_1v8_27 and ss_1v7_m40. The peak lay
at 0.34 to 0.51 V of supply, where no device of the channel conducts and vout follows the ramp
through the junction and overlap capacitance of M7. From about 0.7 V the hold pulls vout down.

Fix: the row reads vout from 0.8 V of supply to the trip (hold_released_ramp), and the peak over
the whole ramp is printed beside it as vout_ramp_mv. A second change followed the hold: the
tail can now turn on within 0.3 us of the 90% mark, and the band's last crossing was then sought
only after that mark and sometimes fell just before it (one of 30 samples at fs_1v7_m40 printed
no t_on_us). It is sought over the whole ramp, and t_on_us is never negative.

Runs: `signoff sim` of a schematic copy of the startup bench at ss_1v7_m40, tt_1v8_27 and
ff_1v9_105, both ramps, and at fs_1v7_m40 with 30 samples (schematic).

# Bias: Rs halved by its length was not half the resistance

When the beta multiplier's loop went to two units, Rs was drawn at half its length (18.75 um
against 37.5 um). The fresh review of the change measured the unit current 3.2 to 3.9% low at
every corner (4.924 against 5.116 uA at tt_1v8_27, 3.481 against 3.620 uA at ss_1v7_m40,
schematic), and the follower's unity-gain frequency about 4% low (24.56 against 25.64 MHz at
ss_1v7_m40, vcm 0.3 V), half the margin that ugf_mismatch had.

Cause: res_high_po has a head resistance at each end and an effective length of l + 0.247 um,
so its resistance is not proportional to l.

Fix: Rs is 18.17 um long. A deck with the two biases side by side, each mirrored into a 16/2
pfet at 0.9 V (plain ngspice with the kit's tt, ss and ff cards), gives 5.290 against 5.278 uA
at tt, 5.454 against 5.442 uA at ss and 5.153 against 5.140 uA at ff for 18.15 um, and
5.271, 5.434 and 5.135 uA for 18.2 um, so 18.17 um matches the one-unit loop within 0.1%.

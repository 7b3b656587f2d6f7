# Compensation: phase margin at the low-passive crossing

At ss_1v7_m40 with the res_high_po and MIM corners low, the follower's phase margin was 53.6 deg
at vcm 0.3 V against the 55 deg row (extracted core and bias, `make crossings`). The low Rs
raises the constant-gm current, so the unity-gain frequency reaches 41 MHz, while the low MIM
corner shrinks Cc against the 2.5 pF load, and the output pole and the mirror doublet stay
where they were.

A larger Cc alone would raise the margin there, but the unity-gain frequency falls with it
where it is already lowest: 5% more Cc takes the 30-sample minimum at ss_1v7_105 from 20.5 to
about 19.5 MHz. A larger Rz (18 Mz fingers) adds a left-half-plane zero, but takes rz_gm6 at
ff_1v7_105 from 1.187 to about 1.25, the row's limit. The attempts below were run on the
schematic at that corner with `signoff sim` of scratch configurations under build/.

| Attempt                                            | Phase margin | Other effect                             |
|----------------------------------------------------|--------------|------------------------------------------|
| Mirror loads 12.9/1 in one finger                  | 54.9 deg     | offset sigma 2.83 mV at tt_1v8_27        |
| Mirror loads 19.2/1.5, same W/L                    | 48.4 deg     | mirror pole pulled down by the gate area |
| Mirror loads 12.9/1 in four fingers                | 54.2 deg     | kept, for the ABBA common centroid       |
| Stage 2 at 1.3 times (M6 130 um, 47 load units)    | 56.4 deg     | 59.7 deg at ff_1v9_m40                   |
| Stage 2 at 1.6 times, Cc 22.1 um in place of 22.7  | 56.4 deg     | unity-gain frequency 5% higher           |

Fix: the last attempt. M6 is 160/0.3, M7 58 bias units (290 uA), Mz 31 fingers and Cc 1.0 pF.
The output pole moves up with gm6, which buys both the margin and a smaller Cc. With the core
and bias extracted, `make crossings` gives 55.7 deg at that corner, and the sign-off run gives
58.6 deg at ff_1v9_m40 and 23.5 MHz at ss_1v7_m40, the worst corners. The channel draws
0.416 mA at tt_1v8_27.

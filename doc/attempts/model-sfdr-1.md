# Model SFDR, Attempt 1: Stage 2's Even-Order Term

The model's SFDR stood 8 to 17 dB above the transistors' in the channel, because the model had
no even-order term and the transistors' distortion at full swing is second order. The model
bench fits stage 2's inverse DC transfer about 0.85 V with a cubic, and the even term of that
fit had been dropped.

## 1 Change

Stage 2's output current becomes (x + a2 x^2 + a3 x^3)/r2, with a2 = p2/p1 of the same fit
(out1 = v1q + p1 x + p2 x^2 + p3 x^3, x = vout - 0.85 V, over 0.3 to 1.4 V). The fit gives a2
of -0.172 to -0.285 1/V over the corners. The model bench also runs the thd bench's channel on
transistors at 1.1 Vpp and 100 kHz and prints both SFDRs and their difference.

## 2 Result

The table gives the SFDR of the model (64k-point record) and of the transistors (the thd
bench's 4096-point record), each the worse of vout and the sampling capacitor, at 1.1 Vpp and
100 kHz. Every spur is the second harmonic.

| Corner     | a2 (1/V) | Model    | Transistors | Error    |
|------------|----------|----------|-------------|----------|
| tt_1v8_27  | -0.222   | 96.42 dB | 85.95 dB    | 10.47 dB |
| ss_1v7_m40 | -0.172   | 97.37 dB | 80.53 dB    | 16.84 dB |
| ss_1v7_105 | -0.237   | 93.80 dB | 85.36 dB    | 8.44 dB  |
| ff_1v9_m40 | -0.193   | 99.55 dB | 88.39 dB    | 11.16 dB |
| ff_1v9_105 | -0.285   | 94.86 dB | 84.31 dB    | 10.55 dB |

The row model_sfdr_error (3 dB) is missed at every corner. Stage 2's curve is real but the loop
gain at 200 kHz suppresses it to -94 to -100 dBc, so the transistors' second harmonic must come
from a source that the loop does not suppress. a2 stays in the model.

Run: `signoff sim signoff/capnull.toml model --corner tt_1v8_27,ss_1v7_m40,ss_1v7_105,ff_1v9_m40,ff_1v9_105 -j 2`
(model against the channel with the core and bias extracted and the divider, capnull_enable
and capnull_ready as schematics).

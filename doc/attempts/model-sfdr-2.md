# Model SFDR, Attempt 2: gm1 over the Input Common Mode

At 100 kHz the loop is an integrator, so stage 1 carries a differential input of Cc dvout/dt
over gm1 (1.5 to 2.0 mV at 1.1 Vpp). The input common mode swings 0.55 Vpp with the signal. If
gm1 follows the common mode, that differential input is modulated at the signal frequency and
leaves a second harmonic at the input, where the loop cannot suppress it.

## 1 Measurement

Stage 1 alone, with out1 held at v1q and its own bias, is driven differentially at 1 kHz at
twelve input levels from 0.15 to 0.70 V. A line through gm1 gives kcm, its change per volt
over gm1 at the level of the card. The supply current of the stage does not change with the
common mode, so the tanh limit isl stays fixed. The model's stage 1 becomes
isl tanh(gm1 (1 + kcm (vic - vicm)) vd / isl), with vic the mean of inp and inn.

## 2 Result

kcm is -0.050 to -0.082 1/V. The table gives the SFDRs as in attempt 1.

| Corner     | kcm (1/V) | Model    | Transistors | Error   |
|------------|-----------|----------|-------------|---------|
| tt_1v8_27  | -0.0633   | 87.50 dB | 85.95 dB    | 1.56 dB |
| ss_1v7_m40 | -0.0820   | 81.99 dB | 80.53 dB    | 1.46 dB |
| ss_1v7_105 | -0.0501   | 87.74 dB | 85.36 dB    | 2.38 dB |
| ff_1v9_m40 | -0.0609   | 90.35 dB | 88.39 dB    | 1.96 dB |
| ff_1v9_105 | -0.0572   | 92.45 dB | 84.31 dB    | 8.14 dB |

Four corners meet the row and ff_1v9_105 misses it. With the source resistance of the
transistors' thd deck cut from 10 kOhm to 1 Ohm, their second harmonic at ff_1v9_105 fell from
-84.3 to -92.7 dBc, the model's -93.1 dBc. The missing term is the input current through the
source. Stage 1 alone gives a capacitance at inp that falls from 136 to 104 fF over the input
range at ff_1v9_105, where the replica xm1r leaves triode, against 96 to 105 fF at tt_1v8_27.
Adopted, with ff_1v9_105 open.

Runs:
- `signoff sim signoff/capnull.toml model --corner tt_1v8_27,ss_1v7_m40,ss_1v7_105,ff_1v9_m40,ff_1v9_105 -j 2`
  (kcm then from a DC sweep of the common mode, which gave the same kcm within 0.1% at
  ff_1v9_105 as the AC drive at twelve levels that the bench now uses)
- the model bench's transistor deck thd_transistors.sp at ff_1v9_105 with plain ngspice and
  the run folder's .spiceinit, at 10 kOhm and 1 Ohm of source resistance
- stage 1 alone at 1 MHz and twelve input levels, plain ngspice, in the same folder

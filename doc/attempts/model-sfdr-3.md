# Model SFDR, Attempt 3: Input Capacitances

Attempt 2 left ff_1v9_105 8.14 dB apart, and traced it to the input current through the
10 kOhm source.

## 1 Change

Stage 1 alone is driven in common mode at 1 MHz at the twelve levels of attempt 2, and the
current into each input gives its capacitance. A quadratic through each gives c (1 + k y + h y^2)
with y = v - vicm, and the model carries the charge c (y + k y^2/2 + h y^3/3) from inp and from
inn to vss. cinp is 96 to 113 fF and cinn 71 to 79 fF. k is 0.10 to 0.16 1/V at both inputs,
but -0.575 1/V at inp at ff_1v9_105.

## 2 Result

The table gives the SFDRs as in attempt 1.

| Corner     | Model    | Transistors | Error   |
|------------|----------|-------------|---------|
| tt_1v8_27  | 89.73 dB | 85.95 dB    | 3.78 dB |
| ss_1v7_m40 | 83.67 dB | 80.53 dB    | 3.15 dB |
| ss_1v7_105 | 91.62 dB | 85.36 dB    | 6.26 dB |
| ff_1v9_m40 | 92.33 dB | 88.39 dB    | 3.94 dB |
| ff_1v9_105 | 86.11 dB | 84.31 dB    | 1.79 dB |

ff_1v9_105 now meets the row, and the four others miss it. The second harmonic was resolved
into its part in phase with the cos 2wt line of a static curve and its part in quadrature,
each over the fundamental. At tt_1v8_27 the transistors give 3.6e-5 in phase and -3.2e-5 in
quadrature, the model 0.2e-5 and -3.0e-5. The model's quadrature part is right, and an
in-phase part is missing. The same channel with the schematic core gives 1.8e-5 in phase, and
with stage 1 on a bias of its own 0.5e-5. Most of the missing part therefore comes from vout
coupling into the shared pb line (through M7 and the core's wiring), which moves stage 1's tail
and cascodes. Every block bench has its own bias and the model has no bias port, so it has no
such path. In attempt 2 the missing input capacitance and the missing pb path roughly cancel
at four corners.

Not adopted. A model of the pb path needs a bias port, the coupling of vout into pb measured on
stage 2 and the compensation, the bias's own impedance, and stage 1's response to pb. It is
not built.

Runs:
- `signoff sim signoff/capnull.toml model --corner tt_1v8_27,ss_1v7_m40,ss_1v7_105,ff_1v9_m40,ff_1v9_105 -j 2`
  with the bench and model/capnull.va carrying the input charges (not kept)
- thd_transistors.sp of the tt_1v8_27 folder with plain ngspice, flattened onto the schematic
  stages, once with the shared bias and once with a second capnull_bias for stage 1

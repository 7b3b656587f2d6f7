# Bench: false points in stage 2's DC sweep

After the bias gained its enable switches and the 5/2.5 nb unit, the model bench fitted a cubic
of 6.8 1/V^2 to stage 2 at ss_1v7_m40 and -4.2 1/V^2 at ff_1v9_m40, against 0.22 to 0.39 before.
The model's SFDR fell to 73.1 dB at ss_1v7_m40, and its linearity sweep at ff_1v9_m40 latched
with a gain of 17.6. Stage 2 itself had not changed. Its DC sweep held points far off the
servo's balance: out1 at 1.6 kV near 0.4 V out at ss_1v7_m40, a false root of the 1e8
transresistance, and at ff_1v9_105 five lone points with out1 near 0.24 V and 0.42 mA left in
the servo, where Newton had fallen back to gmin stepping and stopped off the solution.

Fix: the servo's output is bounded to the supply by a tanh of the same gain, and the sweep also
writes the servo's current. Points at which that current exceeds a thousandth of the stage's
are dropped, up to a twentieth of the sweep, and the bench says how many. More than that fails
the run. The cubic is back at 0.240 1/V^2 at ss_1v7_m40, and `make sweeps` meets gain and
linearity at every corner.

Runs: the stage-2 deck of the model bench's ss_1v7_m40 and ff_1v9_105 folders with plain
ngspice and their .spiceinit, and `make sweeps` (`python3 model/sweeps.py`) before and after
(model, on block benches of the schematic stages and the extracted bias).

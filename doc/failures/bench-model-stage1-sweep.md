# Bench: stage 1's common-mode sweep in gmin stepping

gm1 over the input range was first read from two DC sweeps of the common mode in the stage1
deck, one with +1 mV and one with -1 mV of differential input. Every point of those sweeps went
to gmin stepping, and the deck took 24 to 29 s instead of 1.5 s. The steered copies of the
stage in the same deck, each with one side of its pair cut off, were the cause. A deck with
stage 1 alone still sent 69 to all 112 of its points to gmin stepping at four corners (about
6 s a run, three runs a corner), and none at ss_1v7_m40.

Fix: gm1 has its own deck (benches/model/stage1_cm.sp) with one stage and one bias, and reads
it from a 1 kHz AC run at each of twelve input levels, each from its own operating point. That
takes 1.6 s at ff_1v9_105, and kcm agrees with the DC sweeps' within 0.1% there (-0.05722
against -0.05723 1/V).

Runs: the stage1 deck of the model bench's ss_1v7_m40 folder, and the stage1_cm deck of its
ff_1v9_105 folder, with plain ngspice and the run folders' .spiceinit (schematic stage 1,
extracted bias).

# Stage 1: output hold too weak in a brown-out

The first hold was a pfet of 1/0.15 from vdd to out1, gated by rzok. In the wake bench's
brown-out at ss_1v7_m40 (vin 0.7 V, supply falling 0.06 V/us to 1.2 V), vout stayed at 1.41 V
until the interlock released at 1.41 V of supply and then took 60 ns to fall below 0.1 V, so
vout read 0.16 to 0.30 V 50 ns after the release. While out1 rises, M6 pulls vout down and Cc
pulls out1 back, so the hold must carry Cc times the output's slew, and 1/0.15 gave about
65 uA at ss_1v7_m40 against the 35 uA of the fold sink on out1.

Fix: the hold was widened to 4/0.15, which brought vout below 0.1 V within 21 ns of the release
and the highest vout 50 ns after it to 2.1 to 14.9 mV over the five corners. The fresh review
of the modes then found that 4/0.15 leaked 89 nA into out1 at ff_1v9_105, about 0.36 mV of
offset, so the hold is now 8/0.5, which leaks 0.015 nA there and keeps the hold within its
50 ns.

Runs: `signoff sim signoff/capnull.toml wake --corner tt_1v8_27,ss_1v7_m40,ff_1v9_105
--schematic --at vin=0.15,0.7 --at tdis=5e-8` before and after each change (schematic), and an
operating point of a lone copy of the hold at ff_1v9_105 (schematic).

# Ready: output pfets leak while disabled

While the channel is disabled, late and ready are low, so the second delay inverter's pfet xd2p
(0.84/0.15) and the output pfet xop (2/0.15) are off with the full supply across them. At
ff_1v9_105 the 0.15 um pfet leaks about 90 nA per um of width, and the two drew 65 nA and 166 nA
of the channel's 238 nA (operating point with en low, schematic channel).

A single pfet at 0.25 um leaks 0.014 nA per um at ff_1v9_105 and keeps 60% of the drive of the
0.15 um device at ss_1v7_m40. A stack of two 0.15 um pfets still leaks 3 nA per um at half the
drive. These figures come from one device with its source at the supply and its drain at vss
(off, ff_1v9_105) or at half the supply (on, ss_1v7_m40), from the kit models.

Fix: both pfets are 0.25 um long. xop became 3.4/0.25, so it keeps the drive of the 2/0.15 into
the 50 fF load. xd2p kept its width at 0.84/0.25. Widened to 1.4/0.25 it made ready 5.3 ns later
at ss_1v7_m40 (3.3 ns at 0.84/0.25), because early falls slowly through xd1n. Every other device
of capnull_ready leaks under 0.05 nA while disabled, including the delay devices.

The table below gives the channel's supply current with en low before and after the change. The
wake bench reads it over the last quarter of the disable, with the core and the bias extracted
and capnull_ready as a schematic. The 20 us disable reads more than the operating point because
the current is still falling after the 50 ns en pulse in its middle (14 nA at 1 to 3 us after it
and 10.6 nA at 7 to 10 us, ff_1v9_105).

| Corner | Run | Before | After |
|---|---|---|---|
| ff_1v9_105 | Operating point, schematic channel | 238.2 nA | 6.7 nA |
| ff_1v9_105 | Operating point, extracted core and bias | 236.6 nA | 5.1 nA |
| ff_1v9_105 | Wake bench, 20 us disable | 242.5 nA | 11.0 nA |
| ff_1v9_105 | Wake bench, 1 ms disable | 237 nA (clean-clone CI) | 5.1 nA |
| ss_1v7_105 | Operating point, extracted core and bias | 6.3 nA | 1.3 nA |
| ss_1v7_105 | Wake bench, 20 us disable | 12.5 nA | 7.6 nA |
| tt_1v8_27 | Operating point, extracted core and bias | 0.95 nA | 0.29 nA |
| tt_1v8_27 | Wake bench, 20 us disable | 6.2 nA | 5.5 nA |

ready's timing after a 20 us disable is given in the next table, from the wake bench at vin
0.7 V with its record switched on (1 ns steps). The delay is taken from en at 50% to ready at
50%, and the edge from 10% to 90% of ready into 50 fF. ready still swings to the supply. After a
5 ns disable ready returns 0.95 us after en at ss_1v7_m40, as before the change.

| Corner | Delay before | Delay after | Edge before | Edge after |
|---|---|---|---|---|
| ss_1v7_m40 | 1.1011 us | 1.1044 us | 0.63 ns | 0.51 ns |
| ss_1v7_105 | 1.3625 us | 1.3648 us | 0.85 ns | 0.46 ns |

After the change the largest leakage at ff_1v9_105 lies outside capnull_ready. The bias's
start-up switch xm6en (0.42/0.15 pfet, 0.96 V across it) passes 3.2 nA through xm6 into the kick
hold, and the drain junction of M7 in stage 2 leaks 1.6 nA (with its GIDL) into vout, which M6
sinks (schematic figures). Neither reaches 5 nA.

Runs: operating points of the channel with en low at ff_1v9_105, ss_1v7_105 and tt_1v8_27
(schematic channel, and extracted core and bias), `signoff sim signoff/capnull.toml wake` at
each corner with vin=0.7 and tdis=2e-5 (trace=1 at the two slow corners), tdis=1e-3 at
ff_1v9_105 and tdis=5e-9 at ss_1v7_m40 and ff_1v9_105, all before and after the change except
the 1 ms disable.

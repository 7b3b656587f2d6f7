# capnull at the Crossings of its Corner Ranges

The sign-off corners tie process, supply, temperature and the passive corner together in the
sense that hurts each. Sections 2 to 8 record the runs of the channel before its cascode-bias
park, its minimum disable time and its two-unit bias loop. Section 9 records the rerun of
`make crossings` on the channel as it now stands. The crossings pull them apart: a slow process at the cold end, a fast
process hot at the low supply, and the res_high_po and MIM corner set against the
transistors. Each block's shortest bench is run once at each crossing by `make crossings`,
outside CI, and every transistor's saturation margin is read at both ends of the input range.

## 1 Corners

The crossing corners are defined twice under signoff/crossings/, where CI does not look.
capnull_crossings.toml includes the sign-off configuration, so its benches simulate the
extracted core and bias. capnull_margins.toml lists the blocks as schematics, because the
saturation probes name each device by its schematic instance. The table lists the corners.

| Corner            | Process | Supply | Temperature | res and cap | Crossing                         |
|-------------------|---------|--------|-------------|-------------|----------------------------------|
| ss_1v7_m40        | ss      | 1.7 V  | -40 C       | high        | slow and cold (sign-off corner)  |
| ff_1v7_105        | ff      | 1.7 V  | 105 C       | low         | fast and hot at the low supply   |
| ss_1v7_105_rclow  | ss      | 1.7 V  | 105 C       | low         | slow transistors, low passives   |
| ss_1v7_m40_rclow  | ss      | 1.7 V  | -40 C       | low         | slow transistors, low passives   |
| ff_1v9_m40_rchigh | ff      | 1.9 V  | -40 C       | high        | fast transistors, high passives  |
| ff_1v9_105_rchigh | ff      | 1.9 V  | 105 C       | high        | fast transistors, high passives  |
| fs_1v7_m40        | fs      | 1.7 V  | -40 C       | typical     | fast nfet, slow pfet, cold       |
| sf_1v7_m40        | sf      | 1.7 V  | -40 C       | typical     | slow nfet, fast pfet, cold       |

The constant-gm unit current scales as 1/Rs², so the low resistor corner raises every current
in the channel. At ss_1v7_105_rclow the unit is 7.8 uA against 5.0 uA at tt_1v8_27 (op_margin,
schematic), and the cascoded branches have the least headroom there.

## 2 Saturation Margin

The op_margin bench holds the whole channel (with its ADC switch and 2 pF load, fed through
10 kOhm) at vin 0.15 and 0.70 V and prints Vds, Vdsat and Id of every fet. The margin of a
device is |Vds| - |Vdsat|. Its probe lines are typed out from the netlist by
`benches/op_margin.py --probes`, and the post script refuses a run in which a device of the
netlist has no record. Devices that are meant to leave saturation are printed and kept out of
the worst margin: the start-up devices of the bias, the interlock clamp and switch, the
triode Rz, the ready comparator with its gate capacitor, and the inverter.

The table gives the worst device of each block at vin 0.15 / 0.70 V, on the schematic, from
`make crossings`.

| Corner            | bias              | stage1                          | stage2                    | comp            |
|-------------------|-------------------|---------------------------------|---------------------------|-----------------|
| ss_1v7_m40        | xm2a +0.107 V     | xloada +0.053 V                 | xm6 +0.247 / xm7 +0.200 V | xmr +0.088 V    |
| ff_1v7_105        | xm10 +0.142 V     | xm1r -0.049 / xsinka +0.099 V   | xm6 +0.198 / xm7 +0.127 V | xmr +0.150 V    |
| ss_1v7_105_rclow  | xm2ca +0.070 V    | xm1r +0.073 / xbiaspsnk +0.071 V | xm6 +0.193 / xm7 +0.119 V | xmr +0.054 V    |
| ss_1v7_m40_rclow  | xm2ca +0.124 V    | xloada +0.063 / +0.064 V        | xm6 +0.241 / xm7 +0.183 V | xmr +0.032 V    |
| ff_1v9_m40_rchigh | xm2a +0.084 V     | xsinka +0.056 V                 | xm6 +0.249 / xm7 +0.404 V | xmr +0.369 V    |
| ff_1v9_105_rchigh | xm2a +0.133 V     | xm1r -0.157 / xsinka +0.072 V   | xm6 +0.208 / xm7 +0.354 V | xmr +0.433 V    |

The pair replica xm1r of stage 1 drops into triode at vin 0.15 V at the hot fast corners by
design. The tail reference then runs as a plain diode, where the tail has room to spare. Every
other device of the signal path keeps at least +0.053 V, after the mirror loads were widened
to 18.2/1 with the biasp diode at l = 5.5 (Stage 1 Headroom, Attempt 1). The replica pfet xmr of
the compensation keeps +0.032 V at ss_1v7_m40_rclow. It sets the Rz gate, not the signal, and
more room for it is the subject of the interlock's Rz row (section 6). The enable switches, the
hold, the interlock's reset and capnull_ready are logic or switches and are listed apart in each
run. The output error against twice the input stays within 1.3 mV at every crossing.

## 3 Block Benches

The table gives the channel gain (transfer), the follower's phase margin and unity-gain
frequency into 2.5 pF at vcm 0.3 / 0.7 V (loopgain), the start-up time on the 1 us / 100 us
supply ramps with the ring through the 50 mV droop (startup), and the settling of a 0.5 V
output step to 0.1% (settle). Every figure comes from the benches of `make crossings`, run on
2026-12-25 with the core and the bias extracted (the divider and capnull_ready are
schematics), as `signoff sim signoff/crossings/capnull_crossings.toml BENCH --corner <the six
corners> --samples 0`.

| Corner            | Gain   | PM (deg)        | UGF (MHz)     | Start-up (us) | Ring (mV) | Settling (ns) |
|-------------------|--------|-----------------|---------------|---------------|-----------|---------------|
| ss_1v7_m40        | 1.9999 | 62.8 / 63.1     | 24.2 / 23.7   | 0.36 / 0.00   | 2.4       | 123           |
| ff_1v7_105        | 1.9998 | 61.5 / 61.3     | 37.4 / 37.3   | 0.21 / 0.00   | 1.9       | 69            |
| ss_1v7_105_rclow  | 1.9998 | 58.6 / 58.4     | 42.1 / 42.1   | 0.33 / 0.00   | 1.8       | 65            |
| ss_1v7_m40_rclow  | 1.9999 | 55.2 / 55.7     | 43.2 / 42.5   | 0.35 / 0.75   | 1.6       | 63            |
| ff_1v9_m40_rchigh | 1.9999 | 64.4 / 64.5     | 22.5 / 22.1   | 0.15 / 0.00   | 2.6       | 130           |
| ff_1v9_105_rchigh | 1.9998 | 67.3 / 67.2     | 21.3 / 21.1   | 0.14 / 0.00   | 2.5       | 135           |

These rows are met at every crossing. The narrowest is the follower's phase margin at
ss_1v7_m40_rclow, 55.2 deg, where the low Rs raises the unity-gain frequency to 43 MHz while
the low MIM corner shrinks Cc. It first missed at 53.6 deg, and stage 2 was enlarged for it, as
the failure note on the crossing phase margin records. The quieter fold sinks, the wider
mirror loads and the out1 hold took it from 55.7 to 55.2 deg. The rows of the modes and of
supply rejection at the crossings are in section 8.

## 4 Rz Tracking

The rz_track bench compares the replica-biased MOS Rz with a fixed poly Rz, sized for 1/gm6 at
tt_1v8_27, by Rz times gm6 at vout 0.3, 0.85 and 1.4 V. It measures the schematic stage 2 and
compensation on the extracted bias. The project's row asks for 0.8 to 1.25 with the MOS Rz.

| Corner            | MOS Rz x gm6 (0.3 / 0.85 / 1.4 V) | Poly Rz x gm6 (0.3 / 0.85 / 1.4 V) |
|-------------------|-----------------------------------|------------------------------------|
| ss_1v7_m40        | 1.039 / 0.943 / 0.861             | 0.957 / 0.956 / 0.942              |
| ff_1v7_105        | 1.214 / 1.141 / 1.067             | 1.027 / 1.037 / 1.024              |
| ss_1v7_105_rclow  | 1.200 / 1.142 / 1.077             | 1.061 / 1.075 / 1.062              |
| ss_1v7_m40_rclow  | 1.152 / 1.063 / 0.982             | 0.998 / 1.001 / 0.989              |
| ff_1v9_m40_rchigh | 1.115 / 0.995 / 0.900             | 0.926 / 0.924 / 0.913              |
| ff_1v9_105_rchigh | 1.106 / 1.023 / 0.955             | 0.987 / 0.991 / 0.981              |

The row is met at every crossing. The poly Rz stays nearer 1 at most points, because the bias
is constant-gm on a res_high_po Rs, so gm6 follows 1/R of the same poly and a poly Rz follows
with it. The MOS Rz is nearer 1 at 2 of the 18 points (ss_1v7_m40 at 0.3 V and ff_1v9_m40_rchigh at
0.85 V). Its value falls by 0.12 to 0.22 from 0.3 to
1.4 V out at each corner, as M6's channel-length modulation moves gm6.

## 5 Mended

Faults found at the crossings and mended are kept in doc/failures. The figures in the table
were measured before each fix, by op_margin, settle and rz_track on the schematic, and the
phase margin by loopgain with the core and bias extracted.

| Fault                                                   | Block  | Failure note                     |
|---------------------------------------------------------|--------|----------------------------------|
| pcas sink xm10 in triode (-0.375 V at ss_1v7_105_rclow) | bias   | bias-pcas-sink-triode            |
| K-side cascodes xm2ca..d at -0.066 V                    | bias   | bias-cascode-gate-high           |
| Mirror loads and mirror-side cascode out of saturation, settling 416 ns | stage1 | stage1-mirror-load-headroom |
| biasp sink xbiaspsnk at +0.037 V                        | stage1 | stage1-biasp-sink-edge           |
| rz_track servo with no figure at one crossing           | bench  | bench-rz-track-servo-crossing    |
| Follower phase margin 53.6 deg at ss_1v7_m40_rclow      | stage2 | comp-crossing-phase-margin       |

`make crossings` returns non-zero while a row is missed at a crossing. In its last run
(2026-12-25) it returned zero.

## 6 Start-up Interlock

Stage 1's tail is held off until the ready comparator of the compensation trips, once the
replica of stage 2 carries half of its 15 uA. Two project rows bound that trip, each over 30
fixed-seed samples on the 100 us supply ramp. interlock_trip asks that the tail turn on at
1.60 V of supply or below (startup.vdd_tail_on, at ss_1v7_m40). interlock_rz asks that Rz times
gm6 be at most 1.25 at the trip, so that stage 1 never runs before Rz is within its tracking
band. The sign-off runs it at ss_1v7_m40, and the crossings at fs_1v7_m40 and sf_1v7_m40.

The rz_track bench gives the second figure when its parameter trip is 1. Its supply then ramps
from zero at the startup bench's rate, the trip is the supply at which the compensation's own
ready crosses half the supply, and the operating point and the AC analysis are repeated at that
supply. The replica, the comparator and Mz are therefore those of one sample. Stage 2 and the
compensation are schematics there and the bias is extracted. A run in which ready never rises,
or whose operating point fails the bench's checks, prints no figure, and the row reads "not
measured". Read this way, the nominal trip lies 3 to 7 mV below the startup bench's tail-on
supply at each sign-off corner, since the tail follows ready through its clamp and its own
gate. The ramp reaches the corner's supply in 100 us, so it is faster at 1.9 V.

The first table gives the tail-on supply from the startup bench (extracted core and bias,
schematic divider), the trip from rz_track, and Rz times gm6 at the trip at 0.3 and 0.85 V out,
over all five sign-off corners and the two crossings, on the channel before its enable, hold and
ready circuits and before the nb unit became 5/2.5. Each range covers 30 samples. Where the
tail-on supply has one value, it is the nominal sample alone.

| Corner      | Tail on (V)     | Trip, rz_track (V) | Rz x gm6, 0.3 V | Rz x gm6, 0.85 V |
|-------------|-----------------|--------------------|-----------------|------------------|
| tt_1v8_27   | 1.415           | 1.381 to 1.438     | 2.04 to 3.69    | 1.83 to 3.25     |
| ss_1v7_m40  | 1.480 to 1.516  | 1.467 to 1.521     | 1.73 to 3.51    | 1.52 to 2.97     |
| ss_1v7_105  | 1.372           | 1.341 to 1.396     | 2.03 to 3.27    | 1.84 to 2.92     |
| ff_1v9_m40  | 1.460           | 1.424 to 1.483     | 2.05 to 4.25    | 1.81 to 3.59     |
| ff_1v9_105  | 1.343           | 1.307 to 1.368     | 2.32 to 3.81    | 2.11 to 3.38     |
| fs_1v7_m40  | 1.520 to 1.556  | 1.511 to 1.564     | 1.74 to 3.48    | 1.55 to 2.99     |
| sf_1v7_m40  | 1.381 to 1.426  | 1.343 to 1.429     | 2.04 to 4.61    | 1.80 to 3.81     |

The runs were the following.

```
signoff sim signoff/capnull.toml startup --corner ss_1v7_m40 --at tramp=1e-4 --samples 30 -j 2
signoff sim signoff/capnull.toml startup --corner tt_1v8_27,ss_1v7_105,ff_1v9_m40,ff_1v9_105 --at tramp=1e-4 --samples 0 -j 2
signoff sim signoff/crossings/capnull_crossings.toml startup --corner fs_1v7_m40,sf_1v7_m40 --at tramp=1e-4 --samples 30 -j 2
signoff sim signoff/capnull.toml rz_track --corner tt_1v8_27,ss_1v7_m40,ss_1v7_105,ff_1v9_m40,ff_1v9_105 --at trip=1 --at vout=0.3,0.85 --samples 30 -j 2
signoff sim signoff/crossings/capnull_crossings.toml rz_track --corner fs_1v7_m40,sf_1v7_m40 --at trip=1 --at vout=0.3,0.85 --samples 30 -j 2
```

interlock_trip is met, by 44 mV at fs_1v7_m40, where the trip is highest. interlock_rz is missed
at every corner: 1.52 to 4.61 against 1.25. At 0.3 V out at fs_1v7_m40 and sf_1v7_m40, one
sample each lost the out1 servo at the trip and printed no figure. The nominal sample at
ss_1v7_m40 shows why the row misses. With the supply held (trip 0, `--at vdd=...`), Rz times
gm6 at 0.85 V out is 1.90 at 1.50 V, 1.28 at 1.55 V, 1.03 at 1.60 V and 0.96 at 1.65 V, while
the comparator trips at 1.494 V. Its replica pfet is then in triode with 38 mV across it, and
Mz sits so near its threshold that the mismatch of a few devices spreads the figure by a
factor of two.

A larger pull-up on rdyb makes the comparator wait for more of the replica's current, so it
raises Rz's drive at the trip and the trip itself. The attempts below were run with a scratch
copy of the compensation (only the width of xpull changed), by `signoff sim
signoff/crossings/capnull_crossings.toml rz_track --corner ss_1v7_m40,fs_1v7_m40,sf_1v7_m40
--at trip=1 --at vout=0.3,0.85 --samples 30 -j 2`. Each range covers both output levels.

| Pull-up (bias units) | Trip at ss_1v7_m40 (V) | Trip at fs_1v7_m40 (V) | Rz x gm6 at ss_1v7_m40 | Rz x gm6 at sf_1v7_m40 |
|----------------------|------------------------|------------------------|------------------------|------------------------|
| 1.5 (as drawn)       | 1.467 to 1.521         | 1.511 to 1.564         | 1.52 to 3.51           | 1.80 to 4.61           |
| 2.0                  | 1.503 to 1.567         | 1.545 to 1.610         | 1.11 to 2.27           | 1.27 to 2.74           |
| 2.25                 | 1.520 to 1.593         | 1.562 to 1.636         | 0.98 to 1.92           | 1.12 to 2.27           |
| 2.5                  | 1.535 to 1.677         | 1.579 to 1.695         | 0.89 to 1.68           | 1.02 to 1.95           |

No size holds both rows. The trip at fs_1v7_m40 passes 1.60 V before Rz times gm6 at
ss_1v7_m40 comes under 1.25, and the trip's own spread grows as the replica nears saturation.
The failure note on the interlock's Rz at its trip gives the cause and the options.

The same runs at the crossings were repeated on the channel as it stands, with its enable
circuits, the output hold, the 0.25 pF capacitor on rdyb and the 5/2.5 nb unit, by the
interlock part of `make crossings` (`signoff sim signoff/crossings/capnull_crossings.toml
startup rz_track --corner fs_1v7_m40,sf_1v7_m40 --samples 30`). The table gives them, over 30
samples each.

| Corner     | Tail on (V)    | Trip, rz_track (V) | Rz x gm6, 0.3 V | Rz x gm6, 0.85 V |
|------------|----------------|--------------------|-----------------|------------------|
| fs_1v7_m40 | 1.513 to 1.567 | 1.515 to 1.561     | no figure in 1 of 30 samples | 1.60 to 2.60 |
| sf_1v7_m40 | 1.364 to 1.440 | 1.363 to 1.428     | 2.14 to 3.79    | 1.86 to 3.20     |

interlock_trip holds at fs_1v7_m40 by 33 mV. interlock_rz is missed at both crossings as at the
sign-off corner.

## 7 Phase Margin under Mismatch and the Pocket Junction

The project row pm_mismatch asks for at least 55 deg of follower phase margin into 2.5 pF, at
vcm 0.3 and 0.7 V, in each of 30 fixed-seed samples at ff_1v9_m40, the corner of the lowest
margin. With the core and bias extracted and before the enable circuits, it was met with 56.2
to 60.8 deg at 0.3 V and 56.4 to 61.0 deg at 0.7 V (sigma 1.23 to 1.24 deg), from `signoff sim
signoff/capnull.toml loopgain --corner ff_1v9_m40 --at cload=2.5e-12 --at vcm=0.3,0.7 --samples
30 -j 2`. The quieter fold sinks, the wider mirror loads and the out1 hold bring its worst sample
to 55.38 deg in the sign-off run of the clean-clone CI of 2026-12-25.

Mz sits in its own p-well pocket on out1, 129.34 um2 with 57.58 um of edge, inside deep n-well
at vdd. Magic extracts the pocket with the area capacitance of p-well over deep n-well in the
kit's extraction rules (0.12 fF/um2) and no edge term, so 15.5 fF. The pocket_diode bench of
the crossings configuration measures the kit's p-well to deep n-well junction
(sky130_fd_pr__model__parasitic__diode_pw2dn) from an AC analysis, biased at out1's operating
point with stage 2's output at 0.85 V and its n side at vdd. The table gives the model's figures
from `signoff sim signoff/crossings/capnull_crossings.toml pocket_diode --corner
tt_1v8_27,ss_1v7_m40,ss_1v7_105,ff_1v9_m40,ff_1v9_105 --samples 0 -j 2`.

| Corner     | out1 (V) | Reverse bias (V) | Junction (fF) | Extracted (fF) |
|------------|----------|------------------|---------------|----------------|
| tt_1v8_27  | 0.673    | 1.127            | 50.9          | 15.5           |
| ss_1v7_m40 | 0.718    | 0.982            | 60.2          | 15.5           |
| ss_1v7_105 | 0.646    | 1.054            | 63.8          | 15.5           |
| ff_1v9_m40 | 0.701    | 1.199            | 37.8          | 15.5           |
| ff_1v9_105 | 0.634    | 1.267            | 39.9          | 15.5           |

The extraction undercounts the junction by 22 to 48 fF. At ff_1v9_m40 the 22.2 fF difference
was added from out1 to vdd in a copy of the loopgain run's extracted netlist, run with plain
ngspice and benches/margin.py. The phase margin falls from 58.61 to 58.46 deg at vcm 0.3 V and
from 58.80 to 58.64 deg at 0.7 V, and the unity-gain frequency from 39.97 to 39.93 MHz and from
39.52 to 39.48 MHz.


## 8 Modes and Supply Rejection

The wake bench and the psrr bench were run at the six crossings with the rows' own points, by
`signoff sim signoff/crossings/capnull_crossings.toml wake psrr --corner <the six corners>
--samples 0` (extracted core and bias, schematic divider and capnull_ready). The table gives
the worst of each row's points at each corner, with the hold on the 1 us / 100 us ramps from the
startup bench of section 3.

| Corner            | Wake (us) | Ready error (mV) | Disabled (uA) | Hold released (mV) | Hold on ramps (mV) | PSRR 1 kHz / 1 MHz (dB) |
|-------------------|-----------|------------------|---------------|--------------------|--------------------|-------------------------|
| ss_1v7_m40        | 0.414     | 0.155            | 0.004         | 5.4                | 83.3 / 5.6         | 55.60 / 42.69           |
| ff_1v7_105        | 0.389     | 0.024            | 0.169         | 15.1               | 67.4 / 14.4        | 49.36 / 44.34           |
| ss_1v7_105_rclow  | 0.471     | 0.008            | 0.012         | 16.4               | 71.3 / 12.8        | 49.92 / 45.10           |
| ss_1v7_m40_rclow  | 0.447     | 0.064            | 0.004         | 5.4                | 76.3 / 3.8         | 53.91 / 46.83           |
| ff_1v9_m40_rchigh | 0.273     | 0.148            | 0.005         | 366.2              | 87.6 / 6.0         | 53.54 / 41.99           |
| ff_1v9_105_rchigh | 0.364     | 0.112            | 0.243         | 251.1              | 76.8 / 7.2         | 53.84 / 42.46           |

Three rows are missed at crossings, and each stands in signoff/pending.

- psrr_dc reads 49.36 dB at ff_1v7_105 and 49.92 dB at ss_1v7_105_rclow, against 50 dB. The
  mirror-side cascode's gm/gds falls to 56 at 1.7 V hot (failure note on stage 1's supply
  rejection).
- hold_released reads 366 and 251 mV at the fast-transistor, high-passive crossings, 50 ns after
  the release in the brown-out at vin 0.7 V. There the output sits at the supply before the
  release, out1 has fallen to about 0.08 V, and the hold takes about 65 ns to lift out1 through
  the Miller plateau and pull vout under 0.1 V (a record of ff_1v9_m40_rchigh from the run's own
  deck, plain ngspice). At the sign-off corners it takes at most 21 ns.
- hold_released_ramp reads 182 mV at sf_1v7_m40 on the 100 us ramp, 3 ns before rzok crosses
  half the supply. With fast pfets and slow nfets, rzok rises slowly through the hold's and the
  clamp's thresholds, and stage 1 starts to pull out1 down while rzok is still below half.

The interlock part of `make crossings` also ran startup at fs_1v7_m40 and sf_1v7_m40 with the
hold row on both ramps. The highest vout from 0.8 V of supply to the trip there was 75.8 mV at
fs_1v7_m40 and 181.9 mV at sf_1v7_m40, the case above.

## 9 Rerun with the Cascode Park, the Minimum Disable Time and the Two-Unit Bias

`make crossings` was rerun on 2026-12-25 after stage 1 gained its cascode-bias park, the
channel gained capnull_enable, the bias loop went to two units and the ready delay to a MIM
capacitor. Rs then went from 18.75 to 18.17 um and the interlock's inverter nfet from 0.42 to
1.26 um wide, after this run, and only the looptrip runs below were made with them. It took 46 min on 8 cores shared with other runs. The core and the bias are
extracted, and the divider, capnull_enable and capnull_ready are schematics. The new rewake
and dip decks ran with the other benches.

The saturation margins are unchanged in kind. The pair replica xm1r drops into triode at vin
0.15 V at ff_1v7_105 (-0.051 V) and ff_1v9_105_rchigh (-0.158 V) by design. Every other device
of stage 1, stage 2 and the bias keeps at least +0.054 V (the mirror load xloada at ss_1v7_m40),
and the replica pfet xmr of the compensation +0.039 V at ss_1v7_m40_rclow. The two-unit bias
keeps its cascodes xm2ca to xm2cd at +0.084 V at ss_1v7_105_rclow. The park, the enable and the
new switches are listed apart as logic or switches.

The table gives the block benches' figures at each crossing, the worst of each row's points.

| Corner            | PM (deg)    | UGF (MHz)   | Settling (ns) | Start-up (us) | rz_tracking   | PSRR 1 kHz / 1 MHz (dB) |
|-------------------|-------------|-------------|---------------|---------------|---------------|-------------------------|
| ss_1v7_m40        | 63.2        | 22.8        | 123.6         | 0.38          | 0.853 to 1.032 | 55.79 / 42.35          |
| ff_1v7_105        | 61.6        | 36.3        | 68.4          | 0.27          | 1.055 to 1.205 | 49.50 / 44.12          |
| ss_1v7_105_rclow  | 58.8        | 40.6        | 64.6          | 0.38          | 1.064 to 1.188 | 50.13 / 44.92          |
| ss_1v7_m40_rclow  | 55.8        | 41.0        | 62.7          | 0.54          | 0.969 to 1.140 | 54.20 / 46.57          |
| ff_1v9_m40_rchigh | 64.7        | 21.4        | 129.9         | 0.19          | 0.894 to 1.111 | 53.61 / 41.68          |
| ff_1v9_105_rchigh | 67.4        | 20.6        | 134.7         | 0.22          | 0.944 to 1.097 | 53.94 / 42.19          |

The gain is 1.9998 to 1.9999 at every crossing. The modes are in the next table, the worst of
each row's points.

| Corner            | Wake overshoot (mV) | ready delay (us) | Ready error (mV) | Disabled (uA) | Hold released (mV) | Hold on ramps (mV) |
|-------------------|---------------------|------------------|------------------|---------------|--------------------|--------------------|
| ss_1v7_m40        | 11.9                | 0.776 / 0.786    | 0.261            | 0.004         | 4.3                | 84.3               |
| ff_1v7_105        | 14.6                | 0.545 / 0.550    | 0.102            | 0.011         | 22.2               | 68.4               |
| ss_1v7_105_rclow  | 11.6                | 0.681 / 0.683    | 0.112            | 0.008         | 14.6               | 71.9               |
| ss_1v7_m40_rclow  | 10.5                | 0.569 / 0.575    | 0.244            | 0.004         | 4.3                | 77.0               |
| ff_1v9_m40_rchigh | 21.3                | 0.573 / 0.573    | 0.425            | 0.006         | 614.3              | 88.9               |
| ff_1v9_105_rchigh | 19.4                | 0.695 / 0.704    | 0.260            | 0.013         | 269.6              | 77.5               |

The ready delay is the worst of the rewake bench's disables and then the wake bench's 1 ms
disable. Three rows are still missed at crossings, and each stands in signoff/pending.

- psrr_dc reads 49.50 dB at ff_1v7_105 against 50 dB. ss_1v7_105_rclow now meets it at
  50.13 dB.
- hold_released reads 614.3 mV at ff_1v9_m40_rchigh and 269.6 mV at ff_1v9_105_rchigh, 50 ns
  after the release in the brown-out at vin 0.7 V, against 366.2 and 251.1 mV before. The
  mechanism of section 8 is unchanged, and the peak is at the start of the window. With the
  cascode park removed (the planted fault's patch on a copy, same run) it reads 524.1 mV at
  ff_1v9_m40_rchigh, so the park adds about 90 mV there and the rest of the change about
  160 mV. That rest was not traced further.
- hold_released_ramp reads 207.5 mV at sf_1v7_m40 on the 100 us ramp, against 181.9 mV before.

The interlock part ran startup and rz_track with trip = 1 at fs_1v7_m40 and sf_1v7_m40 over 30
samples. The tail turns on at 1.512 to 1.557 V at fs_1v7_m40 and 1.371 to 1.432 V at
sf_1v7_m40, so interlock_trip holds by 43 mV. Rz times gm6 at the trip is 1.68 to 3.17 at
fs_1v7_m40 and 1.94 to 3.88 at sf_1v7_m40, every run measured. Every sample starts within
1.81 us and rides the droop with at most 2.48 mV.

The looptrip bench (`signoff sim signoff/crossings/capnull_crossings.toml looptrip --corner
fs_1v7_m40,sf_1v7_m40 --samples 0`) gives the follower's phase margin with the supply 10 mV above
the trip, its operating point started from the levels that the ramp reached there. At
fs_1v7_m40 (trip 1.542 V) it is 63.1 deg at vcm 0.3 V and 63.0 deg at 0.7 V. At sf_1v7_m40 (trip
1.411 V) it is 65.4 deg at 0.3 V and 85.8 deg at 0.7 V, where the unity-gain frequency falls to
5.3 MHz. An earlier form of the bench, which started the operating point from rzok, pb and nb
alone, found none at fs_1v7_m40 (failure note on the loop at the trip supply).

The dip deck at the six crossings, to 1.3 V, gives 139.7 to 282.7 mV of error with ready high;
ready falls only where the interlock releases, as the README's states section describes.

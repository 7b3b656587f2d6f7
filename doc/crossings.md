# capnull at the Crossings of its Corner Ranges

The sign-off corners tie process, supply, temperature and the passive corner together in the
sense that hurts each. The crossings pull them apart: a slow process at the cold end, a fast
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
| ss_1v7_m40        | xm2a +0.107 V     | xloada +0.011 V                 | xm6 +0.247 / xm7 +0.200 V | xmr +0.089 V    |
| ff_1v7_105        | xm10 +0.141 V     | xm1r -0.049 / xsinkb +0.102 V   | xm6 +0.198 / xm7 +0.126 V | xmr +0.148 V    |
| ss_1v7_105_rclow  | xm2ca +0.069 V    | xcasnb +0.058 / +0.057 V        | xm6 +0.192 / xm7 +0.118 V | xmr +0.054 V    |
| ss_1v7_m40_rclow  | xm2ca +0.123 V    | xloada +0.012 / +0.013 V        | xm6 +0.241 / xm7 +0.182 V | xmr +0.032 V    |
| ff_1v9_m40_rchigh | xm2a +0.084 V     | xloada +0.052 V                 | xm6 +0.249 / xm7 +0.404 V | xmr +0.369 V    |
| ff_1v9_105_rchigh | xm2a +0.135 V     | xm1r -0.156 / xsinka +0.075 V   | xm6 +0.208 / xm7 +0.353 V | xmr +0.430 V    |

The pair replica xm1r of stage 1 drops into triode at vin 0.15 V at the hot fast corners by
design. The tail reference then runs as a plain diode, where the tail has room to spare. Every
other device keeps at least +0.011 V. The output error against twice the input stays within
1.2 mV at every crossing.

## 3 Block Benches

The table gives the channel gain (transfer), the follower's phase margin and unity-gain
frequency into 2.5 pF at vcm 0.3 / 0.7 V (loopgain), the start-up time on the 1 us / 100 us
supply ramps with the ring through the 50 mV droop (startup), and the settling of a 0.5 V
output step to 0.1% (settle). Every figure comes from `make crossings`, with the core and the
bias extracted.

| Corner            | Gain   | PM (deg)        | UGF (MHz)     | Start-up (us) | Ring (mV) | Settling (ns) |
|-------------------|--------|-----------------|---------------|---------------|-----------|---------------|
| ss_1v7_m40        | 1.9999 | 63.3 / 63.6     | 24.0 / 23.5   | 0.40 / 0.00   | 2.4       | 125           |
| ff_1v7_105        | 1.9997 | 62.6 / 62.5     | 37.8 / 37.8   | 0.24 / 0.00   | 1.9       | 69            |
| ss_1v7_105_rclow  | 1.9997 | 59.6 / 59.5     | 42.1 / 42.1   | 0.35 / 1.06   | 2.2       | 66            |
| ss_1v7_m40_rclow  | 1.9999 | 55.7 / 56.1     | 42.8 / 42.2   | 0.39 / 1.05   | 1.6       | 63            |
| ff_1v9_m40_rchigh | 1.9999 | 65.5 / 65.7     | 22.3 / 22.0   | 0.19 / 0.00   | 2.6       | 131           |
| ff_1v9_105_rchigh | 1.9998 | 68.3 / 68.2     | 21.7 / 21.5   | 0.18 / 0.00   | 2.5       | 135           |

Every row is met at every crossing. The narrowest is the follower's phase margin at
ss_1v7_m40_rclow, 55.7 deg, where the low Rs raises the unity-gain frequency to 43 MHz while
the low MIM corner shrinks Cc. It first missed at 53.6 deg, and stage 2 was enlarged for it, as
the failure note on the crossing phase margin records.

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

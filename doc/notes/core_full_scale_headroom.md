# Headroom for full-scale holds

With the gain testbench extended to hold -0.5, -0.4, 0, +0.4 and +0.5 V of differential output, the cells then committed read 62.22 dB at slow_hot, from the segment -0.5 to -0.4 V, against the 66 dB of the dc_gain row. At ff, 85 C and 1.08 V they read 60.82 dB and with the tt models at that point 62.95 dB (`signoff sim signoff/sylhold.toml gain --corner tt,slow_cold,slow_hot,fast_cold --samples 0`, schematic).

## Cause

At the low output of a full-scale hold at slow_hot the three-high NMOS stack of the second stage went into triode, because it needs about 0.35 V and the output sat near 0.3 V. The output common mode also sat 20 to 45 mV below vocm, because the vbcm2 replica no longer matched the PMOS stack's current, which took more of the NMOS stack's room. The top device of the input-pair stack kept only 0.04 to 0.06 V above its saturation voltage.

## Fix

The second-stage stacks lost their middle devices (0.45 um over 0.13 um). The vref1 replica follows them two high and grew from 1.2 to 1.6 um, which sets about 260 uA in the second stage instead of 340 uA. The vbcm2 replica grew from 3.84 to 4.4 um, which centres the output common mode on vocm. The follower replica's diode in the bias block grew from 3 to 6 um, which lowers the FVF nodes to about 0.33 V at slow_hot and gives the top pair device about 0.1 V of margin. The pair was then shortened for the feedback factor (see the note on the feedback factor).

## Attempts

Each attempt is a hand ngspice run of a copy of the full-scale gain testbench at slow_hot on a private copy of the cells, and its figure is the least segment gain. Those folders were not kept. The kept design's figures come from the sign-off simulation below.

| Name | Change from the cells before the repair | gain_db at slow_hot |
|---|---|---|
| d1 | second-stage middle devices dropped, replicas unchanged | 63.8 |
| d2 | pair stack two high, 70 um | 62.9 |
| ca | second-stage NMOS wider | 63.8 |
| cb, cc | shunt devices four times wider | 55 to 57, first-stage common mode out of its range |
| e1 | d1 with the vbcm2 replica at 3.3 um | 65.0 |
| e2 | e1 with larger CMFB capacitors | no change |
| f1 | shunts twice as wide, follower replica diode 6 um | 66.7, output common mode high |
| f4 | e1 with the follower replica diode 6 um | 65.6 |
| g1 | d1 with wider NMOS bottom devices | 66.4 |
| g2 | d1, vref1 replica 1.6 um, vbcm2 replica 4.4 um, follower replica diode 6 um | 68.67 |
| g3 | g2 with the follower replica diode 8 um | 68.5 |

Candidate g2 was kept. The sign-off simulation of g2 (`signoff sim signoff/sylhold.toml gain --corner tt,slow_cold,slow_hot,fast_cold --samples 0`, schematic) read 74.20 dB at tt, 78.67 dB at slow_cold, 68.67 dB at slow_hot and 77.04 dB at fast_cold, 68.24 dB with the tt models at 85 C and 1.08 V, and 65.13 dB with the ff models there.

# Gain and span at ff, 85 C and 1.08 V after the pair was shortened

With the input pair shortened to 0.75, 0.5 and 0.35 um, the gain testbench reads 64.71 dB at ff_bcs_hot_low and 62.47 dB at ff_wcs_hot_low against the 66 dB of the dc_gain row (`make crossings`, drawn core from its extraction). On the schematic core the same points read 64.42 and 62.09 dB, and after the headroom repair, before the pair was shortened, the bcs point read 65.13 dB. Typical transistors at 85 C and 1.08 V read 68.6 to 68.8 dB with every passive corner.

The settle runs at this point, with the input common mode 50 mV off, judge the headroom repair (`signoff sim signoff/sylhold.toml settle --corner tt,fast_cold --samples 0`, drawn core from its extraction). The output enters its 1 mV band in time at every point, and the typical process meets with either offset. With ff transistors and the common mode 50 mV low the long-hold finals still fall short of full scale, so the testbench reports the whole hold.

| Point | Rising hold (ns) | Falling hold (ns) | Positive final short (mV) | Negative final short (mV) | Span error (mV) | settle_ns |
|---|---|---|---|---|---|---|
| tt, common mode 50 mV low  | 27.81 | 27.47 | 0.23 | 1.54 | 1.77 | 27.81 |
| tt, common mode 50 mV high | 29.16 | 26.61 | 1.77 | 0.24 | 2.01 | 29.16 |
| ff, common mode 50 mV low  | 27.56 | 27.22 | 0.60 | 2.56 | 3.15 | 50    |
| ff, common mode 50 mV high | 29.39 | 27.51 | 1.77 | 0.46 | 2.22 | 29.39 |

The span error was 5.74 mV at ff and 3.43 mV at tt before the headroom repair. On the schematic core with the shortened pair it was 3.17 mV at ff and 1.61 mV at tt. The drawn core adds a differential offset, seen as finals that fall short by different amounts at the two signs, and 6 to 8 ns of settling at tt.

## Cause

The gain is lost in the segment from -0.5 to -0.4 V (64.7 dB, against 67.6 dB from +0.4 to +0.5 V). A copy of the gain deck of the ff_bcs_hot_low run on the schematic core, saving the operating points of the pair and the second stage, shows the first stage limiting. The top device of the input-pair stack keeps 0.120 V (xm2) and 0.132 V (xm1) of drain-source voltage against a saturation voltage of 0.138 V, and its output conductance is 40 to 60 % above its value at tt_hot_low. The first-stage outputs sit at 0.455 to 0.468 V, because vref1 falls to 0.459 V at this point against 0.512 V at tt_hot_low. The first-stage load cascodes keep 0.37 V against 0.18 V, and the second-stage top devices keep 0.23 to 0.24 V against about 0.20 V. How much of the loss since the pair was shortened comes from its shorter top device was not separated, and the further 2.2 dB lost with wcs passives was not traced.

## Fix

The top pair device needs about 30 mV more drain-source voltage at this point. Raising vref1 would also raise the second-stage gate level and current, as the attempts at this crossing showed, so the margin should come from the pair's source side, for example a lower FVF node level from the follower replica at ff and 85 C. The gain and the span with the common mode 50 mV low must then be run again at this crossing and at slow_hot.

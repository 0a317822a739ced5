# Sampler switch resistance

Each switch is swept on, with its NMOS body at vss and its PMOS body at vdd, across the levels it passes. The resistance is the small-signal value at each level, read with 10 uA. The even-order spread of a quantity about a centre c is the largest difference between (f(c + x) + f(c - x))/2 and f(c) within the span, which is the part of the variation that sets tracking HD3 in a differential sampler. This page is written by tools/switch_sweep.py from benches/switch_sweep.sp (`make sweep`), and is not edited by hand.

## 1 Input gate about each input centre

The input common mode may sit 50 mV to either side of vdd/2, so the input gate is judged about three centres, each over plus or minus 0.30 V (0.19 to 0.89 V at 1.08 V). Its resistance must stay within 120 ohm over the span, with an even-order spread of at most 60 ohm. The tracking delay has two even-order terms, Cs times the spread of the gate's resistance and the 200 ohm source times the spread of the capacitance at the input node (C on in section 4), and their sum must stay within 160 ps. Cs is the sampler's own capacitor at the corner.

The RC column gives the even-order spread of (200 ohm + R)(Cs + C on), the product that the real-number model's tracking uses. It also counts the gate resistance working into its own capacitance and is not judged here. The table below gives resistance in ohm, capacitance in fF and delay in ps.

| Corner | Centre (V) | Levels (V) | R centre | R max | R spread | C spread | Cs term | Source term | Sum | RC | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.55 | 0.25 to 0.85 | 10 | 38 | 11 | 182 | 18 | 36 | 55 | 9 | pass |
| tt | 0.60 | 0.30 to 0.90 | 12 | 42 | 12 | 281 | 18 | 56 | 75 | 33 | pass |
| tt | 0.65 | 0.35 to 0.95 | 15 | 42 | 10 | 324 | 15 | 65 | 80 | 53 | pass |
| slow_cold | 0.49 | 0.19 to 0.79 | 15 | 95 | 36 | 180 | 62 | 36 | 98 | 67 | pass |
| slow_cold | 0.54 | 0.24 to 0.84 | 22 | 95 | 30 | 206 | 52 | 41 | 94 | 45 | pass |
| slow_cold | 0.59 | 0.29 to 0.89 | 35 | 95 | 19 | 223 | 34 | 45 | 79 | 76 | pass |
| slow_hot | 0.49 | 0.19 to 0.79 | 18 | 68 | 20 | 189 | 35 | 38 | 73 | 21 | pass |
| slow_hot | 0.54 | 0.24 to 0.84 | 22 | 68 | 17 | 248 | 29 | 50 | 79 | 26 | pass |
| slow_hot | 0.59 | 0.29 to 0.89 | 28 | 68 | 12 | 255 | 21 | 51 | 72 | 55 | pass |
| fast_cold | 0.61 | 0.31 to 0.91 | 6 | 20 | 5 | 149 | 8 | 30 | 38 | 16 | pass |
| fast_cold | 0.66 | 0.36 to 0.96 | 7 | 24 | 7 | 223 | 10 | 45 | 55 | 29 | pass |
| fast_cold | 0.71 | 0.41 to 1.01 | 8 | 27 | 8 | 326 | 11 | 65 | 76 | 51 | pass |
| fast_hot_low | 0.49 | 0.19 to 0.79 | 12 | 33 | 8 | 162 | 12 | 32 | 44 | 15 | pass |
| fast_hot_low | 0.54 | 0.24 to 0.84 | 14 | 37 | 8 | 241 | 12 | 48 | 60 | 33 | pass |
| fast_hot_low | 0.59 | 0.29 to 0.89 | 16 | 38 | 7 | 298 | 10 | 60 | 70 | 52 | pass |

## 2 Other transmission gates

The table below gives the resistance in ohm at the ends of the swing about mid-rail, at mid-rail and at its largest, with the budget where one applies. The equalizer and the two CMFB gates are typed out from the device sizes in cells/ota.spice and cells/cmfb.spice. Like the output short, they have a budget in time (reset within 5 ns of track, refresh within one track phase), which the function and settle testbenches cover.

| Switch | Corner | Levels (V) | R low | R mid | R high | R max | Spread | Budget | Result |
|---|---|---|---|---|---|---|---|---|---|
| flip gate | tt | 0.35 to 0.85 | 55 | 110 | 208 | 210 | 24 | max 700 | pass |
| output short | tt | 0.35 to 0.85 | 130 | 244 | 410 | 413 | 31 |  |  |
| equalizer | tt | 0.35 to 0.85 | 226 | 361 | 556 | 556 | 30 |  |  |
| CMFB refresh | tt | 0.35 to 0.85 | 1390 | 2539 | 3196 | 3405 | 247 |  |  |
| CMFB transfer | tt | 0.35 to 0.85 | 1390 | 2539 | 3196 | 3405 | 247 |  |  |
| flip gate | slow_cold | 0.29 to 0.79 | 55 | 245 | 264 | 523 | 85 | max 700 | pass |
| output short | slow_cold | 0.29 to 0.79 | 126 | 495 | 526 | 972 | 169 |  |  |
| equalizer | slow_cold | 0.29 to 0.79 | 197 | 540 | 702 | 945 | 91 |  |  |
| CMFB refresh | slow_cold | 0.29 to 0.79 | 1397 | 6888 | 3574 | 7877 | 4402 |  |  |
| CMFB transfer | slow_cold | 0.29 to 0.79 | 1397 | 6888 | 3574 | 7877 | 4402 |  |  |
| flip gate | slow_hot | 0.29 to 0.79 | 85 | 214 | 305 | 357 | 22 | max 700 | pass |
| output short | slow_hot | 0.29 to 0.79 | 204 | 471 | 605 | 700 | 67 |  |  |
| equalizer | slow_hot | 0.29 to 0.79 | 355 | 665 | 858 | 888 | 58 |  |  |
| CMFB refresh | slow_hot | 0.29 to 0.79 | 2218 | 5188 | 4395 | 5975 | 1881 |  |  |
| CMFB transfer | slow_hot | 0.29 to 0.79 | 2218 | 5188 | 4395 | 5975 | 1881 |  |  |
| flip gate | fast_cold | 0.41 to 0.91 | 35 | 59 | 126 | 126 | 22 | max 700 | pass |
| output short | fast_cold | 0.41 to 0.91 | 82 | 131 | 249 | 249 | 35 |  |  |
| equalizer | fast_cold | 0.41 to 0.91 | 138 | 194 | 330 | 330 | 40 |  |  |
| CMFB refresh | fast_cold | 0.41 to 0.91 | 869 | 1328 | 2110 | 2110 | 162 |  |  |
| CMFB transfer | fast_cold | 0.41 to 0.91 | 869 | 1328 | 2110 | 2110 | 162 |  |  |
| flip gate | fast_hot_low | 0.29 to 0.79 | 68 | 119 | 197 | 197 | 14 | max 700 | pass |
| output short | fast_hot_low | 0.29 to 0.79 | 164 | 271 | 393 | 393 | 12 |  |  |
| equalizer | fast_hot_low | 0.29 to 0.79 | 293 | 427 | 576 | 576 | 9 |  |  |
| CMFB refresh | fast_hot_low | 0.29 to 0.79 | 1723 | 2716 | 3235 | 3328 | 237 |  |  |
| CMFB transfer | fast_hot_low | 0.29 to 0.79 | 1723 | 2716 | 3235 | 3328 | 237 |  |  |

## 3 Top-plate gate

The PMOS top-plate gate is swept near vcmi. The budget is 300 ohm at 0.80 V, as the table below shows.

| Corner | R at 0.70 V | R at 0.80 V | R at 0.90 V | Result |
|---|---|---|---|---|
| tt | 198 | 121 | 87 | pass |
| slow_cold | 322 | 154 | 99 | pass |
| slow_hot | 245 | 147 | 105 | pass |
| fast_cold | 161 | 97 | 69 | pass |
| fast_hot_low | 121 | 85 | 66 | pass |

## 4 Input gate against level

The sampling capacitor Cs reads as below at each corner.

| Corner | Cs (pF) |
|---|---|
| tt | 1.599 |
| slow_cold | 1.758 |
| slow_hot | 1.759 |
| fast_cold | 1.440 |
| fast_hot_low | 1.440 |

The input gate's resistance is given below against the level's offset from vdd/2.

| Offset (V), resistance in ohm | tt | slow_cold | slow_hot | fast_cold | fast_hot_low |
|---|---|---|---|---|---|
| -0.35 | 5 | 5 | 8 | 4 | 7 |
| -0.30 | 6 | 5 | 8 | 4 | 7 |
| -0.25 | 6 | 6 | 9 | 4 | 8 |
| -0.20 | 7 | 7 | 11 | 5 | 9 |
| -0.15 | 8 | 9 | 12 | 5 | 9 |
| -0.10 | 9 | 11 | 15 | 5 | 11 |
| -0.05 | 10 | 15 | 18 | 6 | 12 |
| +0.00 | 12 | 22 | 22 | 7 | 14 |
| +0.05 | 15 | 35 | 28 | 8 | 16 |
| +0.10 | 18 | 60 | 38 | 10 | 19 |
| +0.15 | 24 | 92 | 50 | 12 | 23 |
| +0.20 | 31 | 88 | 63 | 15 | 28 |
| +0.25 | 38 | 69 | 68 | 20 | 33 |
| +0.30 | 42 | 56 | 62 | 24 | 37 |
| +0.35 | 40 | 47 | 54 | 27 | 37 |

The capacitance seen at the input end with the gate on is given below at 10 MHz. Both ends sit at the level, and the channel charge is included.

| Offset (V), capacitance on in fF | tt | slow_cold | slow_hot | fast_cold | fast_hot_low |
|---|---|---|---|---|---|
| -0.35 | 1197 | 1176 | 1163 | 1239 | 1218 |
| -0.30 | 1190 | 1167 | 1154 | 1233 | 1211 |
| -0.25 | 1182 | 1157 | 1143 | 1233 | 1207 |
| -0.20 | 1180 | 1145 | 1133 | 1258 | 1218 |
| -0.15 | 1197 | 1131 | 1126 | 1317 | 1248 |
| -0.10 | 1239 | 1115 | 1134 | 1357 | 1281 |
| -0.05 | 1270 | 1103 | 1158 | 1370 | 1298 |
| +0.00 | 1278 | 1121 | 1174 | 1371 | 1299 |
| +0.05 | 1269 | 1124 | 1164 | 1362 | 1287 |
| +0.10 | 1244 | 1042 | 1124 | 1347 | 1263 |
| +0.15 | 1198 | 851 | 1045 | 1321 | 1223 |
| +0.20 | 1117 | 701 | 917 | 1279 | 1158 |
| +0.25 | 978 | 671 | 776 | 1205 | 1053 |
| +0.30 | 805 | 670 | 698 | 1062 | 906 |
| +0.35 | 707 | 671 | 675 | 841 | 771 |

With the gate off the far end sits at mid-rail, and only junction and overlap capacitance remain, as the table below shows.

| Offset (V), capacitance off in fF | tt | slow_cold | slow_hot | fast_cold | fast_hot_low |
|---|---|---|---|---|---|
| -0.35 | 208 | 211 | 213 | 204 | 210 |
| -0.30 | 207 | 211 | 212 | 203 | 209 |
| -0.25 | 206 | 210 | 211 | 202 | 208 |
| -0.20 | 205 | 209 | 210 | 201 | 207 |
| -0.15 | 204 | 208 | 209 | 200 | 206 |
| -0.10 | 204 | 207 | 209 | 199 | 206 |
| -0.05 | 203 | 207 | 208 | 199 | 205 |
| +0.00 | 202 | 206 | 207 | 198 | 204 |
| +0.05 | 202 | 206 | 207 | 198 | 204 |
| +0.10 | 201 | 205 | 206 | 197 | 203 |
| +0.15 | 201 | 205 | 206 | 197 | 203 |
| +0.20 | 201 | 204 | 205 | 196 | 202 |
| +0.25 | 200 | 204 | 205 | 196 | 202 |
| +0.30 | 200 | 203 | 205 | 195 | 202 |
| +0.35 | 200 | 203 | 205 | 195 | 201 |

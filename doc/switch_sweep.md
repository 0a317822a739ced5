# Sampler switch resistance

Each switch is swept on, with its NMOS body at vss and its PMOS body at vdd, across the levels it passes about mid-rail (vdd/2). The resistance is the small-signal value at each level. The even-order spread is the largest difference between (R(vdd/2 + x) + R(vdd/2 - x))/2 and R(vdd/2) within the swing, which is the part of the variation that sets tracking HD3 in a differential sampler. The tables are written by tools/switch_sweep.py from benches/switch_sweep.sp.

## 1 Transmission gates

The table below gives the resistance in ohm at the ends of the swing, at mid-rail and at its largest, with the budget where one applies. The equalizer and the two CMFB gates are typed out from the device sizes in cells/ota.spice and cells/cmfb.spice. Like the output short, they have a budget in time (reset within 5 ns of track, refresh within one track phase), which the function and settle testbenches cover.

| Switch | Corner | Levels (V) | R low | R mid | R high | R max | Spread | Budget | Result |
|---|---|---|---|---|---|---|---|---|---|
| input gate | tt | 0.30 to 0.90 | 17 | 37 | 64 | 70 | 8 | mid 120, spread 60 | pass |
| flip gate | tt | 0.35 to 0.85 | 55 | 110 | 208 | 210 | 24 | max 700 | pass |
| output short | tt | 0.35 to 0.85 | 130 | 244 | 410 | 413 | 31 |  |  |
| equalizer | tt | 0.35 to 0.85 | 226 | 361 | 556 | 556 | 30 |  |  |
| CMFB refresh | tt | 0.35 to 0.85 | 1390 | 2539 | 3196 | 3405 | 247 |  |  |
| CMFB transfer | tt | 0.35 to 0.85 | 1390 | 2539 | 3196 | 3405 | 247 |  |  |
| input gate | slow_cold | 0.24 to 0.84 | 16 | 81 | 73 | 174 | 37 | mid 120, spread 60 | pass |
| flip gate | slow_cold | 0.29 to 0.79 | 55 | 245 | 264 | 523 | 85 | max 700 | pass |
| output short | slow_cold | 0.29 to 0.79 | 126 | 495 | 526 | 972 | 169 |  |  |
| equalizer | slow_cold | 0.29 to 0.79 | 197 | 540 | 703 | 945 | 91 |  |  |
| CMFB refresh | slow_cold | 0.29 to 0.79 | 1397 | 6888 | 3574 | 7877 | 4402 |  |  |
| CMFB transfer | slow_cold | 0.29 to 0.79 | 1397 | 6888 | 3574 | 7877 | 4402 |  |  |
| input gate | slow_hot | 0.24 to 0.84 | 25 | 71 | 88 | 121 | 15 | mid 120, spread 60 | pass |
| flip gate | slow_hot | 0.29 to 0.79 | 85 | 214 | 304 | 364 | 22 | max 700 | pass |
| output short | slow_hot | 0.29 to 0.79 | 204 | 471 | 603 | 709 | 68 |  |  |
| equalizer | slow_hot | 0.29 to 0.79 | 355 | 665 | 851 | 894 | 62 |  |  |
| CMFB refresh | slow_hot | 0.29 to 0.79 | 2218 | 5188 | 4406 | 5975 | 1876 |  |  |
| CMFB transfer | slow_hot | 0.29 to 0.79 | 2218 | 5188 | 4406 | 5975 | 1876 |  |  |
| input gate | fast_cold | 0.36 to 0.96 | 11 | 20 | 44 | 44 | 8 | mid 120, spread 60 | pass |
| flip gate | fast_cold | 0.41 to 0.91 | 35 | 59 | 126 | 126 | 22 | max 700 | pass |
| output short | fast_cold | 0.41 to 0.91 | 82 | 131 | 249 | 249 | 35 |  |  |
| equalizer | fast_cold | 0.41 to 0.91 | 138 | 194 | 330 | 330 | 40 |  |  |
| CMFB refresh | fast_cold | 0.41 to 0.91 | 869 | 1328 | 2110 | 2110 | 162 |  |  |
| CMFB transfer | fast_cold | 0.41 to 0.91 | 869 | 1328 | 2110 | 2110 | 162 |  |  |
| input gate | fast_hot_low | 0.24 to 0.84 | 21 | 40 | 63 | 66 | 5 | mid 120, spread 60 | pass |
| flip gate | fast_hot_low | 0.29 to 0.79 | 68 | 119 | 197 | 197 | 14 | max 700 | pass |
| output short | fast_hot_low | 0.29 to 0.79 | 164 | 271 | 393 | 393 | 12 |  |  |
| equalizer | fast_hot_low | 0.29 to 0.79 | 293 | 427 | 576 | 576 | 9 |  |  |
| CMFB refresh | fast_hot_low | 0.29 to 0.79 | 1723 | 2716 | 3235 | 3328 | 237 |  |  |
| CMFB transfer | fast_hot_low | 0.29 to 0.79 | 1723 | 2716 | 3235 | 3328 | 237 |  |  |

## 2 Top-plate gate

The PMOS top-plate gate is swept near vcmi. The budget is 300 ohm.

| Corner | R at 0.70 V | R at 0.80 V | R at 0.90 V | Result |
|---|---|---|---|---|
| tt | 198 | 121 | 87 | pass |
| slow_cold | 322 | 154 | 99 | pass |
| slow_hot | 245 | 147 | 105 | pass |
| fast_cold | 161 | 97 | 69 | pass |
| fast_hot_low | 121 | 85 | 66 | pass |

## 3 Input gate capacitance

The capacitance seen at the input end is given in fF against level at 10 MHz. With the gate on, both ends sit at the level and the channel charge is included. With the gate off, the far end sits at mid-rail and only junction and overlap capacitance remain.

| Corner | Level (V) | C on | C off |
|---|---|---|---|
| tt | 0.30 | 808 | 126 |
| tt | 0.40 | 817 | 126 |
| tt | 0.50 | 971 | 126 |
| tt | 0.60 | 1059 | 126 |
| tt | 0.70 | 1039 | 127 |
| tt | 0.80 | 898 | 127 |
| tt | 0.90 | 693 | 127 |
| slow_cold | 0.24 | 790 | 129 |
| slow_cold | 0.34 | 774 | 129 |
| slow_cold | 0.44 | 752 | 129 |
| slow_cold | 0.54 | 853 | 129 |
| slow_cold | 0.64 | 773 | 129 |
| slow_cold | 0.74 | 647 | 129 |
| slow_cold | 0.84 | 657 | 130 |
| slow_hot | 0.24 | 779 | 130 |
| slow_hot | 0.34 | 768 | 130 |
| slow_hot | 0.44 | 821 | 130 |
| slow_hot | 0.54 | 937 | 130 |
| slow_hot | 0.64 | 906 | 130 |
| slow_hot | 0.74 | 728 | 130 |
| slow_hot | 0.84 | 656 | 131 |
| fast_cold | 0.36 | 843 | 123 |
| fast_cold | 0.46 | 935 | 123 |
| fast_cold | 0.56 | 1123 | 123 |
| fast_cold | 0.66 | 1159 | 123 |
| fast_cold | 0.76 | 1146 | 123 |
| fast_cold | 0.86 | 1074 | 124 |
| fast_cold | 0.96 | 816 | 124 |
| fast_hot_low | 0.24 | 826 | 128 |
| fast_hot_low | 0.34 | 870 | 127 |
| fast_hot_low | 0.44 | 1021 | 127 |
| fast_hot_low | 0.54 | 1081 | 128 |
| fast_hot_low | 0.64 | 1063 | 128 |
| fast_hot_low | 0.74 | 959 | 128 |
| fast_hot_low | 0.84 | 753 | 129 |

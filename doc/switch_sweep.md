# Sampler switch resistance

Each switch is swept on, with its NMOS body at vss and its PMOS body at vdd, across the levels it passes. The resistance is the small-signal value at each level, read with 10 uA. The even-order spread of a quantity about a centre c is the largest difference between (f(c + x) + f(c - x))/2 and f(c) within the span, which is the part of the variation that sets tracking HD3 in a differential sampler. This page is written by tools/switch_sweep.py from benches/switch_sweep.sp (`make sweep`), and is not edited by hand.

## 1 Gates judged

The gates below are read from the cells when the sweep runs. An NMOS finger may be at most 10 um wide, the widest finger that the kit's model was fitted on, because beyond it the model's narrow-width term goes on lowering the threshold. The table below gives each gate's devices as width over length, and the width of one finger in um.

| Gate | NMOS | NMOS finger | PMOS | PMOS finger | Result |
|---|---|---|---|---|---|
| input gate | 480/0.25 um, 48 fingers | 10 | 160/0.2 um, 32 fingers | 5 | pass |
| flip gate | 40/0.4 um, 8 fingers | 5 | 40/0.3 um, 8 fingers | 5 | pass |
| output short | 20/0.5 um, 4 fingers | 5 | 20/0.3 um, 4 fingers | 5 | pass |
| top-plate gate | none |  | 40/0.13 um, 8 fingers | 5 | pass |
| equalizer | 20/1 um, 2 fingers | 10 | 40/1 um, 4 fingers | 10 | pass |
| CMFB refresh | 2/0.5 um, 1 finger | 2 | 4/0.5 um, 1 finger | 4 | pass |
| CMFB transfer | 2/0.5 um, 1 finger | 2 | 4/0.5 um, 1 finger | 4 | pass |

## 2 Input gate about each input centre

The input common mode may sit 50 mV to either side of vdd/2, so the input gate is judged about three centres, each over plus or minus 0.30 V (0.19 to 0.89 V at 1.08 V). Its resistance must stay within 120 ohm over the span, with an even-order spread of at most 60 ohm. The tracking delay has two even-order terms, Cs times the spread of the gate's resistance and the 200 ohm source times the spread of the capacitance at the input node (C on in section 5), and their sum must stay within 160 ps. Cs is the sampler's own capacitor at the corner.

The RC column gives the even-order spread of (200 ohm + R)(Cs + C on), the product that the real-number model's tracking uses. It also counts the gate resistance working into its own capacitance and is not judged here. The table below gives resistance in ohm, capacitance in fF and delay in ps.

| Corner | Centre (V) | Levels (V) | R centre | R max | R spread | C spread | Cs term | Source term | Sum | RC | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.55 | 0.25 to 0.85 | 6 | 36 | 13 | 422 | 21 | 84 | 105 | 52 | pass |
| tt | 0.60 | 0.30 to 0.90 | 8 | 36 | 12 | 473 | 19 | 95 | 113 | 72 | pass |
| tt | 0.65 | 0.35 to 0.95 | 10 | 36 | 10 | 450 | 15 | 90 | 105 | 81 | pass |
| slow_cold | 0.49 | 0.19 to 0.79 | 12 | 103 | 42 | 254 | 74 | 51 | 124 | 73 | pass |
| slow_cold | 0.54 | 0.24 to 0.84 | 21 | 103 | 34 | 235 | 60 | 47 | 107 | 50 | pass |
| slow_cold | 0.59 | 0.29 to 0.89 | 46 | 103 | 27 | 139 | 47 | 28 | 75 | 110 | pass |
| slow_hot | 0.49 | 0.19 to 0.79 | 11 | 60 | 21 | 326 | 37 | 65 | 102 | 20 | pass |
| slow_hot | 0.54 | 0.24 to 0.84 | 15 | 60 | 17 | 333 | 31 | 67 | 97 | 47 | pass |
| slow_hot | 0.59 | 0.29 to 0.89 | 23 | 60 | 12 | 283 | 20 | 57 | 77 | 67 | pass |
| fast_cold | 0.61 | 0.31 to 0.91 | 4 | 19 | 7 | 356 | 10 | 71 | 81 | 52 | pass |
| fast_cold | 0.66 | 0.36 to 0.96 | 4 | 22 | 8 | 520 | 11 | 104 | 115 | 86 | pass |
| fast_cold | 0.71 | 0.41 to 1.01 | 5 | 22 | 7 | 568 | 10 | 114 | 124 | 102 | pass |
| fast_hot_low | 0.49 | 0.19 to 0.79 | 7 | 30 | 10 | 372 | 14 | 74 | 89 | 50 | pass |
| fast_hot_low | 0.54 | 0.24 to 0.84 | 8 | 31 | 9 | 453 | 13 | 91 | 104 | 72 | pass |
| fast_hot_low | 0.59 | 0.29 to 0.89 | 10 | 31 | 8 | 453 | 11 | 91 | 102 | 82 | pass |

## 3 Other transmission gates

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
| equalizer | slow_cold | 0.29 to 0.79 | 197 | 540 | 703 | 945 | 91 |  |  |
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

## 4 Top-plate gate

The PMOS top-plate gate is swept near vcmi. The budget is 300 ohm at 0.80 V, as the table below shows.

| Corner | R at 0.70 V | R at 0.80 V | R at 0.90 V | Result |
|---|---|---|---|---|
| tt | 198 | 121 | 87 | pass |
| slow_cold | 322 | 154 | 99 | pass |
| slow_hot | 245 | 147 | 105 | pass |
| fast_cold | 161 | 97 | 69 | pass |
| fast_hot_low | 121 | 85 | 66 | pass |

## 5 Input gate against level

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
| -0.35 | 3 | 3 | 4 | 2 | 3 |
| -0.30 | 3 | 3 | 4 | 2 | 3 |
| -0.25 | 3 | 4 | 5 | 2 | 4 |
| -0.20 | 4 | 4 | 6 | 2 | 4 |
| -0.15 | 4 | 6 | 7 | 3 | 5 |
| -0.10 | 5 | 8 | 8 | 3 | 6 |
| -0.05 | 6 | 12 | 11 | 4 | 7 |
| +0.00 | 8 | 21 | 15 | 4 | 8 |
| +0.05 | 10 | 46 | 23 | 5 | 10 |
| +0.10 | 15 | 96 | 35 | 7 | 13 |
| +0.15 | 22 | 94 | 53 | 10 | 18 |
| +0.20 | 31 | 68 | 60 | 14 | 25 |
| +0.25 | 36 | 52 | 55 | 19 | 30 |
| +0.30 | 34 | 42 | 47 | 22 | 31 |
| +0.35 | 30 | 35 | 41 | 22 | 29 |

The capacitance seen at the input end with the gate on is given below at 10 MHz. Both ends sit at the level, and the channel charge is included.

| Offset (V), capacitance on in fF | tt | slow_cold | slow_hot | fast_cold | fast_hot_low |
|---|---|---|---|---|---|
| -0.35 | 1916 | 1880 | 1858 | 1987 | 1950 |
| -0.30 | 1902 | 1863 | 1839 | 1977 | 1936 |
| -0.25 | 1887 | 1843 | 1818 | 1972 | 1926 |
| -0.20 | 1878 | 1819 | 1795 | 2002 | 1933 |
| -0.15 | 1894 | 1788 | 1775 | 2076 | 1966 |
| -0.10 | 1940 | 1747 | 1771 | 2123 | 2000 |
| -0.05 | 1968 | 1697 | 1781 | 2133 | 2010 |
| +0.00 | 1959 | 1654 | 1766 | 2123 | 1994 |
| +0.05 | 1917 | 1513 | 1694 | 2098 | 1953 |
| +0.10 | 1831 | 1211 | 1544 | 2053 | 1880 |
| +0.15 | 1675 | 1050 | 1322 | 1976 | 1759 |
| +0.20 | 1423 | 1030 | 1132 | 1836 | 1568 |
| +0.25 | 1176 | 1032 | 1052 | 1568 | 1327 |
| +0.30 | 1070 | 1034 | 1032 | 1230 | 1147 |
| +0.35 | 1045 | 1035 | 1028 | 1087 | 1074 |

With the gate off the far end sits at mid-rail, and only junction and overlap capacitance remain, as the table below shows.

| Offset (V), capacitance off in fF | tt | slow_cold | slow_hot | fast_cold | fast_hot_low |
|---|---|---|---|---|---|
| -0.35 | 358 | 364 | 367 | 350 | 362 |
| -0.30 | 355 | 362 | 364 | 348 | 359 |
| -0.25 | 353 | 360 | 362 | 346 | 357 |
| -0.20 | 351 | 358 | 360 | 344 | 354 |
| -0.15 | 349 | 356 | 358 | 342 | 352 |
| -0.10 | 347 | 354 | 356 | 340 | 350 |
| -0.05 | 345 | 352 | 354 | 338 | 348 |
| +0.00 | 344 | 350 | 352 | 336 | 347 |
| +0.05 | 342 | 349 | 350 | 334 | 345 |
| +0.10 | 340 | 347 | 349 | 333 | 343 |
| +0.15 | 339 | 345 | 347 | 331 | 342 |
| +0.20 | 338 | 344 | 346 | 330 | 340 |
| +0.25 | 336 | 343 | 345 | 328 | 339 |
| +0.30 | 335 | 341 | 344 | 327 | 338 |
| +0.35 | 334 | 340 | 343 | 326 | 336 |

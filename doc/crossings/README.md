# Crossing runs

Written by `make crossings` with crossings/tables.py. Do not edit by hand.

## 1 Crossings

Each locked corner pairs its transistor corner with the passive corner of the same speed (typical passives at tt). The sign-off configuration also holds gain, settling and FVF margin with typical and fast transistors at 85 C and 1.08 V. The crossings below take the resistors, capacitors and HBTs to the other side of each transistor corner, and run every testbench at 85 C and 1.08 V with typical and fast transistors and each passive corner. The power testbench is left out because its row holds at the typical corner alone. The crossing configuration repeats the library, the simulator options, the testbenches and the limits of the rows that hold at every corner. CI does not run it. The drawn blocks (core) are simulated from their extracted layouts and the others from their schematics. The cmloop and fvf testbenches include the schematic ota and cmfb themselves, because they break loops inside the core.

The crossings are set as follows.

| Crossing | Transistors | Supply (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| ss_bcs_cold | ss | 1.08 | -40 | bcs |
| ss_bcs_hot | ss | 1.08 | 85 | bcs |
| ff_wcs | ff | 1.32 | -40 | wcs |
| tt_wcs | tt | 1.20 | 27 | wcs |
| tt_bcs | tt | 1.20 | 27 | bcs |
| tt_hot_low | tt | 1.08 | 85 | typical |
| tt_bcs_hot_low | tt | 1.08 | 85 | bcs |
| tt_wcs_hot_low | tt | 1.08 | 85 | wcs |
| ff_bcs_hot_low | ff | 1.08 | 85 | bcs |
| ff_wcs_hot_low | ff | 1.08 | 85 | wcs |

## 2 Running

`make crossings` builds the drawn core and runs, for each crossing,

    signoff sim crossings/crossings.toml function settle gain startup loop cmloop fvf noise --corner CROSSING --samples 0 -j 2

and at 85 C and 1.08 V also settle with the input common mode 50 mV below and above half the supply,

    signoff sim crossings/crossings.toml settle --corner CROSSING --at cm_offset=-0.05,0.05 --samples 0 -j 2

The runs are independent, so `make -j4 crossings CROSSING_JOBS=2` runs four crossings side by side. Each crossing keeps its page here (CROSSING.md) with the sign-off tables unchanged. A run that stops or prints no figure is a miss. The target writes every page and then fails if any run was not met.

## 3 Results

The figures of each crossing are listed below, with the misses in bold. The last two columns are the worst settling time and the worst long-hold span error with the input common mode 50 mV off.

| Crossing | Function (mV) | Settling (ns) | Output CM (mV) | CM from vocm (mV) | Gain (dB) | Loop PM (deg) | CM PM (deg) | FVF PM (deg) | Start-up (us) | Noise (uV) | Settling, CM off (ns) | Span error, CM off (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_bcs_cold | 0.8406 | 18.79 | 7.304 | 7.311 | 79.23 | 73.68 | 59.57 | 66.35 | 1.05 | 166.1 |  |  |
| ss_bcs_hot | 1.226 | 30.64 | 7.8 | 5.576 | 68.69 | 66.73 | 60.28 | 53.31 | 1.05 | 196.3 |  |  |
| ff_wcs | 0.6168 | 19.21 | 4.734 | 2.095 | 80.32 | 74.37 | 59.44 | 62.64 | 0.95 | 152.6 |  |  |
| tt_wcs | 0.7355 | 23.38 | 6.971 | 4.257 | 75.72 | 73.99 | 61.77 | 59.52 | 0.95 | 167.7 |  |  |
| tt_bcs | 0.8702 | 22.5 | 7.93 | 3.936 | 75.5 | 66.13 | 59.53 | 59.53 | 0.95 | 181 |  |  |
| tt_hot_low | 1.094 | 31.94 | 5.307 | 1.935 | 68.56 | 68.45 | 60.18 | 55.33 | 0.95 | 184.8 | 31.79 | 1.74 |
| tt_bcs_hot_low | 1.392 | 30.73 | 6.019 | 1.999 | 68.36 | 65.14 | 58.86 | 55.11 | 0.95 | 194.6 | 31.13 | 1.92 |
| tt_wcs_hot_low | 0.868 | 26.62 | 4.603 | 1.779 | 68.73 | 71.76 | 61.2 | 55.49 | 0.95 | 177.2 | 28.54 | 1.60 |
| ff_bcs_hot_low | 1.628 | 31.67 | 2.84 | 3.456 | 66.7 | 65.11 | 57.1 | 57.23 | 0.95 | 194.7 | 32.14 | 2.52 |
| ff_wcs_hot_low | 0.9478 | 33.86 | 1.889 | 3.422 | 66.93 | 71.07 | 59.42 | 57.55 | 0.95 | 175.9 | 33.59 | 2.12 |

## 4 Misses

Every row was met at every crossing.

The stretch goals below were not reached. They gate nothing.

- ss_bcs_hot: dc_gain_stretch, missed on the schematic: 68.6925 dB (at least 72) at ss_bcs_hot
- tt_hot_low: dc_gain_stretch, missed on the schematic: 68.5588 dB (at least 72) at tt_hot_low
- tt_bcs_hot_low: dc_gain_stretch, missed on the schematic: 68.3579 dB (at least 72) at tt_bcs_hot_low
- tt_wcs_hot_low: dc_gain_stretch, missed on the schematic: 68.7347 dB (at least 72) at tt_wcs_hot_low
- ff_bcs_hot_low: dc_gain_stretch, missed on the schematic: 66.7037 dB (at least 72) at ff_bcs_hot_low
- ff_wcs_hot_low: dc_gain_stretch, missed on the schematic: 66.9326 dB (at least 72) at ff_wcs_hot_low

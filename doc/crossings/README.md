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

    signoff sim crossings/crossings.toml function settle gain startup loop cmloop fvf noise --corner CROSSING --samples 0 -j 3

and at 85 C and 1.08 V also settle with the input common mode 50 mV below and above half the supply,

    signoff sim crossings/crossings.toml settle --corner CROSSING --at cm_offset=-0.05,0.05 --samples 0 -j 2

Each crossing keeps its page here (CROSSING.md) with the sign-off tables unchanged. A run that stops or prints no figure is a miss. The target writes every page and then fails if any run was not met.

## 3 Results

The figures of each crossing are listed below, with the misses in bold. The last two columns are the worst settling time and the worst long-hold span error with the input common mode 50 mV off.

| Crossing | Function (mV) | Settling (ns) | Output CM (mV) | Gain (dB) | Loop PM (deg) | CM PM (deg) | FVF PM (deg) | Start-up (us) | Noise (uV) | Settling, CM off (ns) | Span error, CM off (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_bcs_cold | 0.7461 | 16.35 | 7.251 | 75.21 | 73.84 | 85.46 | 48.16 | 1.25 | 178.4 |  |  |
| ss_bcs_hot | 1.063 | 26.69 | 7.911 | 67.11 | 65.63 | 76.42 | 48.62 | 1.45 | **210.3** |  |  |
| ff_wcs | 0.8404 | 20.4 | **17.71** | 80.66 | 71.42 | 90.77 | 61.07 | 1.25 | 165.4 |  |  |
| tt_wcs | 0.719 | 19.2 | **16.17** | 76.02 | 71.82 | 85.52 | 53.81 | 1.25 | 181.7 |  |  |
| tt_bcs | 0.9279 | 19.96 | **14.44** | 75.86 | 63.99 | 83.77 | 54.11 | 1.35 | 194.2 |  |  |
| tt_hot_low | 1.073 | 28.11 | **11.78** | 68.71 | 66.98 | 74.24 | 52.89 | 1.35 | 198.2 | 29.16 | 2.01 |
| tt_bcs_hot_low | 1.209 | 27.07 | **10.38** | 68.61 | 63.63 | 72.61 | 52.58 | 1.35 | **208.1** | 28.49 | 2.22 |
| tt_wcs_hot_low | 0.9331 | 23.14 | **13.75** | 68.8 | 70.3 | 75.7 | 53.17 | 1.35 | 190.8 | 25.69 | 1.85 |
| ff_bcs_hot_low | 1.556 | 27.67 | **25** | **64.71** | 62.82 | 69.91 | 58.78 | 1.35 | **207.6** | **50** | 3.15 |
| ff_wcs_hot_low | 1.448 | 29.65 | **30.28** | **62.47** | 68.73 | 74.07 | 59.91 | 1.25 | 188.5 | 32.24 | 2.92 |

## 4 Misses

Every row that was not met is listed with its figure, in the sign-off's words.

- ss_bcs_hot: noise, missed on the schematic: 210.33 uV (at most 200) at ss_bcs_hot
- ff_wcs: output_cm_settling, missed on the schematic: 17.7059 mV (at most 10) at ff_wcs
- tt_wcs: output_cm_settling, missed on the schematic: 16.1706 mV (at most 10) at tt_wcs
- tt_bcs: output_cm_settling, missed on the schematic: 14.4431 mV (at most 10) at tt_bcs
- tt_hot_low: output_cm_settling, missed on the schematic: 11.7837 mV (at most 10) at tt_hot_low
- tt_hot_low: output_cm_settling, missed on the schematic: 25.1225 mV (at most 10) at tt_hot_low cm_offset=0.05; 2 values from 4.9134 to 25.122, 1 outside
- tt_bcs_hot_low: output_cm_settling, missed on the schematic: 10.3809 mV (at most 10) at tt_bcs_hot_low
- tt_bcs_hot_low: noise, missed on the schematic: 208.061 uV (at most 200) at tt_bcs_hot_low
- tt_bcs_hot_low: output_cm_settling, missed on the schematic: 23.9015 mV (at most 10) at tt_bcs_hot_low cm_offset=0.05; 2 values from 3.2108 to 23.901, 1 outside
- tt_wcs_hot_low: output_cm_settling, missed on the schematic: 13.7498 mV (at most 10) at tt_wcs_hot_low
- tt_wcs_hot_low: output_cm_settling, missed on the schematic: 26.0867 mV (at most 10) at tt_wcs_hot_low cm_offset=0.05; 2 values from 6.6323 to 26.087, 1 outside
- ff_bcs_hot_low: output_cm_settling, missed on the schematic: 24.9953 mV (at most 10) at ff_bcs_hot_low
- ff_bcs_hot_low: dc_gain, missed on the schematic: 64.7126 dB (at least 66) at ff_bcs_hot_low
- ff_bcs_hot_low: noise, missed on the schematic: 207.604 uV (at most 200) at ff_bcs_hot_low
- ff_bcs_hot_low: settling, missed on the schematic: 50 ns (at most 40) at ff_bcs_hot_low cm_offset=-0.05; 2 values from 29.388 to 50, 1 outside
- ff_bcs_hot_low: output_cm_settling, missed on the schematic: 46.0422 mV (at most 10) at ff_bcs_hot_low cm_offset=0.05; 2 values from 14.997 to 46.042, 2 outside
- ff_wcs_hot_low: output_cm_settling, missed on the schematic: 30.278 mV (at most 10) at ff_wcs_hot_low
- ff_wcs_hot_low: dc_gain, missed on the schematic: 62.4713 dB (at least 66) at ff_wcs_hot_low
- ff_wcs_hot_low: output_cm_settling, missed on the schematic: 50.4069 mV (at most 10) at ff_wcs_hot_low cm_offset=0.05; 2 values from 19.876 to 50.407, 2 outside

The stretch goals below were not reached. They gate nothing.

- ss_bcs_hot: dc_gain_stretch, missed on the schematic: 67.1072 dB (at least 72) at ss_bcs_hot
- tt_hot_low: dc_gain_stretch, missed on the schematic: 68.7146 dB (at least 72) at tt_hot_low
- tt_bcs_hot_low: dc_gain_stretch, missed on the schematic: 68.6136 dB (at least 72) at tt_bcs_hot_low
- tt_wcs_hot_low: dc_gain_stretch, missed on the schematic: 68.7951 dB (at least 72) at tt_wcs_hot_low
- ff_bcs_hot_low: dc_gain_stretch, missed on the schematic: 64.7126 dB (at least 72) at ff_bcs_hot_low
- ff_wcs_hot_low: dc_gain_stretch, missed on the schematic: 62.4713 dB (at least 72) at ff_wcs_hot_low

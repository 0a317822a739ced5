# Crossing runs

Written by `make crossings` with crossings/tables.py. Do not edit by hand.

## 1 Crossings

Each locked corner pairs its transistor corner with the passive corner of the same speed (typical passives at tt). The sign-off configuration also holds gain, settling and FVF margin with typical and fast transistors at 85 C and 1.08 V. The crossings below take the resistors, capacitors and HBTs to the other side of each transistor corner, and run every testbench at 85 C and 1.08 V with typical and fast transistors and each passive corner. The power testbench is left out because its row holds at the typical corner alone. The crossing configuration repeats the library, the simulator options, the testbenches and the limits of the rows that hold at every corner. CI does not run it. The drawn blocks (core) are simulated from their extracted layouts and the others from their schematics. The cmloop, fvf and headroom testbenches include the schematic ota and cmfb themselves, because they break loops inside the core or read its devices by name.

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

    signoff sim crossings/crossings.toml function settle gain headroom startup phases pdown loop cmloop fvf noise --corner CROSSING --samples 0 -j 2

and at 85 C and 1.08 V also settle with the input common mode 50 mV below and above half the supply,

    signoff sim crossings/crossings.toml settle --corner CROSSING --at cm_offset=-0.05,0.05 --samples 0 -j 2

The runs are independent, so `make -j4 crossings CROSSING_JOBS=2` runs four crossings side by side. Each crossing keeps its page here (CROSSING.md) with the sign-off tables unchanged. A run that stops or prints no figure is a miss. The target writes every page and then fails if any run was not met.

## 3 Results

The figures of each crossing are listed below, with the misses in bold. The last two columns are the worst settling time and the worst long-hold span error with the input common mode 50 mV off.

| Crossing | Function (mV) | Settling (ns) | Output CM (mV) | CM from vocm (mV) | Gain (dB) | Loop PM (deg) | CM PM (deg) | FVF PM (deg) | Start-up (us) | Noise (uV) | CM excursion (mV) | Band margin (mV) | Error amp room (mV) | Phase delay (ns) | Phase gap (ns) | Wake-up (us) | PD current (uA) | Settling, CM off (ns) | Span error, CM off (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_bcs_cold | 0.6952 | 22.43 | 3.873 | 5.303 | 79.24 | 73.76 | 49.06 | 65 | 1.05 | 166.2 | 8.878 | 0.8896 | 60.73 | 1.368 | 0.5096 | 0.18 | 0.04257 |  |  |
| ss_bcs_hot | 1.089 | 29.82 | 2.942 | 2.934 | 68.61 | 66.96 | 51.85 | 52.74 | 1.05 | 194.3 | 4.193 | 0.8214 | **35.44** | 1.396 | 0.5043 | 0.23 | 0.1271 |  |  |
| ff_wcs | 0.5509 | 26.05 | 2.716 | 2.561 | 80.42 | 71.84 | 46.6 | 63.3 | 1.05 | 152.6 | 6.24 | 0.9422 | 222.4 | 0.6563 | 0.2426 | 0.18 | 0.1861 |  |  |
| tt_wcs | 0.6921 | 28.24 | 2.726 | 2.757 | 75.77 | 73.53 | 50.02 | 58.08 | 0.95 | 167.5 | 2.892 | 0.9067 | 127.1 | 0.948 | 0.3516 | 0.18 | 0.1201 |  |  |
| tt_bcs | 0.7769 | 22.19 | 2.739 | 2.047 | 75.56 | 66.19 | 50.43 | 57.9 | 0.95 | 179.2 | 10.93 | 0.8427 | 123.4 | 0.9083 | 0.3316 | 0.18 | 0.127 |  |  |
| tt_hot_low | 0.953 | 28.88 | 1.128 | 0.7232 | 68.52 | 68.93 | 50.38 | 54.63 | 0.95 | 182.9 | 5.36 | **0.1901** | **49.59** | 1.159 | 0.4247 | 0.23 | 0.3269 | 30.63 | 1.72 |
| tt_bcs_hot_low | 1.201 | 30.73 | 1.393 | 0.9632 | 68.32 | 65.34 | 50.53 | 54.39 | 0.95 | 192.1 | 5.994 | 0.8006 | **47.26** | 1.134 | 0.4131 | 0.23 | 0.3284 | 30.76 | 1.90 |
| tt_wcs_hot_low | 0.9362 | 30.54 | 0.8691 | 0.6113 | 68.69 | 72.39 | 50.16 | 54.83 | 0.95 | 176 | 4.802 | 0.8841 | 51.59 | 1.183 | 0.4363 | 0.33 | 0.3232 | 33.49 | 1.58 |
| ff_bcs_hot_low | 1.338 | 31.77 | 2.24 | 4.503 | 66.93 | 65.29 | 49.16 | 56.37 | 0.95 | 191.9 | 9.39 | 0.7093 | 61.71 | 0.9332 | 0.3341 | 0.23 | **1.161** | 31.86 | 2.44 |
| ff_wcs_hot_low | 0.967 | 28.49 | 2.896 | 4.393 | 67.15 | 71.76 | 48.44 | 56.77 | 0.95 | 174.1 | 8.123 | 0.722 | 65.81 | 0.9732 | 0.3539 | 0.33 | **1.159** | 33.43 | 2.06 |

## 4 Misses

Every row that was not met is listed with its figure, in the sign-off's words.

- ss_bcs_hot: error_amp_headroom, missed on the schematic: 35.4357 mV (at least 50) at ss_bcs_hot
- tt_hot_low: band_margin, missed on the schematic: 0.190051 mV (at least 0.3) at tt_hot_low
- tt_hot_low: error_amp_headroom, missed on the schematic: 49.5911 mV (at least 50) at tt_hot_low
- tt_bcs_hot_low: error_amp_headroom, missed on the schematic: 47.2574 mV (at least 50) at tt_bcs_hot_low

The stretch goals below were not reached. They gate nothing.

- ss_bcs_hot: dc_gain_stretch, missed on the schematic: 68.6066 dB (at least 72) at ss_bcs_hot
- tt_hot_low: dc_gain_stretch, missed on the schematic: 68.5213 dB (at least 72) at tt_hot_low
- tt_bcs_hot_low: dc_gain_stretch, missed on the schematic: 68.324 dB (at least 72) at tt_bcs_hot_low
- tt_wcs_hot_low: dc_gain_stretch, missed on the schematic: 68.6881 dB (at least 72) at tt_wcs_hot_low
- ff_bcs_hot_low: dc_gain_stretch, missed on the schematic: 66.9299 dB (at least 72) at ff_bcs_hot_low
- ff_bcs_hot_low: pd_current, missed on the schematic: 1.16143 uA (at most 1) at ff_bcs_hot_low
- ff_wcs_hot_low: dc_gain_stretch, missed on the schematic: 67.1472 dB (at least 72) at ff_wcs_hot_low
- ff_wcs_hot_low: pd_current, missed on the schematic: 1.15908 uA (at most 1) at ff_wcs_hot_low

# Results: extracted core

Written by tools/results.py (`make results`) from the reports of the
last sign-off runs. Do not edit.

Their testbenches simulate the core extracted from its layout,
with the blocks not drawn from their schematics. The table
below gives each such row with the worst figure over its
corners and the run that made it. The sign-off writes 'on the
schematic' in a figure whenever any block of the run is a
schematic, as bias, sampler and phasegen are here.

| Configuration | Row | Limit | Status | Figure | Run |
|---|---|---|---|---|---|
| core | dc_gain | at least 66 dB | pass | 69.0655 dB (at least 66) at slow_hot; 4 values from 69.066 to 80.364 | `signoff run signoff/core.toml` (PASS) |
| sylhold | function_typical | at most 3 mV | pass | 0.706 mV (at most 3) at tt | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | function | at most 3 mV | pass | 1.0577 mV (at most 3) at slow_hot; 4 values from 0.631 to 1.0577 | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | settling | at most 40 ns | pass | 34.3618 ns (at most 40) at slow_hot; 4 values from 15.844 to 34.362 | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | settling_yield | at least 0.975 | pass | 1 (at least 0.975) at slow_cold, mean of 40 samples | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | dc_gain | at least 66 dB | pass | 68.9985 dB (at least 66) at slow_hot; 4 values from 68.999 to 80.248 | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | phase_margin | at least 60 deg | pass | 68.1251 deg (at least 60) at fast_cold; 4 values from 68.125 to 79.865 | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | startup | at most 5 us | pass | 0.95 us (at most 5) at tt; 4 values from 0.95 to 0.95 | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | noise | at most 200 uV | pass | 179.766 uV (at most 200) at slow_hot; 4 values from 160.94 to 179.77 | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | power | at most 2.8 mW | pass | 1.23947 mW (at most 2.8) at tt | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | phase_delay | at most 1.5 ns | pass | 1.4556 ns (at most 1.5) at slow_hot; 4 values from 0.6278 to 1.4556 | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | phase_gap | at least 0.2 ns | pass | 0.2271 ns (at least 0.2) at fast_cold; 4 values from 0.2271 to 0.5439 | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | settling_fast_hot_low | at most 40 ns | pass | 31.8616 ns (at most 40) at fast_cold cm_offset=0.05 temp=85 vdd=1.08; 6 values from 26.067 to 31.862 | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | dc_gain_fast_hot_low | at least 66 dB | pass | 66.9299 dB (at least 66) at fast_cold temp=85 vdd=1.08; 2 values from 66.93 to 68.521 | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | output_cm_settling | at most 10 mV | pass | 3.8094 mV (at most 10) at slow_cold; 4 values from 2.5475 to 3.8094 | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | ocm_level | at most 15 mV | pass | 5.4399 mV (at most 15) at slow_cold; 4 values from 1.4155 to 5.4399 | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | cm_excursion | at most 15 mV | fail | 27.2806 mV (at most 15) at fast_cold; 4 values from 3.7265 to 27.281, 1 outside | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | band_margin | at least 0.3 mV | pass | 0.644254 mV (at least 0.3) at fast_cold; 4 values from 0.64425 to 0.91955 | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | band_margin_fast_hot_low | at least 0.3 mV | fail | 0.190051 mV (at least 0.3) at tt cm_offset=0 temp=85 vdd=1.08; 6 values from 0.19005 to 0.88415, 1 outside | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | pd_current | at most 1 uA | pass | 0.113583 uA (at most 1) at tt | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | wakeup | at most 1 us | pass | 0.28 us (at most 1) at slow_hot; 4 values from 0.18 to 0.28 | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | dc_gain_stretch | at least 72 dB (stretch) | stretch, missed on the schematic | 68.9985 dB (at least 72) at slow_hot; 4 values from 68.999 to 80.248, 1 outside | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | pd_current_fast_cold | at most 1 uA (stretch) | stretch, met on the schematic | 0.172664 uA (at most 1) at fast_cold | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | pd_current_fast_hot | at most 1 uA (stretch) | stretch, missed on the schematic | 1.16143 uA (at most 1) at fast_cold temp=85 vdd=1.08 | `signoff run signoff/sylhold.toml` (OPEN) |

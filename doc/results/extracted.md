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
| core | dc_gain | at least 66 dB | pass | 67.0802 dB (at least 66) at slow_hot; 4 values from 67.08 to 80.645 | `signoff run signoff/core.toml` (PASS) |
| sylhold | function_typical | at most 3 mV | pass | 0.8151 mV (at most 3) at tt | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | function | at most 3 mV | pass | 0.8151 mV (at most 3) at tt; 4 values from 0.6947 to 0.8151 | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | settling | at most 40 ns | pass | 28.5841 ns (at most 40) at slow_hot; 4 values from 18.573 to 28.584 | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | settling_yield | at least 0.975 | pass | 1 (at least 0.975) at slow_cold, mean of 40 samples | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | dc_gain | at least 66 dB | pass | 67.1553 dB (at least 66) at slow_hot; 4 values from 67.155 to 80.473 | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | phase_margin | at least 60 deg | pass | 66.11 deg (at least 60) at fast_cold; 4 values from 66.11 to 81.761 | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | startup | at most 5 us | pass | 1.35 us (at most 5) at slow_hot; 4 values from 1.15 to 1.35 | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | noise | at most 200 uV | pass | 194.681 uV (at most 200) at slow_hot; 4 values from 172.48 to 194.68 | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | power | at most 2.8 mW | pass | 1.06504 mW (at most 2.8) at tt | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | settling_fast_hot_low | at most 40 ns | fail | 50 ns (at most 40) at fast_cold cm_offset=-0.05 temp=85 vdd=1.08; 4 values from 27.814 to 50, 1 outside | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | dc_gain_fast_hot_low | at least 66 dB | fail | 64.7126 dB (at least 66) at fast_cold temp=85 vdd=1.08; 2 values from 64.713 to 68.715, 1 outside | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | output_cm_settling | at most 10 mV | fail | 15.3776 mV (at most 10) at tt; 4 values from 9.2826 to 15.378, 2 outside | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | dc_gain_stretch | at least 72 dB (stretch) | stretch, missed on the schematic | 67.1553 dB (at least 72) at slow_hot; 4 values from 67.155 to 80.473, 1 outside | `signoff run signoff/sylhold.toml` (OPEN) |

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
| core | dc_gain | at least 66 dB | pass | 69.0791 dB (at least 66) at slow_hot; 4 values from 69.079 to 80.328 | `signoff run signoff/core.toml` (PASS) |
| sylhold | function_typical | at most 3 mV | pass | 0.801 mV (at most 3) at tt | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | function | at most 3 mV | pass | 0.8835 mV (at most 3) at slow_hot; 4 values from 0.737 to 0.8835 | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | settling | at most 40 ns | pass | 31.0615 ns (at most 40) at slow_hot; 4 values from 18.849 to 31.061 | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | settling_yield | at least 0.975 | pass | 1 (at least 0.975) at slow_cold, mean of 40 samples | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | dc_gain | at least 66 dB | pass | 69.0721 dB (at least 66) at slow_hot; 4 values from 69.072 to 80.133 | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | phase_margin | at least 60 deg | pass | 68.6018 deg (at least 60) at fast_cold; 4 values from 68.602 to 81.454 | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | startup | at most 5 us | pass | 0.95 us (at most 5) at tt; 4 values from 0.95 to 0.95 | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | noise | at most 200 uV | pass | 180.28 uV (at most 200) at slow_hot; 4 values from 158.82 to 180.28 | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | power | at most 2.8 mW | pass | 1.16058 mW (at most 2.8) at tt | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | settling_fast_hot_low | at most 40 ns | pass | 32.1448 ns (at most 40) at fast_cold cm_offset=0.05 temp=85 vdd=1.08; 4 values from 31.591 to 32.145 | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | dc_gain_fast_hot_low | at least 66 dB | pass | 66.7037 dB (at least 66) at fast_cold temp=85 vdd=1.08; 2 values from 66.704 to 68.559 | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | output_cm_settling | at most 10 mV | pass | 7.4712 mV (at most 10) at tt; 4 values from 4.5722 to 7.4712 | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | ocm_level | at most 15 mV | pass | 7.2614 mV (at most 15) at slow_cold; 4 values from 3.8079 to 7.2614 | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | dc_gain_stretch | at least 72 dB (stretch) | stretch, missed on the schematic | 69.0721 dB (at least 72) at slow_hot; 4 values from 69.072 to 80.133, 1 outside | `signoff run signoff/sylhold.toml` (OPEN) |

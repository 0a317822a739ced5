# Results: schematic

Written by tools/results.py (`make results`) from the reports of the
last sign-off runs. Do not edit.

Their testbenches simulate every block from its schematic,
because they break loops inside the core or read its
devices by name. The table below gives each such row with
the worst figure over its corners and the run that made it.

| Configuration | Row | Limit | Status | Figure | Run |
|---|---|---|---|---|---|
| sylhold | cm_phase_margin | at least 45 deg | pass | 47.5041 deg (at least 45) at fast_cold; 4 values from 47.504 to 51.937 | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | fvf_phase_margin | at least 45 deg | pass | 53.1561 deg (at least 45) at slow_hot; 4 values from 53.156 to 65.166 | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | fvf_phase_margin_fast_hot_low | at least 45 deg | pass | 54.6295 deg (at least 45) at tt temp=85 vdd=1.08; 2 values from 54.63 to 56.367 | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | error_amp_headroom | at least 50 mV | pass | 64.7036 mV (at least 50) at slow_cold | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | headroom_margin | at least 50 mV (stretch) | stretch, missed on the schematic | -26.0124 mV (at least 50) at slow_hot; 2 values from -26.012 to 5.1459, 2 outside | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | error_amp_headroom_hot | at least 50 mV (stretch) | stretch, missed on the schematic | 39.514 mV (at least 50) at slow_hot | `signoff run signoff/sylhold.toml` (OPEN) |

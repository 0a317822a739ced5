# Results: schematic

Written by tools/results.py (`make results`) from the reports of the
last sign-off runs. Do not edit.

Their testbenches simulate every block from its schematic,
because they break loops inside the core or read its
devices by name. The table below gives each such row with
the worst figure over its corners and the run that made it.

| Configuration | Row | Limit | Status | Figure | Run |
|---|---|---|---|---|---|
| sylhold | cm_phase_margin | at least 45 deg | pass | 57.6648 deg (at least 45) at fast_cold; 4 values from 57.665 to 62.641 | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | fvf_phase_margin | at least 45 deg | pass | 53.6808 deg (at least 45) at slow_hot; 4 values from 53.681 to 66.61 | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | fvf_phase_margin_fast_hot_low | at least 45 deg | pass | 55.3257 deg (at least 45) at tt temp=85 vdd=1.08; 2 values from 55.326 to 57.229 | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | headroom_margin | at least 50 mV (stretch) | stretch, missed on the schematic | -23.6569 mV (at least 50) at slow_hot; 2 values from -23.657 to 8.1558, 2 outside | `signoff run signoff/sylhold.toml` (OPEN) |

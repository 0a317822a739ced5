# Results: schematic

Written by tools/results.py (`make results`) from the reports of the
last sign-off runs. Do not edit.

Their testbenches simulate every block from its schematic,
because their loops open inside the core. The table below
gives each such row with the worst figure over its corners
and the run that made it.

| Configuration | Row | Limit | Status | Figure | Run |
|---|---|---|---|---|---|
| sylhold | cm_phase_margin | at least 45 deg | pass | 78.7974 deg (at least 45) at slow_hot; 4 values from 78.797 to 89.113 | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | fvf_phase_margin | at least 45 deg | pass | 47.3121 deg (at least 45) at slow_cold; 4 values from 47.312 to 61.915 | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | fvf_phase_margin_fast_hot_low | at least 45 deg | pass | 52.8861 deg (at least 45) at tt temp=85 vdd=1.08; 2 values from 52.886 to 58.781 | `signoff run signoff/sylhold.toml` (OPEN) |

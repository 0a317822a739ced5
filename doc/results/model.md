# Results: model

Written by tools/results.py (`make results`) from the reports of the
last sign-off runs. Do not edit.

Their command benches run the real-number model in Icarus,
with its parameters taken from transistor runs of the same
corner (the core extracted from its layout, the other blocks
from their schematics), so the sign-off writes 'on the
schematic'. The model bench also runs the transistors'
settling step. The table below gives each such row with the
worst figure over its corners and the run that made it.

| Configuration | Row | Limit | Status | Figure | Run |
|---|---|---|---|---|---|
| sylhold | sfdr | at least 66 dB | pass | 74.35 dB (at least 66) at tt; 4 values from 74.35 to 77.71 | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | model_agreement | at most 5 ns | fail | 6.378 ns (at most 5) at fast_cold; 4 values from 2.779 to 6.378, 1 outside | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | sfdr_cm_low | at least 66 dB | pass | 75.69 dB (at least 66) at slow_cold; 4 values from 75.69 to 81.79 | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | sfdr_cm_high | at least 66 dB | pass | 69.38 dB (at least 66) at slow_cold; 4 values from 69.38 to 73.6 | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | sfdr_stretch | at least 72 dB (stretch) | stretch, met on the schematic | 74.35 dB (at least 72) at tt; 4 values from 74.35 to 77.71 | `signoff run signoff/sylhold.toml` (OPEN) |

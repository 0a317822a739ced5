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
| sylhold | sfdr | at least 66 dB | pass | 68.69 dB (at least 66) at slow_cold; 4 values from 68.69 to 79.35 | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | model_agreement | at most 5 ns | pass | 3.216 ns (at most 5) at fast_cold; 4 values from 1.703 to 3.216 | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | sfdr_stretch | at least 72 dB (stretch) | stretch, missed on the schematic | 68.69 dB (at least 72) at slow_cold; 4 values from 68.69 to 79.35, 1 outside | `signoff run signoff/sylhold.toml` (OPEN) |

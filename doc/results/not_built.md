# Results: not built

Written by tools/results.py (`make results`) from the reports of the
last sign-off runs. Do not edit.

Their testbenches are not built yet, so they have no figure.
The table below gives each such row and the run that found
it missing.

| Configuration | Row | Limit | Status | Figure | Run |
|---|---|---|---|---|---|
| sylhold | sfdr | at least 66 dB | fail | there is no [[bench]] named sfdr yet | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | model_agreement | at most 5 ns | fail | there is no [[bench]] named agree yet | `signoff run signoff/sylhold.toml` (OPEN) |
| sylhold | sfdr_stretch | at least 72 dB (stretch) | stretch, not measured | there is no [[bench]] named sfdr yet | `signoff run signoff/sylhold.toml` (OPEN) |

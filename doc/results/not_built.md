# Results: not built

Written by tools/results.py (`make results`) from the reports of the
last sign-off runs. Do not edit.

Their testbenches are not built yet, so they have no figure.
The table below gives each such row and the run that found
it missing.

| Configuration | Row | Limit | Status | Figure | Run |
|---|---|---|---|---|---|
| none | | | | | |

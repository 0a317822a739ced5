# Crossing tt_wcs

Written by `make crossings` from the runs of `signoff sim`. Do not edit by hand.

## 1 Corner

The crossing tt_wcs sets tt transistors, 1.20 V, 27 C, wcs passives.

## 2 Rows at the corner

The run was `signoff sim crossings/crossings.toml function settle gain startup loop cmloop fvf noise --corner tt_wcs --samples 0 -j 3`.

The sign-off reported the netlists as: Schematic of bias, phasegen, sampler.

The sign-off table follows, unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held differential output against the input level, whole circuit | at most 3 | 0.719 | mV | tt_wcs | 0.719 | 0.719 | met on the schematic |
| Settling to 1 mV after a 1.0 Vpp differential step | at most 40 | 19.202 | ns | tt_wcs | 19.202 | 19.202 | met on the schematic |
| Output common mode 40 ns into hold, from its long-hold level | at most 10 | 16.171 | mV | tt_wcs | 16.171 | 16.171 | missed on the schematic |
| OTA differential DC gain | at least 66 | 76.024 | dB | tt_wcs | 76.024 | 76.024 | met on the schematic |
| OTA differential DC gain, stretch | at least 72 | 76.024 | dB | tt_wcs | 76.024 | 76.024 | met on the schematic (stretch) |
| Closed-loop differential phase margin in hold, with sampling and next-stage loads | at least 60 | 71.818 | deg | tt_wcs | 71.818 | 71.818 | met on the schematic |
| Phase margin of the continuous-time first-stage common-mode loop | at least 45 | 85.519 | deg | tt_wcs | 85.519 | 85.519 | met on the schematic |
| Phase margin of the flipped-voltage-follower local loops | at least 45 | 53.811 | deg | tt_wcs | 53.811 | 53.811 | met on the schematic |
| From supply ramp to correct output common mode and held samples | at most 5 | 1.25 | us | tt_wcs | 1.25 | 1.25 | met on the schematic |
| Integrated differential output noise in hold, .noise plus kT/C (estimate) | at most 200 | 181.69 | uV | tt_wcs | 181.69 | 181.69 | met on the schematic |

The sign-off gave these reasons for the rows that were not met.

```
output_cm_settling, missed on the schematic: 16.1706 mV (at most 10) at tt_wcs
```

The settle testbench printed these holds and long-hold finals. A span error over 3 mV sets the settling figure to the whole 50 ns hold.

| Point | Rising hold (ns) | Falling hold (ns) | Positive final (V) | Negative final (V) | Span error (mV) |
|---|---|---|---|---|---|
| nominal | 19.20 | 18.88 | 0.49936 | -0.49961 | 1.02 |

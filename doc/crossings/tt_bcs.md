# Crossing tt_bcs

Written by `make crossings` from the runs of `signoff sim`. Do not edit by hand.

## 1 Corner

The crossing tt_bcs sets tt transistors, 1.20 V, 27 C, bcs passives.

## 2 Rows at the corner

The run was `signoff sim crossings/crossings.toml function settle gain startup loop cmloop fvf noise --corner tt_bcs --samples 0 -j 3`.

The sign-off reported the netlists as: Schematic of bias, phasegen, sampler.

The sign-off table follows, unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held differential output against the input level, whole circuit | at most 3 | 0.9279 | mV | tt_bcs | 0.9279 | 0.9279 | met on the schematic |
| Settling to 1 mV after a 1.0 Vpp differential step | at most 40 | 19.961 | ns | tt_bcs | 19.961 | 19.961 | met on the schematic |
| Output common mode 40 ns into hold, from its long-hold level | at most 10 | 14.443 | mV | tt_bcs | 14.443 | 14.443 | missed on the schematic |
| OTA differential DC gain | at least 66 | 75.856 | dB | tt_bcs | 75.856 | 75.856 | met on the schematic |
| OTA differential DC gain, stretch | at least 72 | 75.856 | dB | tt_bcs | 75.856 | 75.856 | met on the schematic (stretch) |
| Closed-loop differential phase margin in hold, with sampling and next-stage loads | at least 60 | 63.987 | deg | tt_bcs | 63.987 | 63.987 | met on the schematic |
| Phase margin of the continuous-time first-stage common-mode loop | at least 45 | 83.768 | deg | tt_bcs | 83.768 | 83.768 | met on the schematic |
| Phase margin of the flipped-voltage-follower local loops | at least 45 | 54.107 | deg | tt_bcs | 54.107 | 54.107 | met on the schematic |
| From supply ramp to correct output common mode and held samples | at most 5 | 1.35 | us | tt_bcs | 1.35 | 1.35 | met on the schematic |
| Integrated differential output noise in hold, .noise plus kT/C (estimate) | at most 200 | 194.23 | uV | tt_bcs | 194.23 | 194.23 | met on the schematic |

The sign-off gave these reasons for the rows that were not met.

```
output_cm_settling, missed on the schematic: 14.4431 mV (at most 10) at tt_bcs
```

The settle testbench printed these holds and long-hold finals. A span error over 3 mV sets the settling figure to the whole 50 ns hold.

| Point | Rising hold (ns) | Falling hold (ns) | Positive final (V) | Negative final (V) | Span error (mV) |
|---|---|---|---|---|---|
| nominal | 19.96 | 19.32 | 0.49932 | -0.49947 | 1.21 |

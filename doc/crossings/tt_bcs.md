# Crossing tt_bcs

Written by `make crossings` from the runs of `signoff sim`. Do not edit by hand.

## 1 Corner

The crossing tt_bcs sets tt transistors, 1.20 V, 27 C, bcs passives.

## 2 Rows at the corner

The run was `signoff sim crossings/crossings.toml function settle gain startup loop cmloop fvf noise --corner tt_bcs --samples 0 -j 2`.

The sign-off reported the netlists as: Schematic of bias, phasegen, sampler.

The sign-off table follows, unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held differential output against the input level, whole circuit | at most 3 | 0.8702 | mV | tt_bcs | 0.8702 | 0.8702 | met on the schematic |
| Settling to 1 mV after a 1.0 Vpp differential step | at most 40 | 22.503 | ns | tt_bcs | 22.503 | 22.503 | met on the schematic |
| Output common mode 40 ns into hold, from its long-hold level | at most 10 | 7.9297 | mV | tt_bcs | 7.9297 | 7.9297 | met on the schematic |
| Output common mode 40 ns into both full-scale holds, from vocm | at most 15 | 3.9356 | mV | tt_bcs | 3.9356 | 3.9356 | met on the schematic |
| OTA differential DC gain | at least 66 | 75.505 | dB | tt_bcs | 75.505 | 75.505 | met on the schematic |
| OTA differential DC gain, stretch | at least 72 | 75.505 | dB | tt_bcs | 75.505 | 75.505 | met on the schematic (stretch) |
| Closed-loop differential phase margin in hold, with sampling and next-stage loads | at least 60 | 66.13 | deg | tt_bcs | 66.13 | 66.13 | met on the schematic |
| Phase margin of the continuous-time first-stage common-mode loop | at least 45 | 59.533 | deg | tt_bcs | 59.533 | 59.533 | met on the schematic |
| Phase margin of the flipped-voltage-follower local loops | at least 45 | 59.527 | deg | tt_bcs | 59.527 | 59.527 | met on the schematic |
| From supply ramp to correct output common mode and held samples | at most 5 | 0.95 | us | tt_bcs | 0.95 | 0.95 | met on the schematic |
| Integrated differential output noise in hold, .noise plus kT/C (estimate) | at most 200 | 180.98 | uV | tt_bcs | 180.98 | 180.98 | met on the schematic |

The settle testbench printed these holds and long-hold finals. A span error over 3 mV sets the settling figure to the whole 50 ns hold.

| Point | Rising hold (ns) | Falling hold (ns) | Positive final (V) | Negative final (V) | Span error (mV) |
|---|---|---|---|---|---|
| nominal | 22.40 | 22.50 | 0.49968 | -0.49921 | 1.11 |

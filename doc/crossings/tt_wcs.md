# Crossing tt_wcs

Written by `make crossings` from the runs of `signoff sim`. Do not edit by hand.

## 1 Corner

The crossing tt_wcs sets tt transistors, 1.20 V, 27 C, wcs passives.

## 2 Rows at the corner

The run was `signoff sim crossings/crossings.toml function settle gain startup loop cmloop fvf noise --corner tt_wcs --samples 0 -j 2`.

The sign-off reported the netlists as: Schematic of bias, phasegen, sampler.

The sign-off table follows, unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held differential output against the input level, whole circuit | at most 3 | 0.7355 | mV | tt_wcs | 0.7355 | 0.7355 | met on the schematic |
| Settling to 1 mV after a 1.0 Vpp differential step | at most 40 | 23.377 | ns | tt_wcs | 23.377 | 23.377 | met on the schematic |
| Output common mode 40 ns into hold, from its long-hold level | at most 10 | 6.9712 | mV | tt_wcs | 6.9712 | 6.9712 | met on the schematic |
| Output common mode 40 ns into both full-scale holds, from vocm | at most 15 | 4.257 | mV | tt_wcs | 4.257 | 4.257 | met on the schematic |
| OTA differential DC gain | at least 66 | 75.723 | dB | tt_wcs | 75.723 | 75.723 | met on the schematic |
| OTA differential DC gain, stretch | at least 72 | 75.723 | dB | tt_wcs | 75.723 | 75.723 | met on the schematic (stretch) |
| Closed-loop differential phase margin in hold, with sampling and next-stage loads | at least 60 | 73.988 | deg | tt_wcs | 73.988 | 73.988 | met on the schematic |
| Phase margin of the continuous-time first-stage common-mode loop | at least 45 | 61.767 | deg | tt_wcs | 61.767 | 61.767 | met on the schematic |
| Phase margin of the flipped-voltage-follower local loops | at least 45 | 59.516 | deg | tt_wcs | 59.516 | 59.516 | met on the schematic |
| From supply ramp to correct output common mode and held samples | at most 5 | 0.95 | us | tt_wcs | 0.95 | 0.95 | met on the schematic |
| Integrated differential output noise in hold, .noise plus kT/C (estimate) | at most 200 | 167.67 | uV | tt_wcs | 167.67 | 167.67 | met on the schematic |

The settle testbench printed these holds and long-hold finals. A span error over 3 mV sets the settling figure to the whole 50 ns hold.

| Point | Rising hold (ns) | Falling hold (ns) | Positive final (V) | Negative final (V) | Span error (mV) |
|---|---|---|---|---|---|
| nominal | 23.38 | 22.13 | 0.49970 | -0.49938 | 0.92 |

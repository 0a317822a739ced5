# Crossing ff_wcs

Written by `make crossings` from the runs of `signoff sim`. Do not edit by hand.

## 1 Corner

The crossing ff_wcs sets ff transistors, 1.32 V, -40 C, wcs passives.

## 2 Rows at the corner

The run was `signoff sim crossings/crossings.toml function settle gain startup loop cmloop fvf noise --corner ff_wcs --samples 0 -j 2`.

The sign-off reported the netlists as: Schematic of bias, phasegen, sampler.

The sign-off table follows, unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held differential output against the input level, whole circuit | at most 3 | 0.6168 | mV | ff_wcs | 0.6168 | 0.6168 | met on the schematic |
| Settling to 1 mV after a 1.0 Vpp differential step | at most 40 | 19.206 | ns | ff_wcs | 19.206 | 19.206 | met on the schematic |
| Output common mode 40 ns into hold, from its long-hold level | at most 10 | 4.7345 | mV | ff_wcs | 4.7345 | 4.7345 | met on the schematic |
| Output common mode 40 ns into both full-scale holds, from vocm | at most 15 | 2.0948 | mV | ff_wcs | 2.0948 | 2.0948 | met on the schematic |
| OTA differential DC gain | at least 66 | 80.319 | dB | ff_wcs | 80.319 | 80.319 | met on the schematic |
| OTA differential DC gain, stretch | at least 72 | 80.319 | dB | ff_wcs | 80.319 | 80.319 | met on the schematic (stretch) |
| Closed-loop differential phase margin in hold, with sampling and next-stage loads | at least 60 | 74.374 | deg | ff_wcs | 74.374 | 74.374 | met on the schematic |
| Phase margin of the continuous-time first-stage common-mode loop | at least 45 | 59.439 | deg | ff_wcs | 59.439 | 59.439 | met on the schematic |
| Phase margin of the flipped-voltage-follower local loops | at least 45 | 62.641 | deg | ff_wcs | 62.641 | 62.641 | met on the schematic |
| From supply ramp to correct output common mode and held samples | at most 5 | 0.95 | us | ff_wcs | 0.95 | 0.95 | met on the schematic |
| Integrated differential output noise in hold, .noise plus kT/C (estimate) | at most 200 | 152.56 | uV | ff_wcs | 152.56 | 152.56 | met on the schematic |

The settle testbench printed these holds and long-hold finals. A span error over 3 mV sets the settling figure to the whole 50 ns hold.

| Point | Rising hold (ns) | Falling hold (ns) | Positive final (V) | Negative final (V) | Span error (mV) |
|---|---|---|---|---|---|
| nominal | 19.21 | 17.62 | 0.49984 | -0.49945 | 0.71 |

# Crossing ff_wcs

Written by `make crossings` from the runs of `signoff sim`. Do not edit by hand.

## 1 Corner

The crossing ff_wcs sets ff transistors, 1.32 V, -40 C, wcs passives.

## 2 Rows at the corner

The run was `signoff sim crossings/crossings.toml function settle gain startup loop cmloop fvf noise --corner ff_wcs --samples 0 -j 3`.

The sign-off reported the netlists as: Schematic of bias, phasegen, sampler.

The sign-off table follows, unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held differential output against the input level, whole circuit | at most 3 | 0.8404 | mV | ff_wcs | 0.8404 | 0.8404 | met on the schematic |
| Settling to 1 mV after a 1.0 Vpp differential step | at most 40 | 20.396 | ns | ff_wcs | 20.396 | 20.396 | met on the schematic |
| Output common mode 40 ns into hold, from its long-hold level | at most 10 | 17.706 | mV | ff_wcs | 17.706 | 17.706 | missed on the schematic |
| OTA differential DC gain | at least 66 | 80.66 | dB | ff_wcs | 80.66 | 80.66 | met on the schematic |
| OTA differential DC gain, stretch | at least 72 | 80.66 | dB | ff_wcs | 80.66 | 80.66 | met on the schematic (stretch) |
| Closed-loop differential phase margin in hold, with sampling and next-stage loads | at least 60 | 71.42 | deg | ff_wcs | 71.42 | 71.42 | met on the schematic |
| Phase margin of the continuous-time first-stage common-mode loop | at least 45 | 90.772 | deg | ff_wcs | 90.772 | 90.772 | met on the schematic |
| Phase margin of the flipped-voltage-follower local loops | at least 45 | 61.069 | deg | ff_wcs | 61.069 | 61.069 | met on the schematic |
| From supply ramp to correct output common mode and held samples | at most 5 | 1.25 | us | ff_wcs | 1.25 | 1.25 | met on the schematic |
| Integrated differential output noise in hold, .noise plus kT/C (estimate) | at most 200 | 165.41 | uV | ff_wcs | 165.41 | 165.41 | met on the schematic |

The sign-off gave these reasons for the rows that were not met.

```
output_cm_settling, missed on the schematic: 17.7059 mV (at most 10) at ff_wcs
```

The settle testbench printed these holds and long-hold finals. A span error over 3 mV sets the settling figure to the whole 50 ns hold.

| Point | Rising hold (ns) | Falling hold (ns) | Positive final (V) | Negative final (V) | Span error (mV) |
|---|---|---|---|---|---|
| nominal | 20.40 | 19.34 | 0.49953 | -0.49968 | 0.78 |

# Crossing ss_bcs_hot

Written by `make crossings` from the runs of `signoff sim`. Do not edit by hand.

## 1 Corner

The crossing ss_bcs_hot sets ss transistors, 1.08 V, 85 C, bcs passives.

## 2 Rows at the corner

The run was `signoff sim crossings/crossings.toml function settle gain startup loop cmloop fvf noise --corner ss_bcs_hot --samples 0 -j 2`.

The sign-off reported the netlists as: Schematic of bias, phasegen, sampler.

The sign-off table follows, unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held differential output against the input level, whole circuit | at most 3 | 1.2263 | mV | ss_bcs_hot | 1.2263 | 1.2263 | met on the schematic |
| Settling to 1 mV after a 1.0 Vpp differential step | at most 40 | 30.636 | ns | ss_bcs_hot | 30.636 | 30.636 | met on the schematic |
| Output common mode 40 ns into hold, from its long-hold level | at most 10 | 7.8004 | mV | ss_bcs_hot | 7.8004 | 7.8004 | met on the schematic |
| Output common mode 40 ns into both full-scale holds, from vocm | at most 15 | 5.5759 | mV | ss_bcs_hot | 5.5759 | 5.5759 | met on the schematic |
| OTA differential DC gain | at least 66 | 68.692 | dB | ss_bcs_hot | 68.692 | 68.692 | met on the schematic |
| OTA differential DC gain, stretch | at least 72 | 68.692 | dB | ss_bcs_hot | 68.692 | 68.692 | missed on the schematic (stretch) |
| Closed-loop differential phase margin in hold, with sampling and next-stage loads | at least 60 | 66.731 | deg | ss_bcs_hot | 66.731 | 66.731 | met on the schematic |
| Phase margin of the continuous-time first-stage common-mode loop | at least 45 | 60.283 | deg | ss_bcs_hot | 60.283 | 60.283 | met on the schematic |
| Phase margin of the flipped-voltage-follower local loops | at least 45 | 53.307 | deg | ss_bcs_hot | 53.307 | 53.307 | met on the schematic |
| From supply ramp to correct output common mode and held samples | at most 5 | 1.05 | us | ss_bcs_hot | 1.05 | 1.05 | met on the schematic |
| Integrated differential output noise in hold, .noise plus kT/C (estimate) | at most 200 | 196.25 | uV | ss_bcs_hot | 196.25 | 196.25 | met on the schematic |

The stretch goals below were not reached. They gate nothing.

```
dc_gain_stretch, missed on the schematic: 68.6925 dB (at least 72) at ss_bcs_hot
```

The settle testbench printed these holds and long-hold finals. A span error over 3 mV sets the settling figure to the whole 50 ns hold.

| Point | Rising hold (ns) | Falling hold (ns) | Positive final (V) | Negative final (V) | Span error (mV) |
|---|---|---|---|---|---|
| nominal | 30.49 | 30.64 | 0.49935 | -0.49898 | 1.66 |

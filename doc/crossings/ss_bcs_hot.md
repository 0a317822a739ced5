# Crossing ss_bcs_hot

Written by `make crossings` from the runs of `signoff sim`. Do not edit by hand.

## 1 Corner

The crossing ss_bcs_hot sets ss transistors, 1.08 V, 85 C, bcs passives.

## 2 Rows at the corner

The run was `signoff sim crossings/crossings.toml function settle gain startup loop cmloop fvf noise --corner ss_bcs_hot --samples 0 -j 3`.

The sign-off reported the netlists as: Schematic of bias, phasegen, sampler.

The sign-off table follows, unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held differential output against the input level, whole circuit | at most 3 | 1.0626 | mV | ss_bcs_hot | 1.0626 | 1.0626 | met on the schematic |
| Settling to 1 mV after a 1.0 Vpp differential step | at most 40 | 26.686 | ns | ss_bcs_hot | 26.686 | 26.686 | met on the schematic |
| Output common mode 40 ns into hold, from its long-hold level | at most 10 | 7.9113 | mV | ss_bcs_hot | 7.9113 | 7.9113 | met on the schematic |
| OTA differential DC gain | at least 66 | 67.107 | dB | ss_bcs_hot | 67.107 | 67.107 | met on the schematic |
| OTA differential DC gain, stretch | at least 72 | 67.107 | dB | ss_bcs_hot | 67.107 | 67.107 | missed on the schematic (stretch) |
| Closed-loop differential phase margin in hold, with sampling and next-stage loads | at least 60 | 65.627 | deg | ss_bcs_hot | 65.627 | 65.627 | met on the schematic |
| Phase margin of the continuous-time first-stage common-mode loop | at least 45 | 76.418 | deg | ss_bcs_hot | 76.418 | 76.418 | met on the schematic |
| Phase margin of the flipped-voltage-follower local loops | at least 45 | 48.624 | deg | ss_bcs_hot | 48.624 | 48.624 | met on the schematic |
| From supply ramp to correct output common mode and held samples | at most 5 | 1.45 | us | ss_bcs_hot | 1.45 | 1.45 | met on the schematic |
| Integrated differential output noise in hold, .noise plus kT/C (estimate) | at most 200 | 210.33 | uV | ss_bcs_hot | 210.33 | 210.33 | missed on the schematic |

The sign-off gave these reasons for the rows that were not met.

```
noise, missed on the schematic: 210.33 uV (at most 200) at ss_bcs_hot
```

The stretch goals below were not reached. They gate nothing.

```
dc_gain_stretch, missed on the schematic: 67.1072 dB (at least 72) at ss_bcs_hot
```

The settle testbench printed these holds and long-hold finals. A span error over 3 mV sets the settling figure to the whole 50 ns hold.

| Point | Rising hold (ns) | Falling hold (ns) | Positive final (V) | Negative final (V) | Span error (mV) |
|---|---|---|---|---|---|
| nominal | 26.69 | 26.33 | 0.49873 | -0.49929 | 1.98 |

# Crossing ss_bcs_cold

Written by `make crossings` from the runs of `signoff sim`. Do not edit by hand.

## 1 Corner

The crossing ss_bcs_cold sets ss transistors, 1.08 V, -40 C, bcs passives.

## 2 Rows at the corner

The run was `signoff sim crossings/crossings.toml function settle gain startup loop cmloop fvf noise --corner ss_bcs_cold --samples 0 -j 3`.

The sign-off reported the netlists as: Schematic of bias, phasegen, sampler.

The sign-off table follows, unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held differential output against the input level, whole circuit | at most 3 | 0.7461 | mV | ss_bcs_cold | 0.7461 | 0.7461 | met on the schematic |
| Settling to 1 mV after a 1.0 Vpp differential step | at most 40 | 16.351 | ns | ss_bcs_cold | 16.351 | 16.351 | met on the schematic |
| Output common mode 40 ns into hold, from its long-hold level | at most 10 | 7.2508 | mV | ss_bcs_cold | 7.2508 | 7.2508 | met on the schematic |
| OTA differential DC gain | at least 66 | 75.207 | dB | ss_bcs_cold | 75.207 | 75.207 | met on the schematic |
| OTA differential DC gain, stretch | at least 72 | 75.207 | dB | ss_bcs_cold | 75.207 | 75.207 | met on the schematic (stretch) |
| Closed-loop differential phase margin in hold, with sampling and next-stage loads | at least 60 | 73.843 | deg | ss_bcs_cold | 73.843 | 73.843 | met on the schematic |
| Phase margin of the continuous-time first-stage common-mode loop | at least 45 | 85.463 | deg | ss_bcs_cold | 85.463 | 85.463 | met on the schematic |
| Phase margin of the flipped-voltage-follower local loops | at least 45 | 48.164 | deg | ss_bcs_cold | 48.164 | 48.164 | met on the schematic |
| From supply ramp to correct output common mode and held samples | at most 5 | 1.25 | us | ss_bcs_cold | 1.25 | 1.25 | met on the schematic |
| Integrated differential output noise in hold, .noise plus kT/C (estimate) | at most 200 | 178.45 | uV | ss_bcs_cold | 178.45 | 178.45 | met on the schematic |

The settle testbench printed these holds and long-hold finals. A span error over 3 mV sets the settling figure to the whole 50 ns hold.

| Point | Rising hold (ns) | Falling hold (ns) | Positive final (V) | Negative final (V) | Span error (mV) |
|---|---|---|---|---|---|
| nominal | 16.35 | 15.85 | 0.49880 | -0.49996 | 1.24 |

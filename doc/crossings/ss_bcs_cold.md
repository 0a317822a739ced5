# Crossing ss_bcs_cold

Written by `make crossings` from the runs of `signoff sim`. Do not edit by hand.

## 1 Corner

The crossing ss_bcs_cold sets ss transistors, 1.08 V, -40 C, bcs passives.

## 2 Rows at the corner

The run was `signoff sim crossings/crossings.toml function settle gain startup loop cmloop fvf noise --corner ss_bcs_cold --samples 0 -j 2`.

The sign-off reported the netlists as: Schematic of bias, phasegen, sampler.

The sign-off table follows, unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held differential output against the input level, whole circuit | at most 3 | 0.8406 | mV | ss_bcs_cold | 0.8406 | 0.8406 | met on the schematic |
| Settling to 1 mV after a 1.0 Vpp differential step | at most 40 | 18.791 | ns | ss_bcs_cold | 18.791 | 18.791 | met on the schematic |
| Output common mode 40 ns into hold, from its long-hold level | at most 10 | 7.3042 | mV | ss_bcs_cold | 7.3042 | 7.3042 | met on the schematic |
| Output common mode 40 ns into both full-scale holds, from vocm | at most 15 | 7.3107 | mV | ss_bcs_cold | 7.3107 | 7.3107 | met on the schematic |
| OTA differential DC gain | at least 66 | 79.226 | dB | ss_bcs_cold | 79.226 | 79.226 | met on the schematic |
| OTA differential DC gain, stretch | at least 72 | 79.226 | dB | ss_bcs_cold | 79.226 | 79.226 | met on the schematic (stretch) |
| Closed-loop differential phase margin in hold, with sampling and next-stage loads | at least 60 | 73.682 | deg | ss_bcs_cold | 73.682 | 73.682 | met on the schematic |
| Phase margin of the continuous-time first-stage common-mode loop | at least 45 | 59.565 | deg | ss_bcs_cold | 59.565 | 59.565 | met on the schematic |
| Phase margin of the flipped-voltage-follower local loops | at least 45 | 66.351 | deg | ss_bcs_cold | 66.351 | 66.351 | met on the schematic |
| From supply ramp to correct output common mode and held samples | at most 5 | 1.05 | us | ss_bcs_cold | 1.05 | 1.05 | met on the schematic |
| Integrated differential output noise in hold, .noise plus kT/C (estimate) | at most 200 | 166.14 | uV | ss_bcs_cold | 166.14 | 166.14 | met on the schematic |

The settle testbench printed these holds and long-hold finals. A span error over 3 mV sets the settling figure to the whole 50 ns hold.

| Point | Rising hold (ns) | Falling hold (ns) | Positive final (V) | Negative final (V) | Span error (mV) |
|---|---|---|---|---|---|
| nominal | 18.79 | 18.69 | 0.49970 | -0.49935 | 0.95 |

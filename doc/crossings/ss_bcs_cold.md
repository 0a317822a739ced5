# Crossing ss_bcs_cold

Written by `make crossings` from the runs of `signoff sim`. Do not edit by hand.

## 1 Corner

The crossing ss_bcs_cold sets ss transistors, 1.08 V, -40 C, bcs passives.

## 2 Rows at the corner

The run was `signoff sim crossings/crossings.toml function settle gain headroom startup phases pdown loop cmloop fvf noise --corner ss_bcs_cold --samples 0 -j 2`.

The sign-off reported the netlists as: Schematic of bias, phasegen, sampler.

The sign-off table follows, unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held differential output against the input level, whole circuit | at most 3 | 0.6952 | mV | ss_bcs_cold | 0.6952 | 0.6952 | met on the schematic |
| Settling to 1 mV after a 1.0 Vpp differential step | at most 40 | 22.427 | ns | ss_bcs_cold | 22.427 | 22.427 | met on the schematic |
| Output common mode 40 ns into hold, from its long-hold level | at most 10 | 3.8733 | mV | ss_bcs_cold | 3.8733 | 3.8733 | met on the schematic |
| Output common mode 40 ns into both full-scale holds, from vocm | at most 15 | 5.3031 | mV | ss_bcs_cold | 5.3031 | 5.3031 | met on the schematic |
| OTA differential DC gain | at least 66 | 79.244 | dB | ss_bcs_cold | 79.244 | 79.244 | met on the schematic |
| OTA differential DC gain, stretch | at least 72 | 79.244 | dB | ss_bcs_cold | 79.244 | 79.244 | met on the schematic (stretch) |
| Closed-loop differential phase margin in hold, with sampling and next-stage loads | at least 60 | 73.756 | deg | ss_bcs_cold | 73.756 | 73.756 | met on the schematic |
| Phase margin of the continuous-time first-stage common-mode loop | at least 45 | 49.056 | deg | ss_bcs_cold | 49.056 | 49.056 | met on the schematic |
| Phase margin of the flipped-voltage-follower local loops | at least 45 | 64.995 | deg | ss_bcs_cold | 64.995 | 64.995 | met on the schematic |
| From supply ramp to correct output common mode and held samples | at most 5 | 1.05 | us | ss_bcs_cold | 1.05 | 1.05 | met on the schematic |
| Integrated differential output noise in hold, .noise plus kT/C (estimate) | at most 200 | 166.16 | uV | ss_bcs_cold | 166.16 | 166.16 | met on the schematic |
| Largest distance of the output common mode from vocm, once the output is within 10 mV, to the end of each full-scale hold | at most 15 | 8.8784 | mV | ss_bcs_cold | 8.8784 | 8.8784 | met on the schematic |
| 1 mV less the largest lobe of the error after its last exit from the band, within the hold | at least 0.3 | 0.88962 | mV | ss_bcs_cold | 0.88962 | 0.88962 | met on the schematic |
| Least margin over saturation of the output common-mode error amplifier's devices in both full-scale holds (schematic core) | at least 50 | 60.729 | mV | ss_bcs_cold | 60.729 | 60.729 | met on the schematic |
| Clock rise to the later of p2 rising and p2b falling, whole circuit with the switch load | at most 1.5 | 1.3683 | ns | ss_bcs_cold | 1.3683 | 1.3683 | met on the schematic |
| Least of the early, hold and track non-overlap gaps, whole circuit with the switch load | at least 0.2 | 0.5096 | ns | ss_bcs_cold | 0.5096 | 0.5096 | met on the schematic |
| From the fall of pd to the first held sample within 1 mV of its continuous level, worse of pd asserted in track and in hold | at most 1 | 0.18 | us | ss_bcs_cold | 0.18 | 0.18 | met on the schematic |
| Supply current plus the current into iref in power-down, printed: the bound holds at the typical corner | at most 1 | 0.042567 | uA | ss_bcs_cold | 0.042567 | 0.042567 | met on the schematic (stretch) |

The settle testbench printed these holds and long-hold finals. A span error over 3 mV sets the settling figure to the whole 50 ns hold.

| Point | Rising hold (ns) | Falling hold (ns) | Positive final (V) | Negative final (V) | Span error (mV) |
|---|---|---|---|---|---|
| nominal | 22.43 | 21.40 | 0.49965 | -0.49940 | 0.95 |

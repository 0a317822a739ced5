# Crossing tt_bcs

Written by `make crossings` from the runs of `signoff sim`. Do not edit by hand.

## 1 Corner

The crossing tt_bcs sets tt transistors, 1.20 V, 27 C, bcs passives.

## 2 Rows at the corner

The run was `signoff sim crossings/crossings.toml function settle gain headroom startup phases pdown loop cmloop fvf noise --corner tt_bcs --samples 0 -j 2`.

The sign-off reported the netlists as: Schematic of bias, phasegen, sampler.

The sign-off table follows, unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held differential output against the input level, whole circuit | at most 3 | 0.7769 | mV | tt_bcs | 0.7769 | 0.7769 | met on the schematic |
| Settling to 1 mV after a 1.0 Vpp differential step | at most 40 | 22.188 | ns | tt_bcs | 22.188 | 22.188 | met on the schematic |
| Output common mode 40 ns into hold, from its long-hold level | at most 10 | 2.7385 | mV | tt_bcs | 2.7385 | 2.7385 | met on the schematic |
| Output common mode 40 ns into both full-scale holds, from vocm | at most 15 | 2.0473 | mV | tt_bcs | 2.0473 | 2.0473 | met on the schematic |
| OTA differential DC gain | at least 66 | 75.561 | dB | tt_bcs | 75.561 | 75.561 | met on the schematic |
| OTA differential DC gain, stretch | at least 72 | 75.561 | dB | tt_bcs | 75.561 | 75.561 | met on the schematic (stretch) |
| Closed-loop differential phase margin in hold, with sampling and next-stage loads | at least 60 | 66.187 | deg | tt_bcs | 66.187 | 66.187 | met on the schematic |
| Phase margin of the continuous-time first-stage common-mode loop | at least 45 | 50.428 | deg | tt_bcs | 50.428 | 50.428 | met on the schematic |
| Phase margin of the flipped-voltage-follower local loops | at least 45 | 57.896 | deg | tt_bcs | 57.896 | 57.896 | met on the schematic |
| From supply ramp to correct output common mode and held samples | at most 5 | 0.95 | us | tt_bcs | 0.95 | 0.95 | met on the schematic |
| Integrated differential output noise in hold, .noise plus kT/C (estimate) | at most 200 | 179.18 | uV | tt_bcs | 179.18 | 179.18 | met on the schematic |
| Largest distance of the output common mode from vocm, once the output is within 10 mV, to the end of each full-scale hold | at most 15 | 10.926 | mV | tt_bcs | 10.926 | 10.926 | met on the schematic |
| 1 mV less the largest lobe of the error after its last exit from the band, within the hold | at least 0.3 | 0.84265 | mV | tt_bcs | 0.84265 | 0.84265 | met on the schematic |
| Least margin over saturation of the output common-mode error amplifier's devices in both full-scale holds (schematic core) | at least 50 | 123.36 | mV | tt_bcs | 123.36 | 123.36 | met on the schematic |
| Clock rise to the later of p2 rising and p2b falling, whole circuit with the switch load | at most 1.5 | 0.9083 | ns | tt_bcs | 0.9083 | 0.9083 | met on the schematic |
| Least of the early, hold and track non-overlap gaps, whole circuit with the switch load | at least 0.2 | 0.3316 | ns | tt_bcs | 0.3316 | 0.3316 | met on the schematic |
| From the fall of pd to the first held sample within 1 mV of its continuous level, worse of pd asserted in track and in hold | at most 1 | 0.18 | us | tt_bcs | 0.18 | 0.18 | met on the schematic |
| Supply current plus the current into iref in power-down, printed: the bound holds at the typical corner | at most 1 | 0.12702 | uA | tt_bcs | 0.12702 | 0.12702 | met on the schematic (stretch) |

The settle testbench printed these holds and long-hold finals. A span error over 3 mV sets the settling figure to the whole 50 ns hold.

| Point | Rising hold (ns) | Falling hold (ns) | Positive final (V) | Negative final (V) | Span error (mV) |
|---|---|---|---|---|---|
| nominal | 20.32 | 22.19 | 0.49961 | -0.49928 | 1.11 |

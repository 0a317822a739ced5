# Crossing tt_bcs_hot_low

Written by `make crossings` from the runs of `signoff sim`. Do not edit by hand.

## 1 Corner

The crossing tt_bcs_hot_low sets tt transistors, 1.08 V, 85 C, bcs passives.

## 2 Rows at the corner

The run was `signoff sim crossings/crossings.toml function settle gain headroom startup phases pdown loop cmloop fvf noise --corner tt_bcs_hot_low --samples 0 -j 2`.

The sign-off reported the netlists as: Schematic of bias, phasegen, sampler.

The sign-off table follows, unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held differential output against the input level, whole circuit | at most 3 | 1.2007 | mV | tt_bcs_hot_low | 1.2007 | 1.2007 | met on the schematic |
| Settling to 1 mV after a 1.0 Vpp differential step | at most 40 | 30.732 | ns | tt_bcs_hot_low | 30.732 | 30.732 | met on the schematic |
| Output common mode 40 ns into hold, from its long-hold level | at most 10 | 1.3934 | mV | tt_bcs_hot_low | 1.3934 | 1.3934 | met on the schematic |
| Output common mode 40 ns into both full-scale holds, from vocm | at most 15 | 0.9632 | mV | tt_bcs_hot_low | 0.9632 | 0.9632 | met on the schematic |
| OTA differential DC gain | at least 66 | 68.324 | dB | tt_bcs_hot_low | 68.324 | 68.324 | met on the schematic |
| OTA differential DC gain, stretch | at least 72 | 68.324 | dB | tt_bcs_hot_low | 68.324 | 68.324 | missed on the schematic (stretch) |
| Closed-loop differential phase margin in hold, with sampling and next-stage loads | at least 60 | 65.338 | deg | tt_bcs_hot_low | 65.338 | 65.338 | met on the schematic |
| Phase margin of the continuous-time first-stage common-mode loop | at least 45 | 50.532 | deg | tt_bcs_hot_low | 50.532 | 50.532 | met on the schematic |
| Phase margin of the flipped-voltage-follower local loops | at least 45 | 54.388 | deg | tt_bcs_hot_low | 54.388 | 54.388 | met on the schematic |
| From supply ramp to correct output common mode and held samples | at most 5 | 0.95 | us | tt_bcs_hot_low | 0.95 | 0.95 | met on the schematic |
| Integrated differential output noise in hold, .noise plus kT/C (estimate) | at most 200 | 192.08 | uV | tt_bcs_hot_low | 192.08 | 192.08 | met on the schematic |
| Largest distance of the output common mode from vocm, once the output is within 10 mV, to the end of each full-scale hold | at most 15 | 5.9939 | mV | tt_bcs_hot_low | 5.9939 | 5.9939 | met on the schematic |
| 1 mV less the largest lobe of the error after its last exit from the band, within the hold | at least 0.3 | 0.80059 | mV | tt_bcs_hot_low | 0.80059 | 0.80059 | met on the schematic |
| Least margin over saturation of the output common-mode error amplifier's devices in both full-scale holds (schematic core) | at least 50 | 47.257 | mV | tt_bcs_hot_low | 47.257 | 47.257 | missed on the schematic |
| Clock rise to the later of p2 rising and p2b falling, whole circuit with the switch load | at most 1.5 | 1.1341 | ns | tt_bcs_hot_low | 1.1341 | 1.1341 | met on the schematic |
| Least of the early, hold and track non-overlap gaps, whole circuit with the switch load | at least 0.2 | 0.4131 | ns | tt_bcs_hot_low | 0.4131 | 0.4131 | met on the schematic |
| From the fall of pd to the first held sample within 1 mV of its continuous level, worse of pd asserted in track and in hold | at most 1 | 0.23 | us | tt_bcs_hot_low | 0.23 | 0.23 | met on the schematic |
| Supply current plus the current into iref in power-down, printed: the bound holds at the typical corner | at most 1 | 0.32838 | uA | tt_bcs_hot_low | 0.32838 | 0.32838 | met on the schematic (stretch) |

The sign-off gave these reasons for the rows that were not met.

```
error_amp_headroom, missed on the schematic: 47.2574 mV (at least 50) at tt_bcs_hot_low
```

The stretch goals below were not reached. They gate nothing.

```
dc_gain_stretch, missed on the schematic: 68.324 dB (at least 72) at tt_bcs_hot_low
```

The settle testbench printed these holds and long-hold finals. A span error over 3 mV sets the settling figure to the whole 50 ns hold.

| Point | Rising hold (ns) | Falling hold (ns) | Positive final (V) | Negative final (V) | Span error (mV) |
|---|---|---|---|---|---|
| nominal | 30.50 | 30.73 | 0.49928 | -0.49897 | 1.75 |

## 3 Settling with the input common mode 50 mV off

The run was `signoff sim crossings/crossings.toml settle --corner tt_bcs_hot_low --at cm_offset=-0.05,0.05 --samples 0 -j 2`.

The sign-off reported the netlists as: Schematic of bias, phasegen, sampler.

The sign-off table follows, unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Settling to 1 mV after a 1.0 Vpp differential step | at most 40 | 30.756 | ns | tt_bcs_hot_low cm_offset=0.05 | 30.717 | 30.756 | met on the schematic |
| Output common mode 40 ns into hold, from its long-hold level | at most 10 | 1.472 | mV | tt_bcs_hot_low cm_offset=0.05 | 1.331 | 1.472 | met on the schematic |
| Output common mode 40 ns into both full-scale holds, from vocm | at most 15 | 1.5655 | mV | tt_bcs_hot_low cm_offset=-0.05 | 0.942 | 1.5655 | met on the schematic |
| Largest distance of the output common mode from vocm, once the output is within 10 mV, to the end of each full-scale hold | at most 15 | 6.9195 | mV | tt_bcs_hot_low cm_offset=-0.05 | 4.4958 | 6.9195 | met on the schematic |
| 1 mV less the largest lobe of the error after its last exit from the band, within the hold | at least 0.3 | 0.78689 | mV | tt_bcs_hot_low cm_offset=-0.05 | 0.78689 | 0.79887 | met on the schematic |

The settle testbench printed these holds and long-hold finals. A span error over 3 mV sets the settling figure to the whole 50 ns hold.

| Point | Rising hold (ns) | Falling hold (ns) | Positive final (V) | Negative final (V) | Span error (mV) |
|---|---|---|---|---|---|
| cm_offset=-0.05 | 30.52 | 30.72 | 0.49983 | -0.49827 | 1.90 |
| cm_offset=0.05 | 30.36 | 30.76 | 0.49864 | -0.49958 | 1.78 |

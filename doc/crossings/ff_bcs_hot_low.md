# Crossing ff_bcs_hot_low

Written by `make crossings` from the runs of `signoff sim`. Do not edit by hand.

## 1 Corner

The crossing ff_bcs_hot_low sets ff transistors, 1.08 V, 85 C, bcs passives.

## 2 Rows at the corner

The run was `signoff sim crossings/crossings.toml function settle gain headroom startup phases pdown loop cmloop fvf noise --corner ff_bcs_hot_low --samples 0 -j 2`.

The sign-off reported the netlists as: Schematic of bias, phasegen, sampler.

The sign-off table follows, unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held differential output against the input level, whole circuit | at most 3 | 1.3377 | mV | ff_bcs_hot_low | 1.3377 | 1.3377 | met on the schematic |
| Settling to 1 mV after a 1.0 Vpp differential step | at most 40 | 31.772 | ns | ff_bcs_hot_low | 31.772 | 31.772 | met on the schematic |
| Output common mode 40 ns into hold, from its long-hold level | at most 10 | 2.2401 | mV | ff_bcs_hot_low | 2.2401 | 2.2401 | met on the schematic |
| Output common mode 40 ns into both full-scale holds, from vocm | at most 15 | 4.5029 | mV | ff_bcs_hot_low | 4.5029 | 4.5029 | met on the schematic |
| OTA differential DC gain | at least 66 | 66.93 | dB | ff_bcs_hot_low | 66.93 | 66.93 | met on the schematic |
| OTA differential DC gain, stretch | at least 72 | 66.93 | dB | ff_bcs_hot_low | 66.93 | 66.93 | missed on the schematic (stretch) |
| Closed-loop differential phase margin in hold, with sampling and next-stage loads | at least 60 | 65.292 | deg | ff_bcs_hot_low | 65.292 | 65.292 | met on the schematic |
| Phase margin of the continuous-time first-stage common-mode loop | at least 45 | 49.159 | deg | ff_bcs_hot_low | 49.159 | 49.159 | met on the schematic |
| Phase margin of the flipped-voltage-follower local loops | at least 45 | 56.367 | deg | ff_bcs_hot_low | 56.367 | 56.367 | met on the schematic |
| From supply ramp to correct output common mode and held samples | at most 5 | 0.95 | us | ff_bcs_hot_low | 0.95 | 0.95 | met on the schematic |
| Integrated differential output noise in hold, .noise plus kT/C (estimate) | at most 200 | 191.89 | uV | ff_bcs_hot_low | 191.89 | 191.89 | met on the schematic |
| Largest distance of the output common mode from vocm, once the output is within 10 mV, to the end of each full-scale hold | at most 15 | 9.3895 | mV | ff_bcs_hot_low | 9.3895 | 9.3895 | met on the schematic |
| 1 mV less the largest lobe of the error after its last exit from the band, within the hold | at least 0.3 | 0.7093 | mV | ff_bcs_hot_low | 0.7093 | 0.7093 | met on the schematic |
| Least margin over saturation of the output common-mode error amplifier's devices in both full-scale holds (schematic core) | at least 50 | 61.711 | mV | ff_bcs_hot_low | 61.711 | 61.711 | met on the schematic |
| Clock rise to the later of p2 rising and p2b falling, whole circuit with the switch load | at most 1.5 | 0.9332 | ns | ff_bcs_hot_low | 0.9332 | 0.9332 | met on the schematic |
| Least of the early, hold and track non-overlap gaps, whole circuit with the switch load | at least 0.2 | 0.3341 | ns | ff_bcs_hot_low | 0.3341 | 0.3341 | met on the schematic |
| From the fall of pd to the first held sample within 1 mV of its continuous level, worse of pd asserted in track and in hold | at most 1 | 0.23 | us | ff_bcs_hot_low | 0.23 | 0.23 | met on the schematic |
| Supply current plus the current into iref in power-down, printed: the bound holds at the typical corner | at most 1 | 1.1614 | uA | ff_bcs_hot_low | 1.1614 | 1.1614 | missed on the schematic (stretch) |

The stretch goals below were not reached. They gate nothing.

```
dc_gain_stretch, missed on the schematic: 66.9299 dB (at least 72) at ff_bcs_hot_low
pd_current, missed on the schematic: 1.16143 uA (at most 1) at ff_bcs_hot_low
```

The settle testbench printed these holds and long-hold finals. A span error over 3 mV sets the settling figure to the whole 50 ns hold.

| Point | Rising hold (ns) | Falling hold (ns) | Positive final (V) | Negative final (V) | Span error (mV) |
|---|---|---|---|---|---|
| nominal | 31.77 | 31.67 | 0.49922 | -0.49888 | 1.91 |

## 3 Settling with the input common mode 50 mV off

The run was `signoff sim crossings/crossings.toml settle --corner ff_bcs_hot_low --at cm_offset=-0.05,0.05 --samples 0 -j 2`.

The sign-off reported the netlists as: Schematic of bias, phasegen, sampler.

The sign-off table follows, unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Settling to 1 mV after a 1.0 Vpp differential step | at most 40 | 31.862 | ns | ff_bcs_hot_low cm_offset=0.05 | 31.778 | 31.862 | met on the schematic |
| Output common mode 40 ns into hold, from its long-hold level | at most 10 | 2.3332 | mV | ff_bcs_hot_low cm_offset=-0.05 | 2.1228 | 2.3332 | met on the schematic |
| Output common mode 40 ns into both full-scale holds, from vocm | at most 15 | 5.298 | mV | ff_bcs_hot_low cm_offset=-0.05 | 3.4295 | 5.298 | met on the schematic |
| Largest distance of the output common mode from vocm, once the output is within 10 mV, to the end of each full-scale hold | at most 15 | 10.604 | mV | ff_bcs_hot_low cm_offset=-0.05 | 6.9618 | 10.604 | met on the schematic |
| 1 mV less the largest lobe of the error after its last exit from the band, within the hold | at least 0.3 | 0.64413 | mV | ff_bcs_hot_low cm_offset=-0.05 | 0.64413 | 0.77915 | met on the schematic |

The settle testbench printed these holds and long-hold finals. A span error over 3 mV sets the settling figure to the whole 50 ns hold.

| Point | Rising hold (ns) | Falling hold (ns) | Positive final (V) | Negative final (V) | Span error (mV) |
|---|---|---|---|---|---|
| cm_offset=-0.05 | 31.78 | 31.63 | 0.49956 | -0.49800 | 2.44 |
| cm_offset=0.05 | 31.86 | 31.72 | 0.49860 | -0.49951 | 1.89 |

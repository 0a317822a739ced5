# Crossing tt_hot_low

Written by `make crossings` from the runs of `signoff sim`. Do not edit by hand.

## 1 Corner

The crossing tt_hot_low sets tt transistors, 1.08 V, 85 C, typical passives.

## 2 Rows at the corner

The run was `signoff sim crossings/crossings.toml function settle gain headroom startup phases pdown loop cmloop fvf noise --corner tt_hot_low --samples 0 -j 2`.

The sign-off reported the netlists as: Schematic of bias, phasegen, sampler.

The sign-off table follows, unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held differential output against the input level, whole circuit | at most 3 | 0.953 | mV | tt_hot_low | 0.953 | 0.953 | met on the schematic |
| Settling to 1 mV after a 1.0 Vpp differential step | at most 40 | 28.877 | ns | tt_hot_low | 28.877 | 28.877 | met on the schematic |
| Output common mode 40 ns into hold, from its long-hold level | at most 10 | 1.1277 | mV | tt_hot_low | 1.1277 | 1.1277 | met on the schematic |
| Output common mode 40 ns into both full-scale holds, from vocm | at most 15 | 0.7232 | mV | tt_hot_low | 0.7232 | 0.7232 | met on the schematic |
| OTA differential DC gain | at least 66 | 68.521 | dB | tt_hot_low | 68.521 | 68.521 | met on the schematic |
| OTA differential DC gain, stretch | at least 72 | 68.521 | dB | tt_hot_low | 68.521 | 68.521 | missed on the schematic (stretch) |
| Closed-loop differential phase margin in hold, with sampling and next-stage loads | at least 60 | 68.925 | deg | tt_hot_low | 68.925 | 68.925 | met on the schematic |
| Phase margin of the continuous-time first-stage common-mode loop | at least 45 | 50.381 | deg | tt_hot_low | 50.381 | 50.381 | met on the schematic |
| Phase margin of the flipped-voltage-follower local loops | at least 45 | 54.63 | deg | tt_hot_low | 54.63 | 54.63 | met on the schematic |
| From supply ramp to correct output common mode and held samples | at most 5 | 0.95 | us | tt_hot_low | 0.95 | 0.95 | met on the schematic |
| Integrated differential output noise in hold, .noise plus kT/C (estimate) | at most 200 | 182.85 | uV | tt_hot_low | 182.85 | 182.85 | met on the schematic |
| Largest distance of the output common mode from vocm, once the output is within 10 mV, to the end of each full-scale hold | at most 15 | 5.3599 | mV | tt_hot_low | 5.3599 | 5.3599 | met on the schematic |
| 1 mV less the largest lobe of the error after its last exit from the band, within the hold | at least 0.3 | 0.19005 | mV | tt_hot_low | 0.19005 | 0.19005 | missed on the schematic |
| Least margin over saturation of the output common-mode error amplifier's devices in both full-scale holds (schematic core) | at least 50 | 49.591 | mV | tt_hot_low | 49.591 | 49.591 | missed on the schematic |
| Clock rise to the later of p2 rising and p2b falling, whole circuit with the switch load | at most 1.5 | 1.1585 | ns | tt_hot_low | 1.1585 | 1.1585 | met on the schematic |
| Least of the early, hold and track non-overlap gaps, whole circuit with the switch load | at least 0.2 | 0.4247 | ns | tt_hot_low | 0.4247 | 0.4247 | met on the schematic |
| From the fall of pd to the first held sample within 1 mV of its continuous level, worse of pd asserted in track and in hold | at most 1 | 0.23 | us | tt_hot_low | 0.23 | 0.23 | met on the schematic |
| Supply current plus the current into iref in power-down, printed: the bound holds at the typical corner | at most 1 | 0.32694 | uA | tt_hot_low | 0.32694 | 0.32694 | met on the schematic (stretch) |

The sign-off gave these reasons for the rows that were not met.

```
band_margin, missed on the schematic: 0.190051 mV (at least 0.3) at tt_hot_low
error_amp_headroom, missed on the schematic: 49.5911 mV (at least 50) at tt_hot_low
```

The stretch goals below were not reached. They gate nothing.

```
dc_gain_stretch, missed on the schematic: 68.5213 dB (at least 72) at tt_hot_low
```

The settle testbench printed these holds and long-hold finals. A span error over 3 mV sets the settling figure to the whole 50 ns hold.

| Point | Rising hold (ns) | Falling hold (ns) | Positive final (V) | Negative final (V) | Span error (mV) |
|---|---|---|---|---|---|
| nominal | 23.77 | 28.88 | 0.49934 | -0.49908 | 1.58 |

## 3 Settling with the input common mode 50 mV off

The run was `signoff sim crossings/crossings.toml settle --corner tt_hot_low --at cm_offset=-0.05,0.05 --samples 0 -j 2`.

The sign-off reported the netlists as: Schematic of bias, phasegen, sampler.

The sign-off table follows, unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Settling to 1 mV after a 1.0 Vpp differential step | at most 40 | 30.628 | ns | tt_hot_low cm_offset=-0.05 | 26.067 | 30.628 | met on the schematic |
| Output common mode 40 ns into hold, from its long-hold level | at most 10 | 1.1898 | mV | tt_hot_low cm_offset=0.05 | 1.0754 | 1.1898 | met on the schematic |
| Output common mode 40 ns into both full-scale holds, from vocm | at most 15 | 1.308 | mV | tt_hot_low cm_offset=-0.05 | 1.0378 | 1.308 | met on the schematic |
| Largest distance of the output common mode from vocm, once the output is within 10 mV, to the end of each full-scale hold | at most 15 | 6.0652 | mV | tt_hot_low cm_offset=-0.05 | 4.0287 | 6.0652 | met on the schematic |
| 1 mV less the largest lobe of the error after its last exit from the band, within the hold | at least 0.3 | 0.70186 | mV | tt_hot_low cm_offset=0.05 | 0.70186 | 0.88415 | met on the schematic |

The settle testbench printed these holds and long-hold finals. A span error over 3 mV sets the settling figure to the whole 50 ns hold.

| Point | Rising hold (ns) | Falling hold (ns) | Positive final (V) | Negative final (V) | Span error (mV) |
|---|---|---|---|---|---|
| cm_offset=-0.05 | 29.83 | 30.63 | 0.49984 | -0.49844 | 1.72 |
| cm_offset=0.05 | 26.07 | 25.57 | 0.49875 | -0.49965 | 1.60 |

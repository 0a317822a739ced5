# Crossing tt_wcs_hot_low

Written by `make crossings` from the runs of `signoff sim`. Do not edit by hand.

## 1 Corner

The crossing tt_wcs_hot_low sets tt transistors, 1.08 V, 85 C, wcs passives.

## 2 Rows at the corner

The run was `signoff sim crossings/crossings.toml function settle gain headroom startup phases pdown loop cmloop fvf noise --corner tt_wcs_hot_low --samples 0 -j 2`.

The sign-off reported the netlists as: Schematic of bias, phasegen, sampler.

The sign-off table follows, unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held differential output against the input level, whole circuit | at most 3 | 0.9362 | mV | tt_wcs_hot_low | 0.9362 | 0.9362 | met on the schematic |
| Settling to 1 mV after a 1.0 Vpp differential step | at most 40 | 30.541 | ns | tt_wcs_hot_low | 30.541 | 30.541 | met on the schematic |
| Output common mode 40 ns into hold, from its long-hold level | at most 10 | 0.8691 | mV | tt_wcs_hot_low | 0.8691 | 0.8691 | met on the schematic |
| Output common mode 40 ns into both full-scale holds, from vocm | at most 15 | 0.6113 | mV | tt_wcs_hot_low | 0.6113 | 0.6113 | met on the schematic |
| OTA differential DC gain | at least 66 | 68.688 | dB | tt_wcs_hot_low | 68.688 | 68.688 | met on the schematic |
| OTA differential DC gain, stretch | at least 72 | 68.688 | dB | tt_wcs_hot_low | 68.688 | 68.688 | missed on the schematic (stretch) |
| Closed-loop differential phase margin in hold, with sampling and next-stage loads | at least 60 | 72.39 | deg | tt_wcs_hot_low | 72.39 | 72.39 | met on the schematic |
| Phase margin of the continuous-time first-stage common-mode loop | at least 45 | 50.16 | deg | tt_wcs_hot_low | 50.16 | 50.16 | met on the schematic |
| Phase margin of the flipped-voltage-follower local loops | at least 45 | 54.825 | deg | tt_wcs_hot_low | 54.825 | 54.825 | met on the schematic |
| From supply ramp to correct output common mode and held samples | at most 5 | 0.95 | us | tt_wcs_hot_low | 0.95 | 0.95 | met on the schematic |
| Integrated differential output noise in hold, .noise plus kT/C (estimate) | at most 200 | 175.98 | uV | tt_wcs_hot_low | 175.98 | 175.98 | met on the schematic |
| Largest distance of the output common mode from vocm, once the output is within 10 mV, to the end of each full-scale hold | at most 15 | 4.802 | mV | tt_wcs_hot_low | 4.802 | 4.802 | met on the schematic |
| 1 mV less the largest lobe of the error after its last exit from the band, within the hold | at least 0.3 | 0.88406 | mV | tt_wcs_hot_low | 0.88406 | 0.88406 | met on the schematic |
| Least margin over saturation of the output common-mode error amplifier's devices in both full-scale holds (schematic core) | at least 50 | 51.593 | mV | tt_wcs_hot_low | 51.593 | 51.593 | met on the schematic |
| Clock rise to the later of p2 rising and p2b falling, whole circuit with the switch load | at most 1.5 | 1.1826 | ns | tt_wcs_hot_low | 1.1826 | 1.1826 | met on the schematic |
| Least of the early, hold and track non-overlap gaps, whole circuit with the switch load | at least 0.2 | 0.4363 | ns | tt_wcs_hot_low | 0.4363 | 0.4363 | met on the schematic |
| From the fall of pd to the first held sample within 1 mV of its continuous level, worse of pd asserted in track and in hold | at most 1 | 0.33 | us | tt_wcs_hot_low | 0.33 | 0.33 | met on the schematic |
| Supply current plus the current into iref in power-down, printed: the bound holds at the typical corner | at most 1 | 0.32321 | uA | tt_wcs_hot_low | 0.32321 | 0.32321 | met on the schematic (stretch) |

The stretch goals below were not reached. They gate nothing.

```
dc_gain_stretch, missed on the schematic: 68.6881 dB (at least 72) at tt_wcs_hot_low
```

The settle testbench printed these holds and long-hold finals. A span error over 3 mV sets the settling figure to the whole 50 ns hold.

| Point | Rising hold (ns) | Falling hold (ns) | Positive final (V) | Negative final (V) | Span error (mV) |
|---|---|---|---|---|---|
| nominal | 30.54 | 29.99 | 0.49939 | -0.49917 | 1.44 |

## 3 Settling with the input common mode 50 mV off

The run was `signoff sim crossings/crossings.toml settle --corner tt_wcs_hot_low --at cm_offset=-0.05,0.05 --samples 0 -j 2`.

The sign-off reported the netlists as: Schematic of bias, phasegen, sampler.

The sign-off table follows, unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Settling to 1 mV after a 1.0 Vpp differential step | at most 40 | 33.494 | ns | tt_wcs_hot_low cm_offset=0.05 | 29.002 | 33.494 | met on the schematic |
| Output common mode 40 ns into hold, from its long-hold level | at most 10 | 0.9072 | mV | tt_wcs_hot_low cm_offset=0.05 | 0.8286 | 0.9072 | met on the schematic |
| Output common mode 40 ns into both full-scale holds, from vocm | at most 15 | 1.1742 | mV | tt_wcs_hot_low cm_offset=-0.05 | 1.0275 | 1.1742 | met on the schematic |
| Largest distance of the output common mode from vocm, once the output is within 10 mV, to the end of each full-scale hold | at most 15 | 5.514 | mV | tt_wcs_hot_low cm_offset=-0.05 | 3.2985 | 5.514 | met on the schematic |
| 1 mV less the largest lobe of the error after its last exit from the band, within the hold | at least 0.3 | 0.83488 | mV | tt_wcs_hot_low cm_offset=0.05 | 0.83488 | 0.89772 | met on the schematic |

The settle testbench printed these holds and long-hold finals. A span error over 3 mV sets the settling figure to the whole 50 ns hold.

| Point | Rising hold (ns) | Falling hold (ns) | Positive final (V) | Negative final (V) | Span error (mV) |
|---|---|---|---|---|---|
| cm_offset=-0.05 | 29.00 | 28.50 | 0.49985 | -0.49857 | 1.58 |
| cm_offset=0.05 | 33.49 | 32.99 | 0.49884 | -0.49970 | 1.47 |

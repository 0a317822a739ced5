# Crossing ff_wcs_hot_low

Written by `make crossings` from the runs of `signoff sim`. Do not edit by hand.

## 1 Corner

The crossing ff_wcs_hot_low sets ff transistors, 1.08 V, 85 C, wcs passives.

## 2 Rows at the corner

The run was `signoff sim crossings/crossings.toml function settle gain headroom startup phases pdown loop cmloop fvf noise --corner ff_wcs_hot_low --samples 0 -j 2`.

The sign-off reported the netlists as: Schematic of bias, phasegen, sampler.

The sign-off table follows, unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held differential output against the input level, whole circuit | at most 3 | 0.967 | mV | ff_wcs_hot_low | 0.967 | 0.967 | met on the schematic |
| Settling to 1 mV after a 1.0 Vpp differential step | at most 40 | 28.491 | ns | ff_wcs_hot_low | 28.491 | 28.491 | met on the schematic |
| Output common mode 40 ns into hold, from its long-hold level | at most 10 | 2.8955 | mV | ff_wcs_hot_low | 2.8955 | 2.8955 | met on the schematic |
| Output common mode 40 ns into both full-scale holds, from vocm | at most 15 | 4.3929 | mV | ff_wcs_hot_low | 4.3929 | 4.3929 | met on the schematic |
| OTA differential DC gain | at least 66 | 67.147 | dB | ff_wcs_hot_low | 67.147 | 67.147 | met on the schematic |
| OTA differential DC gain, stretch | at least 72 | 67.147 | dB | ff_wcs_hot_low | 67.147 | 67.147 | missed on the schematic (stretch) |
| Closed-loop differential phase margin in hold, with sampling and next-stage loads | at least 60 | 71.757 | deg | ff_wcs_hot_low | 71.757 | 71.757 | met on the schematic |
| Phase margin of the continuous-time first-stage common-mode loop | at least 45 | 48.436 | deg | ff_wcs_hot_low | 48.436 | 48.436 | met on the schematic |
| Phase margin of the flipped-voltage-follower local loops | at least 45 | 56.769 | deg | ff_wcs_hot_low | 56.769 | 56.769 | met on the schematic |
| From supply ramp to correct output common mode and held samples | at most 5 | 0.95 | us | ff_wcs_hot_low | 0.95 | 0.95 | met on the schematic |
| Integrated differential output noise in hold, .noise plus kT/C (estimate) | at most 200 | 174.1 | uV | ff_wcs_hot_low | 174.1 | 174.1 | met on the schematic |
| Largest distance of the output common mode from vocm, once the output is within 10 mV, to the end of each full-scale hold | at most 15 | 8.123 | mV | ff_wcs_hot_low | 8.123 | 8.123 | met on the schematic |
| 1 mV less the largest lobe of the error after its last exit from the band, within the hold | at least 0.3 | 0.72202 | mV | ff_wcs_hot_low | 0.72202 | 0.72202 | met on the schematic |
| Least margin over saturation of the output common-mode error amplifier's devices in both full-scale holds (schematic core) | at least 50 | 65.806 | mV | ff_wcs_hot_low | 65.806 | 65.806 | met on the schematic |
| Clock rise to the later of p2 rising and p2b falling, whole circuit with the switch load | at most 1.5 | 0.9732 | ns | ff_wcs_hot_low | 0.9732 | 0.9732 | met on the schematic |
| Least of the early, hold and track non-overlap gaps, whole circuit with the switch load | at least 0.2 | 0.3539 | ns | ff_wcs_hot_low | 0.3539 | 0.3539 | met on the schematic |
| From the fall of pd to the first held sample within 1 mV of its continuous level, worse of pd asserted in track and in hold | at most 1 | 0.33 | us | ff_wcs_hot_low | 0.33 | 0.33 | met on the schematic |
| Supply current plus the current into iref in power-down, printed: the bound holds at the typical corner | at most 1 | 1.1591 | uA | ff_wcs_hot_low | 1.1591 | 1.1591 | missed on the schematic (stretch) |

The stretch goals below were not reached. They gate nothing.

```
dc_gain_stretch, missed on the schematic: 67.1472 dB (at least 72) at ff_wcs_hot_low
pd_current, missed on the schematic: 1.15908 uA (at most 1) at ff_wcs_hot_low
```

The settle testbench printed these holds and long-hold finals. A span error over 3 mV sets the settling figure to the whole 50 ns hold.

| Point | Rising hold (ns) | Falling hold (ns) | Positive final (V) | Negative final (V) | Span error (mV) |
|---|---|---|---|---|---|
| nominal | 26.69 | 28.49 | 0.49933 | -0.49910 | 1.57 |

## 3 Settling with the input common mode 50 mV off

The run was `signoff sim crossings/crossings.toml settle --corner ff_wcs_hot_low --at cm_offset=-0.05,0.05 --samples 0 -j 2`.

The sign-off reported the netlists as: Schematic of bias, phasegen, sampler.

The sign-off table follows, unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Settling to 1 mV after a 1.0 Vpp differential step | at most 40 | 33.434 | ns | ff_wcs_hot_low cm_offset=0.05 | 27.045 | 33.434 | met on the schematic |
| Output common mode 40 ns into hold, from its long-hold level | at most 10 | 2.9768 | mV | ff_wcs_hot_low cm_offset=-0.05 | 2.7944 | 2.9768 | met on the schematic |
| Output common mode 40 ns into both full-scale holds, from vocm | at most 15 | 5.1511 | mV | ff_wcs_hot_low cm_offset=-0.05 | 3.329 | 5.1511 | met on the schematic |
| Largest distance of the output common mode from vocm, once the output is within 10 mV, to the end of each full-scale hold | at most 15 | 9.0868 | mV | ff_wcs_hot_low cm_offset=-0.05 | 5.8888 | 9.0868 | met on the schematic |
| 1 mV less the largest lobe of the error after its last exit from the band, within the hold | at least 0.3 | 0.38938 | mV | ff_wcs_hot_low cm_offset=-0.05 | 0.38938 | 0.84128 | met on the schematic |

The settle testbench printed these holds and long-hold finals. A span error over 3 mV sets the settling figure to the whole 50 ns hold.

| Point | Rising hold (ns) | Falling hold (ns) | Positive final (V) | Negative final (V) | Span error (mV) |
|---|---|---|---|---|---|
| cm_offset=-0.05 | 26.10 | 27.04 | 0.49961 | -0.49833 | 2.06 |
| cm_offset=0.05 | 31.44 | 33.43 | 0.49880 | -0.49964 | 1.56 |

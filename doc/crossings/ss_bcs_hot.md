# Crossing ss_bcs_hot

Written by `make crossings` from the runs of `signoff sim`. Do not edit by hand.

## 1 Corner

The crossing ss_bcs_hot sets ss transistors, 1.08 V, 85 C, bcs passives.

## 2 Rows at the corner

The run was `signoff sim crossings/crossings.toml function settle gain headroom startup phases pdown loop cmloop fvf noise --corner ss_bcs_hot --samples 0 -j 2`.

The sign-off reported the netlists as: Schematic of bias, phasegen, sampler.

The sign-off table follows, unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held differential output against the input level, whole circuit | at most 3 | 1.0891 | mV | ss_bcs_hot | 1.0891 | 1.0891 | met on the schematic |
| Settling to 1 mV after a 1.0 Vpp differential step | at most 40 | 29.82 | ns | ss_bcs_hot | 29.82 | 29.82 | met on the schematic |
| Output common mode 40 ns into hold, from its long-hold level | at most 10 | 2.9425 | mV | ss_bcs_hot | 2.9425 | 2.9425 | met on the schematic |
| Output common mode 40 ns into both full-scale holds, from vocm | at most 15 | 2.9345 | mV | ss_bcs_hot | 2.9345 | 2.9345 | met on the schematic |
| OTA differential DC gain | at least 66 | 68.607 | dB | ss_bcs_hot | 68.607 | 68.607 | met on the schematic |
| OTA differential DC gain, stretch | at least 72 | 68.607 | dB | ss_bcs_hot | 68.607 | 68.607 | missed on the schematic (stretch) |
| Closed-loop differential phase margin in hold, with sampling and next-stage loads | at least 60 | 66.962 | deg | ss_bcs_hot | 66.962 | 66.962 | met on the schematic |
| Phase margin of the continuous-time first-stage common-mode loop | at least 45 | 51.853 | deg | ss_bcs_hot | 51.853 | 51.853 | met on the schematic |
| Phase margin of the flipped-voltage-follower local loops | at least 45 | 52.74 | deg | ss_bcs_hot | 52.74 | 52.74 | met on the schematic |
| From supply ramp to correct output common mode and held samples | at most 5 | 1.05 | us | ss_bcs_hot | 1.05 | 1.05 | met on the schematic |
| Integrated differential output noise in hold, .noise plus kT/C (estimate) | at most 200 | 194.3 | uV | ss_bcs_hot | 194.3 | 194.3 | met on the schematic |
| Largest distance of the output common mode from vocm, once the output is within 10 mV, to the end of each full-scale hold | at most 15 | 4.1927 | mV | ss_bcs_hot | 4.1927 | 4.1927 | met on the schematic |
| 1 mV less the largest lobe of the error after its last exit from the band, within the hold | at least 0.3 | 0.82144 | mV | ss_bcs_hot | 0.82144 | 0.82144 | met on the schematic |
| Least margin over saturation of the output common-mode error amplifier's devices in both full-scale holds (schematic core) | at least 50 | 35.436 | mV | ss_bcs_hot | 35.436 | 35.436 | missed on the schematic |
| Clock rise to the later of p2 rising and p2b falling, whole circuit with the switch load | at most 1.5 | 1.3957 | ns | ss_bcs_hot | 1.3957 | 1.3957 | met on the schematic |
| Least of the early, hold and track non-overlap gaps, whole circuit with the switch load | at least 0.2 | 0.5043 | ns | ss_bcs_hot | 0.5043 | 0.5043 | met on the schematic |
| From the fall of pd to the first held sample within 1 mV of its continuous level, worse of pd asserted in track and in hold | at most 1 | 0.23 | us | ss_bcs_hot | 0.23 | 0.23 | met on the schematic |
| Supply current plus the current into iref in power-down, printed: the bound holds at the typical corner | at most 1 | 0.12712 | uA | ss_bcs_hot | 0.12712 | 0.12712 | met on the schematic (stretch) |

The sign-off gave these reasons for the rows that were not met.

```
error_amp_headroom, missed on the schematic: 35.4357 mV (at least 50) at ss_bcs_hot
```

The stretch goals below were not reached. They gate nothing.

```
dc_gain_stretch, missed on the schematic: 68.6066 dB (at least 72) at ss_bcs_hot
```

The settle testbench printed these holds and long-hold finals. A span error over 3 mV sets the settling figure to the whole 50 ns hold.

| Point | Rising hold (ns) | Falling hold (ns) | Positive final (V) | Negative final (V) | Span error (mV) |
|---|---|---|---|---|---|
| nominal | 29.04 | 29.82 | 0.49930 | -0.49902 | 1.68 |

# Crossing tt_wcs

Written by `make crossings` from the runs of `signoff sim`. Do not edit by hand.

## 1 Corner

The crossing tt_wcs sets tt transistors, 1.20 V, 27 C, wcs passives.

## 2 Rows at the corner

The run was `signoff sim crossings/crossings.toml function settle gain headroom startup phases pdown loop cmloop fvf noise --corner tt_wcs --samples 0 -j 2`.

The sign-off reported the netlists as: Schematic of bias, phasegen, sampler.

The sign-off table follows, unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held differential output against the input level, whole circuit | at most 3 | 0.6921 | mV | tt_wcs | 0.6921 | 0.6921 | met on the schematic |
| Settling to 1 mV after a 1.0 Vpp differential step | at most 40 | 28.238 | ns | tt_wcs | 28.238 | 28.238 | met on the schematic |
| Output common mode 40 ns into hold, from its long-hold level | at most 10 | 2.7259 | mV | tt_wcs | 2.7259 | 2.7259 | met on the schematic |
| Output common mode 40 ns into both full-scale holds, from vocm | at most 15 | 2.7566 | mV | tt_wcs | 2.7566 | 2.7566 | met on the schematic |
| OTA differential DC gain | at least 66 | 75.773 | dB | tt_wcs | 75.773 | 75.773 | met on the schematic |
| OTA differential DC gain, stretch | at least 72 | 75.773 | dB | tt_wcs | 75.773 | 75.773 | met on the schematic (stretch) |
| Closed-loop differential phase margin in hold, with sampling and next-stage loads | at least 60 | 73.531 | deg | tt_wcs | 73.531 | 73.531 | met on the schematic |
| Phase margin of the continuous-time first-stage common-mode loop | at least 45 | 50.019 | deg | tt_wcs | 50.019 | 50.019 | met on the schematic |
| Phase margin of the flipped-voltage-follower local loops | at least 45 | 58.078 | deg | tt_wcs | 58.078 | 58.078 | met on the schematic |
| From supply ramp to correct output common mode and held samples | at most 5 | 0.95 | us | tt_wcs | 0.95 | 0.95 | met on the schematic |
| Integrated differential output noise in hold, .noise plus kT/C (estimate) | at most 200 | 167.49 | uV | tt_wcs | 167.49 | 167.49 | met on the schematic |
| Largest distance of the output common mode from vocm, once the output is within 10 mV, to the end of each full-scale hold | at most 15 | 2.8915 | mV | tt_wcs | 2.8915 | 2.8915 | met on the schematic |
| 1 mV less the largest lobe of the error after its last exit from the band, within the hold | at least 0.3 | 0.90668 | mV | tt_wcs | 0.90668 | 0.90668 | met on the schematic |
| Least margin over saturation of the output common-mode error amplifier's devices in both full-scale holds (schematic core) | at least 50 | 127.09 | mV | tt_wcs | 127.09 | 127.09 | met on the schematic |
| Clock rise to the later of p2 rising and p2b falling, whole circuit with the switch load | at most 1.5 | 0.948 | ns | tt_wcs | 0.948 | 0.948 | met on the schematic |
| Least of the early, hold and track non-overlap gaps, whole circuit with the switch load | at least 0.2 | 0.3516 | ns | tt_wcs | 0.3516 | 0.3516 | met on the schematic |
| From the fall of pd to the first held sample within 1 mV of its continuous level, worse of pd asserted in track and in hold | at most 1 | 0.18 | us | tt_wcs | 0.18 | 0.18 | met on the schematic |
| Supply current plus the current into iref in power-down, printed: the bound holds at the typical corner | at most 1 | 0.12014 | uA | tt_wcs | 0.12014 | 0.12014 | met on the schematic (stretch) |

The settle testbench printed these holds and long-hold finals. A span error over 3 mV sets the settling figure to the whole 50 ns hold.

| Point | Rising hold (ns) | Falling hold (ns) | Positive final (V) | Negative final (V) | Span error (mV) |
|---|---|---|---|---|---|
| nominal | 28.24 | 26.96 | 0.49965 | -0.49943 | 0.92 |

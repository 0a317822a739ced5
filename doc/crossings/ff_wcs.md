# Crossing ff_wcs

Written by `make crossings` from the runs of `signoff sim`. Do not edit by hand.

## 1 Corner

The crossing ff_wcs sets ff transistors, 1.32 V, -40 C, wcs passives.

## 2 Rows at the corner

The run was `signoff sim crossings/crossings.toml function settle gain headroom startup phases pdown loop cmloop fvf noise --corner ff_wcs --samples 0 -j 2`.

The sign-off reported the netlists as: Schematic of bias, phasegen, sampler.

The sign-off table follows, unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held differential output against the input level, whole circuit | at most 3 | 0.5509 | mV | ff_wcs | 0.5509 | 0.5509 | met on the schematic |
| Settling to 1 mV after a 1.0 Vpp differential step | at most 40 | 26.047 | ns | ff_wcs | 26.047 | 26.047 | met on the schematic |
| Output common mode 40 ns into hold, from its long-hold level | at most 10 | 2.7155 | mV | ff_wcs | 2.7155 | 2.7155 | met on the schematic |
| Output common mode 40 ns into both full-scale holds, from vocm | at most 15 | 2.5608 | mV | ff_wcs | 2.5608 | 2.5608 | met on the schematic |
| OTA differential DC gain | at least 66 | 80.418 | dB | ff_wcs | 80.418 | 80.418 | met on the schematic |
| OTA differential DC gain, stretch | at least 72 | 80.418 | dB | ff_wcs | 80.418 | 80.418 | met on the schematic (stretch) |
| Closed-loop differential phase margin in hold, with sampling and next-stage loads | at least 60 | 71.841 | deg | ff_wcs | 71.841 | 71.841 | met on the schematic |
| Phase margin of the continuous-time first-stage common-mode loop | at least 45 | 46.595 | deg | ff_wcs | 46.595 | 46.595 | met on the schematic |
| Phase margin of the flipped-voltage-follower local loops | at least 45 | 63.304 | deg | ff_wcs | 63.304 | 63.304 | met on the schematic |
| From supply ramp to correct output common mode and held samples | at most 5 | 1.05 | us | ff_wcs | 1.05 | 1.05 | met on the schematic |
| Integrated differential output noise in hold, .noise plus kT/C (estimate) | at most 200 | 152.57 | uV | ff_wcs | 152.57 | 152.57 | met on the schematic |
| Largest distance of the output common mode from vocm, once the output is within 10 mV, to the end of each full-scale hold | at most 15 | 6.2404 | mV | ff_wcs | 6.2404 | 6.2404 | met on the schematic |
| 1 mV less the largest lobe of the error after its last exit from the band, within the hold | at least 0.3 | 0.94216 | mV | ff_wcs | 0.94216 | 0.94216 | met on the schematic |
| Least margin over saturation of the output common-mode error amplifier's devices in both full-scale holds (schematic core) | at least 50 | 222.37 | mV | ff_wcs | 222.37 | 222.37 | met on the schematic |
| Clock rise to the later of p2 rising and p2b falling, whole circuit with the switch load | at most 1.5 | 0.6563 | ns | ff_wcs | 0.6563 | 0.6563 | met on the schematic |
| Least of the early, hold and track non-overlap gaps, whole circuit with the switch load | at least 0.2 | 0.2426 | ns | ff_wcs | 0.2426 | 0.2426 | met on the schematic |
| From the fall of pd to the first held sample within 1 mV of its continuous level, worse of pd asserted in track and in hold | at most 1 | 0.18 | us | ff_wcs | 0.18 | 0.18 | met on the schematic |
| Supply current plus the current into iref in power-down, printed: the bound holds at the typical corner | at most 1 | 0.18609 | uA | ff_wcs | 0.18609 | 0.18609 | met on the schematic (stretch) |

The settle testbench printed these holds and long-hold finals. A span error over 3 mV sets the settling figure to the whole 50 ns hold.

| Point | Rising hold (ns) | Falling hold (ns) | Positive final (V) | Negative final (V) | Span error (mV) |
|---|---|---|---|---|---|
| nominal | 26.05 | 25.00 | 0.49977 | -0.49952 | 0.71 |

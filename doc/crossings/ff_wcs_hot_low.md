# Crossing ff_wcs_hot_low

Written by `make crossings` from the runs of `signoff sim`. Do not edit by hand.

## 1 Corner

The crossing ff_wcs_hot_low sets ff transistors, 1.08 V, 85 C, wcs passives.

## 2 Rows at the corner

The run was `signoff sim crossings/crossings.toml function settle gain startup loop cmloop fvf noise --corner ff_wcs_hot_low --samples 0 -j 3`.

The sign-off reported the netlists as: Schematic of bias, phasegen, sampler.

The sign-off table follows, unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held differential output against the input level, whole circuit | at most 3 | 1.4476 | mV | ff_wcs_hot_low | 1.4476 | 1.4476 | met on the schematic |
| Settling to 1 mV after a 1.0 Vpp differential step | at most 40 | 29.647 | ns | ff_wcs_hot_low | 29.647 | 29.647 | met on the schematic |
| Output common mode 40 ns into hold, from its long-hold level | at most 10 | 30.278 | mV | ff_wcs_hot_low | 30.278 | 30.278 | missed on the schematic |
| OTA differential DC gain | at least 66 | 62.471 | dB | ff_wcs_hot_low | 62.471 | 62.471 | missed on the schematic |
| OTA differential DC gain, stretch | at least 72 | 62.471 | dB | ff_wcs_hot_low | 62.471 | 62.471 | missed on the schematic (stretch) |
| Closed-loop differential phase margin in hold, with sampling and next-stage loads | at least 60 | 68.729 | deg | ff_wcs_hot_low | 68.729 | 68.729 | met on the schematic |
| Phase margin of the continuous-time first-stage common-mode loop | at least 45 | 74.066 | deg | ff_wcs_hot_low | 74.066 | 74.066 | met on the schematic |
| Phase margin of the flipped-voltage-follower local loops | at least 45 | 59.912 | deg | ff_wcs_hot_low | 59.912 | 59.912 | met on the schematic |
| From supply ramp to correct output common mode and held samples | at most 5 | 1.25 | us | ff_wcs_hot_low | 1.25 | 1.25 | met on the schematic |
| Integrated differential output noise in hold, .noise plus kT/C (estimate) | at most 200 | 188.52 | uV | ff_wcs_hot_low | 188.52 | 188.52 | met on the schematic |

The sign-off gave these reasons for the rows that were not met.

```
output_cm_settling, missed on the schematic: 30.278 mV (at most 10) at ff_wcs_hot_low
dc_gain, missed on the schematic: 62.4713 dB (at least 66) at ff_wcs_hot_low
```

The stretch goals below were not reached. They gate nothing.

```
dc_gain_stretch, missed on the schematic: 62.4713 dB (at least 72) at ff_wcs_hot_low
```

The settle testbench printed these holds and long-hold finals. A span error over 3 mV sets the settling figure to the whole 50 ns hold.

| Point | Rising hold (ns) | Falling hold (ns) | Positive final (V) | Negative final (V) | Span error (mV) |
|---|---|---|---|---|---|
| nominal | 29.65 | 26.99 | 0.49947 | -0.49890 | 1.63 |

## 3 Settling with the input common mode 50 mV off

The run was `signoff sim crossings/crossings.toml settle --corner ff_wcs_hot_low --at cm_offset=-0.05,0.05 --samples 0 -j 2`.

The sign-off reported the netlists as: Schematic of bias, phasegen, sampler.

The sign-off table follows, unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Settling to 1 mV after a 1.0 Vpp differential step | at most 40 | 32.237 | ns | ff_wcs_hot_low cm_offset=0.05 | 22.749 | 32.237 | met on the schematic |
| Output common mode 40 ns into hold, from its long-hold level | at most 10 | 50.407 | mV | ff_wcs_hot_low cm_offset=0.05 | 19.876 | 50.407 | missed on the schematic |

The sign-off gave these reasons for the rows that were not met.

```
output_cm_settling, missed on the schematic: 50.4069 mV (at most 10) at ff_wcs_hot_low cm_offset=0.05; 2 values from 19.876 to 50.407, 2 outside
```

The settle testbench printed these holds and long-hold finals. A span error over 3 mV sets the settling figure to the whole 50 ns hold.

| Point | Rising hold (ns) | Falling hold (ns) | Positive final (V) | Negative final (V) | Span error (mV) |
|---|---|---|---|---|---|
| cm_offset=-0.05 | 22.75 | 21.95 | 0.49939 | -0.49770 | 2.92 |
| cm_offset=0.05 | 32.24 | 22.89 | 0.49867 | -0.49962 | 1.72 |

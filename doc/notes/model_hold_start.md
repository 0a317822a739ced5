# Model hold start before the sampling instant

## Failure

The clean-clone sign-off (`signoff run signoff/sylhold.toml`, run by `.ci/run`) ended in SIGNOFF FAIL on the planted fault that draws the input gate's PMOS a tenth as wide. The fault must fail the sfdr row. The faulted copy read 52.69 dB at slow_cold, but its model bench at slow_hot stopped with an error, so the sign-off had no figure there and could not judge the row:

    sylhold: .../slow_hot/params/sylhold.params: need 0 <= t_sample < t_hold and t_track >= 0

## Cause

`model/extract.py` starts the model's hold loop (t_hold) one group delay of the fitted loop before the point where the transistors' slew line leaves zero (t_line). The line is fitted through the 40 and 80 % crossings of the full-scale step. At slow_hot the output slews slowest (30 V/us against 54 to 81 V/us at the other corners) after a fast first kick, so the line leaves zero early. The parameter files of that run read:

| Run | Corner | t_line (ns) | Group delay (ns) | t_hold (ns) | t_sample (ns) |
|---|---|---|---|---|---|
| design | slow_hot | 1.662 | 1.065 | 0.597 | 0.167 |
| faulted copy | slow_hot | 1.065 | 0.912 | 0.153 | 0.167 |

In the faulted copy the line asked the hold loop to start 14 ps before the sampling instant. The model takes the held value at the sampling instant and refuses a hold that starts before it.

A Python replica of the model's hold loop (clamped integrator into the fitted modes, 20 ps steps, 40 to 80 % line of the modelled output) gave the line's delay after the loop starts within 0.15 ns of the group delay at all four corners, in both the design and the faulted copy, so the group delay was not the error. The transistors' line itself leaves zero that early.

## Fix

`hold_start()` in `model/extract.py` starts the loop where the line asks, but never before one model step (20 ps) after the sampling instant. It writes how much later than the line asks into the parameter file's header, and it stops with an error when that exceeds 0.5 ns, a tenth of the model_agreement row. In the design's own runs none of the four corners needs it, so every model figure of the design is unchanged. The faulted copy's slow_hot start moves 34 ps. Three unit tests in `tests/test_extract.py` cover the three cases.

## Runs

- CI on a clean clone before the fix: SIGNOFF FAIL on the fault above; the design's own rows as in the README.
- After the fix, the faulted copy's model bench at slow_hot: `signoff sim signoff/sylhold.toml model --corner slow_hot --samples 0` in a copy with the fault's patch applied, core extracted. The parameter file's header reads 34.2 ps late, and the bench gives sfdr 60.59 dB, sfdr_cm_low 68.1 dB, sfdr_cm_high 57.36 dB and model_agreement 2.566 ns, so the sfdr row now has a figure at slow_hot and misses it, as the fault requires.

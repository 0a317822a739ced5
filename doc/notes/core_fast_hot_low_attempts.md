# Gain and span attempts at the fast, hot, low-supply crossing

At ff, 85 C and 1.08 V (passives bcs) the committed core misses two crossing rows. The gain testbench reads 65.79 dB against 66 dB. With the input common mode 50 mV low, the settle testbench settles in 29.4 ns, but its long-hold finals span 1.0 V only within 5.74 mV against 3 mV. With the common mode 50 mV high the span error is 2.80 mV. No change tried here met both rows without a regression at a sign-off corner, so the cells were left as committed.

## Cause

The cause was confirmed from node voltages at the ends of the two long holds. With the input common mode 50 mV low the summing nodes hold at 0.622 V against 0.581 V at nominal (vcmi is 0.574 V), and the FVF nodes follow them to 0.368 V. The first-stage outputs stay at vref1 (0.515 V), so the top device of the input-pair stack keeps only 89 mV of drain-source voltage. It keeps 0.13 V at nominal and 0.175 V with the common mode high. At full scale the first stage then gives 29.3 dB instead of 37.8 dB, while the second stage gives about 29 dB in both cases.

With the common mode high the second stage limits instead. The lower output sits at 0.28 V, which leaves the top device of the second-stage NMOS stack about 0.17 V. Raising the first-stage output level helps the pair and costs the second stage, so the two offsets pull in opposite directions.

The span error fits 0.6 mV plus 4.6 V divided by the full-scale open-loop gain. The factor 4.6 is the inverse feedback factor, because the gate of the input pair, which the cross-coupled sources make count about twice, loads each summing node with about 3.6 times Cs. Shrinking the pair therefore helps the span more than any gain step tried.

## Attempts

Figures are at the crossing. The span errors are given for the common mode 50 mV low and 50 mV high, in that order, and a settling time of 50 ns is the testbench's mark for a span failure. Every run is a sign-off simulation under build/ (gain in core4_NAME, settle in core4_NAMEs), made by `signoff sim signoff/sylhold.toml gain --corner fast_cold --samples 0 --out build/core4_NAME` and the same with settle into build/core4_NAMEs, on a copy of the cells with the change. Those folders were not kept.

| Name | Change from the committed cells | gain_db | Span error (mV) | Settle (ns) |
|---|---|---|---|---|
| base | none | 65.79 | 5.74 / 2.80 | 50 / 29.6 |
| a | vref1 replica 1.2 to 1.0 um, vbcm2 replica 3.84 to 3.2 um | 66.52 | 4.75 / 3.23 | 50 / 50 |
| b | vref1 replica 1.0 um, second-stage NMOS 28.5 to 23.75 um | 65.59 | 5.01 / 2.95 | 50 / 30.2 |
| d | a, pair 100 to 60 um, fixed loads 10 to 6 um, trim 7 to 4.2 um | 66.88 | 2.78 / 2.58 | 30.0 / 25.6 |
| e | d, second-stage and replica top devices 0.45 to 0.6 um | 66.32 | 2.99 / 2.90 | 26.4 / 33.3 |
| f | a, pair 45 um, fixed loads 4.5 um, trim 3.15 um | 66.02 | 2.61 / 2.69 | 42.8 / 35.9 |
| g | d, vbcm2 replica 2.9 um | 66.48 | 3.12 / 2.34 | 50 / 26.8 |
| h | d, pair stack 1.5, 0.5 and 0.5 um | 67.09 | 2.84 / 2.85 | 31.6 / 29.9 |
| i | d, lower second-stage NMOS devices 39.9 um, replica lower devices 1.4 um | 65.95 | 3.70 / 2.43 | 50 / 28.4 |
| j | d, followers 20 to 14 um | 39.51 | 23.2 / 15.7 | 50 / 50 |
| k | d, vref1 replica 0.9 um, vbcm2 replica 2.9 um | 66.29 | 2.83 / 2.84 | 30.6 / 27.9 |
| l | pair, loads and trim as d, bias as committed | 67.48 | 2.95 / 2.20 | 28.1 / 32.6 |
| m | pair 75 um, fixed loads 7.5 um, trim 5.25 um, bias as committed | not run | 3.89 / 2.33 | 50 / 31.5 |

The table holds twelve lettered attempts (there is no c), and m has no gain run. In j the pair drew more current than the narrowed loads could carry, and the first stage lost its balance. The narrower pair in d and l lowered the shunt gate from about 0.71 V to 0.63 V at the crossing, which also eases the FVF window.

## Regressions at the sign-off corners

Candidate d was run on every sign-off testbench at the four corners (build/core4_d_reg, from `signoff sim signoff/sylhold.toml function settle gain loop cmloop fvf noise power --samples 0 --out build/core4_d_reg`). At slow_hot the gain fell to 65.31 dB, settling took 43.96 ns and the function error rose to 2.93 mV. At slow_cold the operating point of the loop, cmloop, fvf and noise testbenches did not converge, and the power at fast_cold rose from 1.32 mW to 1.55 mW with the larger second-stage current. The fvf testbench at 85 C and 1.08 V also found the FVF recovery after a full-scale step slowed from 15 to 30 ns to 57 to 64 ns.

Folders ending in _sh and _sc come from the same command at slow_hot and slow_cold with every sign-off testbench. Candidate l keeps the committed bias. At slow_hot it reads 67.16 dB, but settling takes 40.27 ns (build/core4_l_sh), because the narrower pair has less transconductance. The operating point of the loop testbench at slow_cold still does not converge (build/core4_l_sc). Candidate m converges there (phase margin 85.0 degrees, build/core4_m_sc) but misses the span at the crossing.

## Committed cells at the other models

The regression run of the committed cells (build/core4_final, from `signoff sim signoff/sylhold.toml` over the sign-off testbenches with --samples 0 --out build/core4_final) also evaluates the crossing rows with the tt, ss and ff models at 85 C and 1.08 V. With the tt models and the common mode 50 mV low the span error is 3.43 mV, so that row misses there as well. The fvf testbench with the tt models at 85 C and 1.08 V stops on a too-small time step at the bias node pd, so convergence trouble at that node is not caused by the changes above. Its cause lay in the testbench pins and is mended (design note on the loop bench stall at the bias node pd).

## Directions not yet tried

A pair near 60 um meets both crossing rows. It would need a faster loop at slow_hot, for example a Miller capacitor a little smaller than the 40 um square, and a cure for the slow_cold operating point, which may be numerical. Candidate l is the natural starting point, and its slow_cold loop log (build/core4_l_sc/spec/loop/slow_cold/run.log) shows the gmin stepping failing. Start guesses for the pinned hold point now mend that failure (design note on the pinned hold point at slow_cold).

## After the headroom and pair repairs

The repairs described in the design notes on full-scale headroom and on the feedback factor (second-stage stacks two high, resized replicas, follower replica diode 6 um, pair stack 0.75, 0.5 and 0.35 um) count as the thirteenth and fourteenth attempts here. With the core extracted from its layout the whole sign-off run (`signoff run signoff/sylhold.toml`) reads 64.71 dB at the crossing, and with the input common mode 50 mV low the finals span 1.0 V within 3.15 mV (settling in 27.6 ns). With the tt models at the same point the gain is 68.72 dB and both common-mode offsets settle (27.8 and 29.2 ns), so the typical process meets every crossing row there.

## After the output common-mode loop

The output common-mode loop of the design note on the output common mode in hold counts as the fifteenth attempt here. It holds the output common mode within 7.5 mV of vocm 40 ns into every full-scale hold, so the lower output of a full-scale hold no longer sits 30 to 75 mV below where the second stage needs it. With the core extracted from its layout, the sign-off simulation of the gain testbench, which now holds -0.5, -0.45, -0.4, 0, 0.4, 0.45 and 0.5 V and prints its least 50 mV segment (`signoff sim signoff/sylhold.toml gain --corner tt,slow_cold,slow_hot,fast_cold --samples 0 -j 3`), reads 66.78 dB at the crossing and 68.55 dB with the tt models at the same point. The settle testbench of the same attempt (`signoff sim signoff/sylhold.toml settle --corner tt,slow_cold,slow_hot,fast_cold --samples 0 -j 3`) reads a span error of 2.50 mV with the input common mode 50 mV low at the crossing and 1.87 mV with it 50 mV high, and settling in 27.67 and 28.21 ns, so both rows are met there.

The crossing configuration's gain runs at 85 C and 1.08 V (`signoff sim crossings/crossings.toml gain --corner CORNER --samples 0 -j 3`, extracted core) read 66.78 dB at ff with bcs passives, 66.97 dB at ff with wcs passives, 68.35 dB at tt with bcs passives and 68.73 dB at tt with wcs passives. The ff point with wcs passives, which read 62.47 dB before, now meets the row as well. Its 2.2 dB deficit against bcs passives was never traced, and with the new loop it is down to 0.2 dB in favour of wcs.

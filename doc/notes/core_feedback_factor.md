# Feedback factor of the hold loop

The plan counts on a feedback factor of 0.75. With the pair stacked three high at 1, 0.75 and 0.5 um the loop testbench reads 0.436 at tt and 0.499 at slow_hot, after the headroom repair (`signoff sim signoff/sylhold.toml gain loop --corner slow_hot,tt --samples 0`, schematic).

## Cause

Each 100 um stack carries its gate charge on a summing node, and the cross-coupled FVF cells drive the pair's source against its gate, so that charge counts about twice against Cs of 1.6 pF. The three lengths add to 2.25 um.

## Fix

The stack was shortened to 0.75, 0.5 and 0.35 um (1.6 um in all) at the same width. Narrowing it instead raises the gate drive, which takes the drain margin of the top device and with it the gain at slow_hot. The gain testbench's least segment gain is the first figure, and each attempt below is a sign-off simulation of gain and loop at slow_hot and tt on a copy of the cells with the change (`signoff sim signoff/sylhold.toml gain loop --corner slow_hot,tt --samples 0`, schematic).

| Name | Pair change | gain_db slow_hot | beta tt | beta slow_hot | Phase margin tt (deg) |
|---|---|---|---|---|---|
| before | 100 um, 1, 0.75, 0.5 um | 68.67 | 0.436 | 0.499 | 74.6 |
| p1 | 70 um, same lengths | 59.62 | 0.521 | 0.573 | 83.5 |
| p2 | 100 um, 0.75, 0.5, 0.35 um | 67.42 | 0.534 | 0.593 | 74.6 |
| p4 | 100 um, two high, 1 and 0.5 um | 44.37 | 0.447 | no figure | 59.4 |
| p5 | 100 um, 0.6, 0.4, 0.3 um | 64.48 | 0.592 | 0.642 | 77.3 |
| p6 | 100 um, 0.75, 0.4, 0.25 um | 63.89 | 0.594 | no figure | 80.2 |
| p7 | 120 um, 0.75, 0.5, 0.35 um | 70.82 | 0.488 | 0.555 | 68.4 |

Candidate p2 was kept, the shortest stack that holds the dc_gain row with margin at slow_hot. At slow_cold and fast_cold it reads 75.60 and 80.48 dB with beta 0.588 and 0.482 (`signoff sim signoff/sylhold.toml gain loop settle --corner slow_cold,fast_cold --samples 0`). The feedback factor stays below the plan's 0.75, because a shorter stack loses the gain that the row needs. The loop testbench prints beta at every corner.

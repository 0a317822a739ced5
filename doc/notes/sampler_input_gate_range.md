# Input gate over the shifted input range

The input common mode may sit 50 mV to either side of vdd/2, so each input spans 0.19 to 0.89 V at 1.08 V. The switch sweep judged the input gate only about mid-rail, where it passed. Judged about each of the three input centres (`make sweep`, schematic devices), the gate of NMOS 120/0.4 um and PMOS 120/0.3 um, both in 5 um fingers, reads 158 + 35 = 193 ps of even-order tracking delay at slow_cold with the centre 50 mV high, against 160 ps, and a resistance of up to 174 ohm at slow_cold and 121 ohm at slow_hot, against 120 ohm. The model's tone testbench with the input centre moved reads 70.13, 68.69 and 61.95 dB at slow_cold for the centre 50 mV low, at vdd/2 and 50 mV high.

## Cause

At slow_cold both devices are near threshold from about 0.55 to 0.75 V, and the old gate's resistance peaks at 0.64 V, 0.10 V above mid-rail. About the high centre (0.59 V) the peak sits inside the span next to the centre, so the even-order spread reaches 90 ohm. Widening the gate scales the resistance down but raises the capacitance spread that the 200 ohm source must drive, so the sum of the two terms has a floor near the old gate's figure.

Two threshold levers move the peak. The halo implants lower the NMOS threshold at longer channels, and the kit's NMOS model also lowers the threshold as the finger widens (the note "Wide single-finger PMOS loses its drive" gives the figures). A grid of gates run through the sweep's deck at the four corners (NMOS 100 to 360 um wide and 0.25 to 0.5 um long, PMOS 60 to 300 um wide and 0.13 to 0.8 um long, NMOS fingers 5 to 60 um wide, several hundred gates, schematic, with Cs taken as 1.6 pF) showed the following:
- A longer NMOS helps little at these widths, because its added channel charge raises the capacitance term as fast as the halo lowers the resistance term.
- A PMOS of 0.2 um beats the 0.3 um of the old gate. A PMOS wider than about 120 um lowers the two-term sum a little but raises the RC spread of the next section about the high centre.
- Wide NMOS fingers move the peak up the range and lower it, and gain more than any length.

## Model form of the delay

The real-number model tracks with a time constant of (200 ohm + R)(Cs + Cj), in which R also drives the gate's own channel and junction capacitance, about 1.1 pF at slow_cold. The sweep prints the even-order spread of that product beside the two-term budget. The HD3 that it predicts, w times the spread over 4 at 1.904 MHz, falls within about 1 dB of the model's SFDR wherever HD3 sets it, as the table below shows.

| Gate | Corner, centre | RC spread (ps) | Predicted (dB) | Model (dB) |
|---|---|---|---|---|
| old | slow_cold, +50 mV | 274 | 61.7 | 61.95 |
| old | slow_cold, vdd/2 | 130 | 68.2 | 68.69 |
| old | slow_cold, -50 mV | 117 | 69.1 | 70.13 |
| g2 | slow_cold, +50 mV | 93 | 71.1 | 70.54 |
| g3 | slow_cold, +50 mV | 76 | 72.9 | 72.61 |

The two-term budget reads the old gate at 193 ps, or 64.8 dB by the same rule, so it is about 3 dB optimistic there. The attempts below are therefore judged on both the two-term budget and the model.

## Attempts

Each attempt is a switch sweep (`python3 tools/switch_sweep.py` on a copy of the cells, schematic devices) and a sign-off simulation of the sfdr command bench at slow_cold (`signoff sim signoff/sylhold.toml sfdr --corner slow_cold --samples 0`, extracted core with the other blocks on the schematic). The parameter file of that run then drives a copy of model/tone_tb.sv whose input centre is moved 50 mV each way, in the run folder and not in the project. The sum is the worst two-term figure over the centres and the four corners with fast_hot_low, and R max the worst resistance over the span.

| Name | NMOS | PMOS | Worst sum (ps) | R max (ohm) | Model at slow_cold, -50 mV, vdd/2, +50 mV (dB) |
|---|---|---|---|---|---|
| old | 120/0.4 um, 24 x 5 um | 120/0.3 um, 24 x 5 um | 193, slow_cold +50 mV | 174 | 70.13, 68.69, 61.95 |
| g1 | 240/0.3 um, 24 x 10 um | 160/0.2 um, 32 x 5 um | 109, slow_cold +50 mV | 105 | 73.91, 72.87, 66.54 |
| g2 | 240/0.3 um, 8 x 30 um | 120/0.2 um, 24 x 5 um | 105, slow_cold -50 mV | 107 | 72.94, 76.74, 70.54 |
| g3 | 240/0.3 um, 4 x 60 um | 120/0.2 um, 24 x 5 um | 98, slow_cold -50 mV | 95 | 73.34, 77.75, 72.61 |

g1 met the budget but left the model 0.5 dB over the sfdr row at slow_cold with the centre high, because its resistance peak still sat at 0.64 V. g2 moved the peak to 0.69 V and met the 66 dB row with 4.5 dB to spare at every centre, but not the 72 dB stretch at slow_cold with the centre high. g3 is kept. Its model figures at the other corners are in the table below.

| Corner | -50 mV (dB) | vdd/2 (dB) | +50 mV (dB) |
|---|---|---|---|
| tt | 80.01 | 80.01 | 79.40 |
| slow_cold | 73.34 | 77.75 | 72.61 |
| slow_hot | 76.79 | 77.57 | 75.22 |
| fast_cold | 79.92 | 79.92 | 79.92 |

Note that the gain of g2 and g3 rests on the kit's width scaling of the NMOS threshold near 0.65 V, which continues to 60 um fingers. The kit's models leave gate resistance out unless rfmode is set. With the 3 ohm per square that the NMOS RF model gives, a 60 um finger contacted at both ends adds about 50 ohm in series with 0.25 pF of gate, which only delays the gate's own turn-off behind the top-plate switch.

## Phase generator, wires and power

The input gates' NMOS gate area on p1 grows from 96 to 144 um^2 and their PMOS gate area on p1b falls from 72 to 48 um^2. The phase generator's delay and non-overlap gaps were read from a deck of the whole track-and-hold with the extracted core and the next stage at the corner, clocked with 0.1 ns edges, each edge at half the supply (kept in the run folder). The delay runs from the clock's rise to the later of p2 rising and p2b falling. The hold gap runs from the later of p1 falling and p1b rising to the earlier of p2 rising and p2b falling, the track gap from the later of p2 falling and p2b rising to the earliest of p1eb falling, p1 rising and p1b falling, and the early gap from p1eb rising to the earlier of p1 falling and p1b rising.

| Gate | Delay at slow_cold (ns) | Early gap at fast_cold (ns) | Hold gap at fast_cold (ns) | Track gap at fast_cold (ns) |
|---|---|---|---|---|
| old | 1.387 | 0.251 | 0.204 | 0.255 |
| g1 | 1.421 | 0.251 | 0.208 | 0.255 |
| g2 | 1.425 | 0.245 | 0.208 | 0.255 |
| g3 | 1.429 | 0.245 | 0.209 | 0.255 |

The delay stays within 1.5 ns and every gap above 0.2 ns, so the drivers are unchanged. Note that the delay is longer at slow_hot, 1.464 ns with g3 against 1.418 ns with the old gate, which leaves 36 ps there. A p1 driver of 32/64 um in place of 24/48 um was tried with g1 and gained only 8 ps of delay (1.413 ns), because the stage ahead of it sets most of the delay. The estimated line loads stay as they are. The only new wire is a strap to the far gate contacts of the 60 um NMOS fingers, about 120 um on p1 for both input gates, and the 150 fF estimate already allows for far more line than the floorplan's half perimeter of 270 um. Power at tt rises from 1.065 to 1.070 mW (`signoff sim signoff/sylhold.toml power --corner tt --samples 0`, the old gate and g3, extracted core with the other blocks on the schematic).

## Rows at the four corners

The table below gives the rows of the whole circuit with g3, each from `signoff sim signoff/sylhold.toml BENCH --corner CORNER --samples 0` (extracted core, other blocks on the schematic).

| Corner | function (mV) | settling (ns) | startup (us) | output_cm_settling (mV) |
|---|---|---|---|---|
| tt | 0.8233 | 21.90 | 1.35 | 16.28 |
| slow_cold | 0.7011 | 25.11 | 1.25 | 9.48 |
| slow_hot | 0.7652 | 27.07 | 1.35 | 9.77 |
| fast_cold | 0.8150 | 17.74 | 1.35 | 14.24 |

The next stage's gate in the testbenches is the input gate's design, so each output carries 0.2 to 0.3 pF more in hold (C on at mid-rail in the sweep). The table below sets the rows that this can move beside the same runs with the old gate.

| Row | Corner | Old gate | g3 |
|---|---|---|---|
| settling (ns) | tt | 21.33 | 21.90 |
| output_cm_settling (mV) | tt | 15.38 | 16.28 |
| phase_margin (deg) | fast_cold | 66.11 | 64.85 |
| noise (uV) | slow_hot | 194.68 | 190.75 |

The output common-mode row was already open for its own cause and moves 0.9 mV further. At ff, 85 C and 1.08 V with the input common mode 50 mV low, the long-hold finals span 1.0 V within 3.11 mV, not 3 mV, so settling still reads the whole hold there (settle at fast_cold, against 3.15 mV in the last sign-off run).

# Input gate over the shifted input range

The input gate is a transmission gate of NMOS 480/0.25 um in 48 fingers of 10 um and PMOS 160/0.2 um in 32 fingers of 5 um, and the next stage in the testbenches uses the same gate. Its NMOS fingers stay within the widths that the kit's model was fitted on. About every input centre it holds the even-order tracking delay to 124 ps at worst against 160 ps, and the model's SFDR reads at least 69.39 dB with the input centre 50 mV to either side at the four corners, against 66 dB.

## 1 Budget

The input common mode may sit 50 mV to either side of vdd/2, so each input spans 0.19 to 0.89 V at 1.08 V. About each of the three input centres the gate must stay within 120 ohm over plus or minus 0.30 V with an even-order spread of at most 60 ohm. The tracking delay has two even-order terms, Cs times the spread of the gate's resistance and the 200 ohm source times the spread of the capacitance at the input node, and their sum must stay within 160 ps at the four corners and at ff, 85 C and 1.08 V. `make sweep` judges all three on schematic devices and writes `doc/switch_sweep.md`. The model's rows sfdr, sfdr_cm_low and sfdr_cm_high ask at least 66 dB at every corner, and sfdr_stretch asks 72 dB at the centre.

At slow_cold both devices are near threshold from about 0.55 to 0.75 V, so the resistance peaks above mid-rail. Widening the gate lowers the resistance term but raises the capacitance spread that the source drives, so the sum of the two terms has a floor. The real-number model tracks with a time constant of (200 ohm + R)(Cs + C), and the sweep prints the even-order spread of that product as its RC column. The HD3 that the spread predicts, w times the spread over 4 at 1.904 MHz, has fallen within about 1 dB of the model's SFDR wherever HD3 sets it, so 66 dB needs an RC spread of at most about 167 ps and 72 dB about 84 ps.

## 2 Widths the kit's model was fitted on

The model files under `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models` were read for what they say about widths, as listed below.

- `sg13g2_moslv_parm.lib` holds one PSP 103.6 card for each sg13_lv device type (NMOS and PMOS, each with an RF twin) and no binned cards. Each card's header names the measured wafer (lot EDJ809, wafer 06, one chip, measured at 27 C) and gives "Valid range for model: L = (0.13 - 10)um, W = (0.15 - 10)um". `cornerMOSlv.lib` repeats the same range.
- `sg13g2_moslv_mod.lib` wraps each card in a subcircuit that passes w and ng to the model as W and NF and computes the junction areas and perimeters from w/ng. The cards set swgeo = 1, so PSP scales its geometry per finger, and the valid width is read as the width of one finger.
- The NMOS card sets the narrow-width doping terms nsubw = 7.5708 and wseg = 5.3426 um, while the PMOS card sets them near zero (nsubw = -0.013639, wseg = 0.01 um). Only the NMOS threshold therefore follows the finger width, and nothing in the card bounds that dependence beyond the fitted range.

With these terms the model keeps lowering the NMOS threshold far past 10 um. At ss, -40 C and 0.3 um with the source at 0.64 V it gives 0.461 V in 5 um fingers, 0.441 V in 10 um, 0.386 V in 60 um and 0.345 V at 2.4 mm (figures of the review of the circuit with the output common-mode loop). No measurement on this machine shows how silicon behaves past 10 um. Nothing else in the kit that could be read here gives width data, and its process specification is a PDF that no tool on this machine turns into text, so it was not read. The previous gate drew its NMOS in 60 um fingers and met the budget through the 55 mV that the model gives between 10 and 60 um, which is a margin of the model alone. Every NMOS finger of the gate is now held to 10 um for that reason, and the switch sweep prints the finger width of every gate it judges and fails any NMOS finger wider than 10 um.

## 3 Sizing within 10 um fingers

A grid of gates in 10 um NMOS fingers and 5 um PMOS fingers was run through the sweep's deck (NMOS 160 to 800 um wide and 0.13 to 1.0 um long, PMOS 80 to 320 um wide and 0.13 to 0.5 um long, about 1500 gates at slow_cold and 415 of them at all five sweep corners, schematic). The table below moves one lever at a time from the kept gate. The sum is the worst two-term figure over the three centres and the five corners, and RC is the spread at slow_cold with the centre 50 mV high, where it is largest for the kept gate.

| NMOS (um) | PMOS (um) | Worst sum (ps) | Where | R max (ohm) | RC (ps) |
|---|---|---|---|---|---|
| 240/0.25 | 160/0.2 | 124 | slow_cold, +50 mV | 121 | 177 |
| 320/0.25 | 160/0.2 | 100 | slow_cold, +50 mV | 111 | 146 |
| 400/0.25 | 160/0.2 | 112 | slow_cold, -50 mV | 106 | 125 |
| 480/0.25 | 160/0.2 | 124 | slow_cold, -50 mV | 103 | 110 |
| 560/0.25 | 160/0.2 | 139 | fast_cold, +50 mV | 101 | 99 |
| 640/0.25 | 160/0.2 | 155 | fast_cold, +50 mV | 98 | 90 |
| 800/0.25 | 160/0.2 | 185 | fast_cold, +50 mV | 93 | 76 |
| 480/0.2 | 160/0.2 | 115 | slow_cold, -50 mV | 126 | 155 |
| 480/0.3 | 160/0.2 | 149 | fast_cold, +50 mV | 92 | 112 |
| 480/0.4 | 160/0.2 | 194 | fast_cold, +50 mV | 82 | 152 |
| 480/0.25 | 120/0.2 | 154 | slow_cold, -50 mV | 131 | 95 |
| 480/0.25 | 200/0.2 | 127 | fast_cold, +50 mV | 86 | 119 |
| 480/0.25 | 160/0.13 | 139 | slow_cold, -50 mV | 106 | 116 |
| 480/0.25 | 160/0.3 | 150 | fast_cold, +50 mV | 117 | 111 |

A wider NMOS lowers the RC spread at slow_cold with the centre high, but the source term at fast_cold, where the channel charge is largest, grows with it and takes the sum over 160 ps near 700 um. The halo implants make 0.25 um the best NMOS length. At 0.2 um the resistance peak rises over 120 ohm, and at 0.3 um and longer the added channel charge raises the source term faster than the lower threshold cuts the resistance term. A narrower PMOS lowers the RC spread about the high centre but raises the resistance about the low centre over its budget, and a wider one does the opposite. 72 dB with the centre 50 mV high at slow_cold needs an RC spread near 84 ps. Of the 415 gates run at all five corners, none that meets the budget comes below 89 ps there (about 71.5 dB by the rule of section 1), and the few near it use the budget up at fast_cold. The kept gate reads 110 ps, which predicts 69.7 dB.

## 4 Attempts

Each attempt is a switch sweep (`python3 tools/switch_sweep.py` on a copy of the cells, schematic devices) and the model command bench at each corner (`signoff sim signoff/sylhold.toml model --corner C --samples 0 -j 2 --out build/runs/model_C`, extracted core after `make layout`, the other blocks on the schematic). The first two rows are the earlier gates, for comparison. g3 is read from the last clean-clone sign-off run, and g1 from the sfdr command bench of an earlier circuit, before the output common-mode loop was closed.

| Name | NMOS | PMOS | Phase drivers | Worst sum (ps) | R max (ohm) | Model at slow_cold, -50 mV, vdd/2, +50 mV (dB) |
|---|---|---|---|---|---|---|
| g3 | 240/0.3 um, 4 x 60 um | 120/0.2 um, 24 x 5 um | as before | 98 | 95 | 74.28, 77.75, 73.27 |
| g1 | 240/0.3 um, 24 x 10 um | 160/0.2 um, 32 x 5 um | as before | 109 | 105 | 73.91, 72.87, 66.54 |
| a1 | 480/0.25 um, 48 x 10 um | 160/0.2 um, 32 x 5 um | as before | 124 | 103 | 75.69, 77.80, 69.39 |
| a2 | as a1 | as a1 | d3 of section 5 | 124 | 103 | 75.69, 77.83, 69.39 |

a1 met every SFDR row at the four corners with NMOS fingers of 10 um. Its phase generator delay was 1.506 ns at slow_cold, so the drivers were resized and the gate was run again as a2, which is kept. The model figures of a1 and a2 at every corner are given below.

| Corner | a1: -50 mV, vdd/2, +50 mV (dB) | a2: -50 mV, vdd/2, +50 mV (dB) |
|---|---|---|
| tt | 79.74, 74.35, 71.75 | 79.74, 74.35, 71.75 |
| slow_cold | 75.69, 77.80, 69.39 | 75.69, 77.83, 69.39 |
| slow_hot | 84.53, 78.36, 73.90 | 84.58, 78.38, 73.90 |
| fast_cold | 78.38, 75.79, 73.00 | 78.37, 75.79, 73.00 |

The sfdr row keeps its 72 dB stretch at every corner. With the centre 50 mV high the model reads 69.39 dB at slow_cold and 71.75 dB at tt, below 72 dB. No row asks 72 dB there, and section 3 shows why no transmission gate within the budget reaches it. The model's largest input-gate resistance over its +/-0.25 V tracking ramps is 76.8 ohm at slow_cold (28.2 ohm at tt).

## 5 Phase generator, wires and power

The input gates' NMOS gate area on p1 grows from 144 to 240 um^2 and their PMOS gate area on p1b from 48 to 64 um^2. The phase testbench `benches/phases.sp` runs the whole track-and-hold with the extracted core and the next stage, clocked through 50 ohm with 0.1 ns edges and driven by a full-scale input through 200 ohm that changes sign at each start of track. It reads four holds and three tracks after one period of warm-up, each edge at half the supply. The delay runs from the clock's rise to the later of p2 rising and p2b falling. The hold gap runs from the later of p1 falling and p1b rising to the earlier of p2 rising and p2b falling, the track gap from the later of p2 falling and p2b rising to the earliest of p1eb falling, p1 rising and p1b falling, and the early gap from p1eb rising to the earlier of p1 falling and p1b rising. The rows phase_delay (at most 1.5 ns) and phase_gap (at least 0.2 ns, the least of the three gaps) hold at every corner.

The p1 driver and the inverter ahead of it set most of the added delay, because the p1 line now carries the larger NMOS gates. The p2b driver also fell 100 ps after p2 at slow_cold, behind one more inverter. The attempts are given below, each from `signoff sim signoff/sylhold.toml phases --corner C --samples 0` (extracted core).

| Name | Gate | Driver sizes (NMOS/PMOS, um) | Delay at slow_cold (ns) | Delay at slow_hot (ns) | Early, hold, track gap at fast_cold (ns) |
|---|---|---|---|---|---|
| d0 | g3 | xi3 6/12, xdrv1 24/48, xj2 2.5/5 | 1.444 | 1.475 | 0.246, 0.216, 0.255 |
| d1 | a1 | as d0 | 1.506 | not run | 0.253, 0.224, 0.256 |
| d2 | a1 | xi3 8/16, xdrv1 32/64 in 8 fingers | 1.458 | 1.487 | 0.259, 0.219, 0.256 |
| d3 | a1 | as d2, xj2 5/10 | 1.432 | 1.459 | 0.259, 0.227, 0.255 |

d3 is kept. The larger xj2 brings p2b down 60 ps after p2 at slow_hot instead of 110 ps, and its load on y1 delays p2 slightly, which widens the hold gap at fast_cold. The delay is longest at slow_hot, where 41 ps remain. At tt the delay reads 0.931 ns and the least gap 0.341 ns.

The estimated line loads in `cells/wires.spice` stay as they are. With 10 um fingers the input gate's NMOS needs no strap to far gate contacts. Power at tt reads 1.172 mW with the kept gate and drivers (`signoff sim signoff/sylhold.toml power --corner tt --samples 0 -j 1`, extracted core), against 1.161 mW in the last clean-clone sign-off run with g3.

## 6 Rows with the new gate

The next stage's gate loads each output in hold with its capacitance when on, which grows from 1.12, 1.28 and 1.37 pF with g3 to 1.65, 1.96 and 2.12 pF at slow_cold, tt and fast_cold (`make sweep`, at mid-rail). The rows that this can move were run at one corner each, as the table below shows (extracted core, other blocks on the schematic).

| Row | Limit | Corner | Kept gate | Command |
|---|---|---|---|---|
| function | at most 3 mV | slow_cold | 0.752 mV | `signoff sim signoff/sylhold.toml function --corner slow_cold --samples 0 -j 1` |
| settling | at most 40 ns | slow_cold | 27.63 ns | `signoff sim signoff/sylhold.toml settle --corner slow_cold --samples 0 -j 1` |
| output_cm_settling | at most 10 mV | slow_cold | 6.97 mV | same run |
| ocm_level | at most 15 mV | slow_cold | 7.27 mV | same run |
| phase_margin | at least 60 deg | fast_cold | 65.74 deg | `signoff sim signoff/sylhold.toml loop --corner fast_cold --samples 0`, a1 with the earlier drivers |
| power | at most 2.8 mW | tt | 1.172 mW | section 5 |

The phase margin at fast_cold falls from the 68.60 deg of the last sign-off run with g3, with the added load on the outputs.

The model bench also sets its step beside the transistors' settle testbench. Its transistor settling reads 24.78, 27.63, 28.86 and 19.98 ns at tt, slow_cold, slow_hot and fast_cold, within the 40 ns of the settling row. The settling agreement reads 5.27, 6.27, 3.25 and 7.73 ns there, against 7.34, 5.04, 3.65 and 0.98 ns with g3. The two signs of the step now settle within 2.2 ns of each other at every corner, and the model is 5 to 7 ns faster than the transistors at tt and fast_cold and 3 to 6 ns slower at slow_cold. With the new gate at fast_cold the transistors overshoot by 34 mV after slewing and settle in 20.0 ns on both signs, which the model's fitted loop modes do not carry. This was not traced further. The row model_agreement was already open, and its entry in the open items carries the new figures. Rows not named here (noise, startup, gain, headroom, the loop rows at the other corners and the crossing rows at 85 C and 1.08 V) were not rerun with the new gate.

## 7 Datasheet figures

The figures below are for the datasheet's sizes, results and testbench tables.

| Item | Figure |
|---|---|
| Input gates | NMOS 480/0.25 um in 48 fingers of 10 um, PMOS 160/0.2 um in 32 fingers of 5 um, because the even-order tracking delay about each input centre stays within its 160 ps budget (124 ps at worst) with NMOS fingers held to the kit model's fitted width |
| phase_delay | at most 1.5 ns, 1.459 ns at slow_hot |
| phase_gap | at least 0.2 ns, 0.227 ns at fast_cold |
| sfdr | at least 66 dB, 74.35 dB at tt (72 dB stretch met) |
| sfdr_cm_low | at least 66 dB, 75.69 dB at slow_cold |
| sfdr_cm_high | at least 66 dB, 69.39 dB at slow_cold |
| power | at most 2.8 mW, 1.172 mW at tt |
| phases testbench | delay_ns and gap_ns, whole circuit with the switch load, clock edges at half the supply over four holds and three tracks |

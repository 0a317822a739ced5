# sylhold

sylhold is a fully differential switched-capacitor track-and-hold for the I/Q
baseband ADCs of a low-power receiver on IHP SG13G2. It samples a 1.0 Vpp
differential input at 10 MS/s onto flip-around capacitors and holds it on a
two-stage OTA whose NMOS input pair is biased by cross-coupled
flipped-voltage-follower (FVF) cells, so the pair slews in class AB at a
supply of 1.08 to 1.32 V. Every block is a hand-written SPICE subcircuit on
sg13_lv transistors, rppd resistors and cap_cmim capacitors. The OTA and its
common-mode loops are drawn as one common-centroid core by a klayout.db
script, and the sign-off simulates that core extracted from its layout.

## 1 Design

In track (clk low) each input charges its sampling capacitor through a
bottom-plate transmission gate while the top plate sits at the OTA input
common mode vcmi. The early phase p1e opens the top-plate switches first. The
outputs are shorted together and the first-stage outputs equalized during
track, so every hold starts from the common mode. In hold (clk high) each
capacitor is flipped onto the OTA output and the held differential output
equals the sampled differential input.

```
                 clk (real edges)
                  |
            +-----v------+  p1 p1b p1e p1eb p2 p2b
            |  phasegen  |---------------+-----------------+
            +------------+               |                 |
 inp  ----->+------------+ sump sumn +---v---------------+ |
 inn  ----->|  sampler   |<--------->|  core             | |
            | (TG, Cs,   |<--------->|  ota + cmfb       |-+--> outp, outn
            |  flip, rst)| outp outn |                   |      to next stage
            +-----^------+           +---^---------------+
                  | vcmi                 | vbn vbnc vbp vbpc vclamp
            +-----+----------------------+--+  vref1 vbcm2 vocm
 iref  ---->|  bias (cascoded mirrors,      |
            |  replicas, vocm divider)      |
            +-------------------------------+
```

## 2 Pins

The top level `cells/sylhold.spice` has the pins below. Levels hold over
the supply range of 1.08 to 1.32 V.

| Pin | Direction | Level |
|---|---|---|
| inp, inn | input | 1.0 Vpp differential, common mode vdd/2 within 50 mV, from up to 200 ohm per side |
| outp, outn | output | 1.0 Vpp differential in hold, common mode vdd/2 (vocm), into the next stage's gate and 0.5 pF per side |
| clk | input | CMOS from 0 to vdd at 10 MHz, low tracks and high holds |
| iref | input | 10 uA sunk from the chip's bias generator into a diode to vss |
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | 0 V, also the substrate |

## 3 Sizes

The sizes that set the main figures are given below with their reasons.
Every other size is explained beside its device in `cells/`.

| Item | Size | Reason |
|---|---|---|
| Cs | cap_cmim 32.6 um square, 1.6 pF per side | kT/C share of the 200 uV noise row, with the feedback factor near 0.5 |
| Input pair | 100 um, stacked 0.75, 0.5 and 0.35 um | the stack gives the first-stage gain that a long single device cannot, and 1.6 um of total length keeps the feedback factor at 0.46 to 0.57 |
| FVF taps | 0.6 um beside a 2 um shunt, cascoded from vcmi | each load carries a fixed share of the opposite shunt's current, so the load falls as its side's pair current rises, and the cascode holds the share over corners |
| Cc and Rz | cap_cmim 40 um square (2.4 pF), rppd 2 um by 8 um (about 1.1 kOhm) | Cc sets the crossing near 40 to 75 MHz with at least 60 degrees, and Rz puts the zero near the output pole without a slow tail |
| Output load | cap_cmim 22.5 um square across the outputs (0.76 pF) | holds the outputs against switch and resistor noise above the loop bandwidth and stays out of the common-mode loop |
| Second stage | NMOS 28.5 um and PMOS 120 um, stacked 0.45 and 0.13 um | two high leaves each stack the headroom for 0.25 V of single-ended swing at 1.08 V |

## 4 Results

The table below holds the figures of the last whole sign-off runs,
`signoff run signoff/sylhold.toml` and `signoff run signoff/core.toml`. Each
figure is the worst over the corners named in its row. The corners are tt
(1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C), slow_hot (ss, 1.08 V, 85 C) and
fast_cold (ff, 1.32 V, -40 C), with the passive corners of the kit set to
match. The Source column says which view of the core made the figure: the
core extracted from its layout (with the blocks not drawn from their
schematics), or the schematic, for the two testbenches whose loops open
inside the core. The last four rows are the project's own: three at 85 C and
1.08 V with tt and ff transistors, where no locked corner lies, and one on the
output common mode in hold. `doc/results/` holds the same figures per
netlist source, written by `make results` from the runs' reports.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| function_typical | at most 3 mV | 0.8151 mV | tt | extracted | met |
| function | at most 3 mV | 0.8151 mV | tt | extracted | met |
| settling | at most 40 ns | 28.58 ns | slow_hot | extracted | met |
| settling_yield | at least 0.975 | 1 | slow_cold, mean of 40 samples | extracted | met |
| dc_gain | at least 66 dB | 67.16 dB | slow_hot | extracted | met |
| dc_gain (core alone) | at least 66 dB | 67.08 dB | slow_hot | extracted | met |
| dc_gain_stretch | at least 72 dB | 67.16 dB | slow_hot | extracted | missed (stretch) |
| phase_margin | at least 60 deg | 66.11 deg | fast_cold | extracted | met |
| cm_phase_margin | at least 45 deg | 78.80 deg | slow_hot | schematic | met |
| fvf_phase_margin | at least 45 deg | 47.31 deg | slow_cold | schematic | met |
| startup | at most 5 us | 1.35 us | slow_hot | extracted | met |
| noise | at most 200 uV | 194.68 uV | slow_hot | extracted | met |
| power | at most 2.8 mW | 1.065 mW | tt | extracted | met |
| sfdr | at least 66 dB | not measured | - | model, not built | open |
| sfdr_stretch | at least 72 dB | not measured | - | model, not built | open (stretch) |
| model_agreement | at most 5 ns | not measured | - | model, not built | open |
| settling_fast_hot_low | at most 40 ns | 50 ns | ff, cm_offset -0.05 | extracted | missed |
| fvf_phase_margin_fast_hot_low | at least 45 deg | 52.89 deg | tt | schematic | met |
| dc_gain_fast_hot_low | at least 66 dB | 64.71 dB | ff | extracted | missed |
| output_cm_settling | at most 10 mV | 15.38 mV | tt | extracted | missed |

At ff, 85 C and 1.08 V with the input common mode 50 mV low, the output
settles in 27.6 ns, but the long-hold finals span 1.0 V only within 3.15 mV,
so the settle testbench reports the whole 50 ns hold. The noise figure is an
estimate, because ngspice has no periodic noise analysis. It adds .noise of
the hold circuit from 1 kHz to 10 GHz to the sampled kT/C term, with the
feedback factor measured in the same testbench. The real-number model is not
built, so the model's SFDR and its agreement with the transistors are not
measured. Items not met or not built are listed in `signoff/pending`, with
their figures and the attempts made.

![Settling error after a full-scale step](doc/img/settle.png)

![Differential loop gain in hold](doc/img/loop_gain.png)

Both plots come from `make plots`, which runs the settle and loop testbenches
at the four corners with the core extracted from its layout.

## 5 Running it

Two commands do all the work from a clean clone. The first runs the main job,
the whole track-and-hold at the typical corner, and prints its held samples
against the input levels. The second builds the core's layout, runs the unit
tests and the own rule script on it, and runs `signoff run` whole on each
configuration in `signoff/`.

```
make sim
make test
```

The project needs these tools on PATH: `signoff` (the project's sign-off
command, installed on the machine), ngspice 45 with the IHP SG13G2 kit under
`$PDK_ROOT`, GNU make, and Python 3 with numpy, pytest and the klayout
module (`$PYTHON_EXE` names the interpreter that draws the layout, python3 by
default). `.ci/run` installs
the Debian and Python packages and checks for the rest. Only a run whose last
line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has
failed only on items listed in `signoff/pending`, which CI prints.

Three longer runs are kept out of CI, and each records its results in doc/,
misses included. `make results` rewrites the results tables in `doc/results/`
from the reports of the last sign-off runs. `make sweep` reruns the switch resistance sweep that sized
the sampler gates, and also records the equalizer and the CMFB gates of the
core, in `doc/switch_sweep.md`. `make crossings` runs
the shortest testbenches at the crossings of the specified ranges, passive
corners against transistor corners among them, from its own configuration
`crossings/crossings.toml`, and keeps their tables in `doc/crossings/`. `make plots` redraws the datasheet curves.

## 6 Blocks

The top level `cells/sylhold.spice` and the drawn level `cells/core.spice`
only connect the blocks in the table below. The core (ota and cmfb) is the
one drawn block, and the sign-off simulates it extracted from its layout.

| Block | File | Ports |
|---|---|---|
| bias | cells/bias.spice | iref vbn vbnc vbp vbpc vcmi vref1 vbcm2 vocm vclamp vdd vss |
| ota | cells/ota.spice | inp inn outp outn o1p o1n cm1 cm2 p1 p1b vbn vbnc vbp vbpc vclamp vcmi vdd vss |
| cmfb | cells/cmfb.spice | o1p o1n cm1 outp outn cm2 vref1 vbcm2 vocm p1 p1b p2 p2b vbn vbp vdd vss |
| sampler | cells/sampler.spice | inp inn sump sumn outp outn vcmi p1 p1b p1e p1eb p2 p2b vdd vss |
| phasegen | cells/phasegen.spice | clk p1 p1b p1e p1eb p2 p2b vdd vss |
| core | cells/core.spice | inp inn outp outn o1p o1n cm1 cm2 vref1 vbcm2 vocm p1 p1b p2 p2b vbn vbnc vbp vbpc vclamp vcmi vdd vss |
| wires | cells/wires.spice | estimated wire loads of the nets between blocks (kit cparasitic) |

The bias block and the OTA have ports beyond those of the plan. vclamp is the
reference of the shunt-gate clamps in the OTA, made in the bias block from a
replica of the shunt so that the clamp level tracks process and temperature.
The OTA also takes vcmi, which biases the cascodes on the shunt taps and so
holds the tap ratio steady over the corners. The core passes both through.

The reference current of 10 uA flows from the chip's bias generator into
iref. The top-level ports are inp, inn, outp, outn, clk, iref, vdd and vss.

## 7 Testbenches

Each testbench is a plain ngspice deck in `benches/` that the sign-off runs at
every corner. Every deck feeds the input through 200 ohm per side and the
clock through 50 ohm with 0.1 ns edges, and loads the outputs with the next
stage of `benches/nextstage.spice` (the input gate's design into 0.5 pF of
cap_cmim, on in hold, reset to half the supply in track). Transients start the
phase latch in track and cm2 at the replica level vbcm2 (`benches/nominal.ic`),
so three clock periods of warm-up serve.

| Testbench | Figure | Method |
|---|---|---|
| function | error_mv | staircase of six levels over +/-0.5 V, held value 40 ns into hold |
| settle | settle_ns, settle_ok, ocm_mv | full-scale samples of both signs, last exit from 1 mV, long holds for the final values, which must span 1.0 V within 3 mV, and the output common mode 40 ns into hold against its long-hold level |
| gain | gain_db | long holds at -0.5, -0.4, 0, +0.4 and +0.5 V, output change over summing-node change, least segment counts |
| loop | pm_deg, ugf_mhz, beta | hold transient, pinned summing nodes and cm2, Tian probe at both summing nodes, beta as loop gain over amplifier gain at 1 MHz |
| cmloop | pm_deg | Tian probes at cm1 and at cm2 in hold, the worse margin counts |
| fvf | pm_deg | FVF loop of cell a broken at its shunt gate at three operating points, plus least shunt drain-source voltage and recovery in a hold step |
| noise | noise_uv, beta | .noise of the pinned hold circuit from 1 kHz to 10 GHz plus 2kT/(beta Cs) with beta measured in the same testbench, with each group's share (the groups follow the schematic's device names, so with the extracted core the stage shares fall into one remainder group and only the total holds) |
| startup | startup_us | supply ramp from zero in 1 us with the clock running, until every later sample is right |
| power | power_mw | supply power with a 1.9 MHz full-scale tone over ten clock periods, reference current included |

| coregain | gain_db | the core alone with the bias block and cap_cmim feedback, ideal phases and reset, the same five holds as gain (`signoff/core.toml`) |

The AC testbenches (loop, noise, cmloop, fvf) include one opened top level,
`benches/sylhold_open.spice`, generated from `cells/sylhold.spice` by
`tools/open_top.py` and compared with a fresh copy at sign-off. They first run
a transient of the clocked circuit into a long hold, then pin the floating
summing nodes at its levels and cm2 by a servo on the output common mode,
through 1 GH inductors, from the start guesses of
`benches/hold_levels.spice`. Each prints the operating-point error at the
summing nodes, the common-mode levels and the supply current, and gives no
figure when one exceeds 10 mV or 1 %.

The table below gives where each loop is broken and which view of the core it
simulates.

| Testbench | Loop broken at | Core view |
|---|---|---|
| loop | summing nodes, ports of the core | extracted |
| noise | summing nodes, ports of the core | extracted |
| cmloop | cm1 and cm2, inside the core | schematic (ota and cmfb) |
| fvf | shunt gate of FVF cell a, inside the OTA | schematic (generated OTA copy and cmfb) | `benches/ota_fvfbreak.spice` is generated from `cells/ota.spice` by
`tools/fvf_break.py`, and the sign-off compares it with a fresh copy.

Three faults are planted by the sign-off in a copy of the project, each a
patch in `tests/faults/`. One wires the Miller capacitors past their nulling
resistors and must fail the phase-margin row. The second feeds the p2b driver
from the p2 tap of the phase generator and must fail the typical function
row. The third drops a row of substrate ties from the drawn core and must fail
its DRC. The unit tests in `tests/` cover the reduction of the switch sweep,
the reading of device sizes from the cells and the own rule script.

## 8 Layout

`layout/core.py`, run by `make layout`, draws the core with the kit's PCells
into `build/gds/core.gds` and writes every wire explicitly. The input pair is
interdigitated in common centroid with dummies at both ends, the matched
groups (FVF cells, loads and taps, second stage, CMFB pairs) sit side by side
in one orientation, and Cc and Rz are mirrored for the two halves. The
configuration `signoff/core.toml` holds the core to zero DRC errors in the
kit's KLayout deck, an LVS match and its own dc_gain row on the extracted
netlist. The kit's deck misses wide lines facing each other and passes an N+
area that lies only partly within 20 um of a tie, so `tools/layout_rules.py`
measures LU.b and the wide-metal spacing rules on the core as well, and any
violation fails `make test`.

![Layout of the core](doc/img/core_layout.png)

## 9 Repository

| Folder | Contents |
|---|---|
| cells/ | blocks, the core and top levels, estimated wire loads |
| benches/ | testbench decks, the next-stage load and start levels |
| signoff/ | sign-off configurations of the track-and-hold and the core, the locked limits and the open items |
| crossings/ | configuration and tables script of the crossing runs |
| layout/ | drawing of the core and its picture |
| tools/ | switch sweep, opened top level and FVF loop-break generators, own rule script, results tables, datasheet plots |
| tests/ | unit tests, test cases and planted faults |
| doc/ | design review, results per netlist source, switch sweep, crossing runs, design notes, plots |

The design holds no memory and no synthesised logic. The phase generator is
its only logic and is simulated at transistor level in every testbench.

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

The datasheet, `doc/datasheet.md`, describes the design, its pins, operating
conditions, sizes, layout, real-number model and testbenches, and gives the
results per netlist source with the runs that made them. This page is its
short form.

## 1 Design

In track (clk low) each input charges its sampling capacitor through a
bottom-plate transmission gate, and in hold (clk high) each capacitor is
flipped onto the OTA output. The blocks are bias, ota, cmfb, sampler and
phasegen in `cells/`. The core (ota and cmfb) is the one drawn block. The
phase generator is the design's only logic, built from transistors and
simulated in every testbench. No synthesised logic exists, so the kit's
OpenROAD flow and its slack rows do not apply. The real-number model
`model/sylhold.sv` stands in for the transistors in the chip's simulations,
and its parameters come from transistor runs at the corner being judged.

## 2 Results

The table below holds the figures of the last whole sign-off runs, `signoff
run signoff/sylhold.toml` and `signoff run signoff/core.toml`, in CI. Each
figure is the worst over the corners named in its row. The corners are tt (1.2
V, 27 C), slow_cold (ss, 1.08 V, -40 C), slow_hot (ss, 1.08 V, 85 C) and
fast_cold (ff, 1.32 V, -40 C), with the passive corners of the kit set to
match. The Source column says which view made the figure: the core extracted
from its layout (with the blocks not drawn from their schematics), the
schematic, for the two testbenches whose loops open inside the core, or the
real-number model, whose parameters come from transistor runs with the
extracted core. The last four rows are the project's own: three at 85 C and
1.08 V with tt and ff transistors, where no locked corner lies, and one on the
output common mode in hold. `doc/results/` holds the same figures per netlist
source, written by `make results` from the runs' reports.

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
| sfdr | at least 66 dB | 68.69 dB | slow_cold | model | met |
| sfdr_stretch | at least 72 dB | 68.69 dB | slow_cold | model | missed (stretch) |
| model_agreement | at most 5 ns | 3.216 ns | fast_cold | model against extracted | met |
| settling_fast_hot_low | at most 40 ns | 50 ns | ff, cm_offset -0.05 | extracted | missed |
| fvf_phase_margin_fast_hot_low | at least 45 deg | 52.89 deg | tt | schematic | met |
| dc_gain_fast_hot_low | at least 66 dB | 64.71 dB | ff | extracted | missed |
| output_cm_settling | at most 10 mV | 15.38 mV | tt | extracted | missed |

The noise figure is an estimate, because ngspice has no periodic noise
analysis. Items not met are listed in `signoff/pending`, with their figures
and the attempts made, and in section 9 of the datasheet.

## 3 Running it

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
`$PDK_ROOT`, GNU make, Icarus Verilog (iverilog and vvp) for the model, and
Python 3 with numpy, pytest and the klayout module (`$PYTHON_EXE` names the
interpreter that draws the layout, python3 by default). `.ci/run` installs
the Debian and Python packages and checks for the rest. Only a run whose last
line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has
failed only on items listed in `signoff/pending`, which CI prints.

Three longer runs are kept out of CI, and each records its results in doc/,
misses included. `make results` rewrites the results tables in `doc/results/`
from the reports of the last sign-off runs. `make sweep` reruns the switch
resistance sweep that sized the sampler gates, and also records the equalizer
and the CMFB gates of the core, in `doc/switch_sweep.md`. `make crossings`
runs the shortest testbenches at the crossings of the specified ranges,
passive corners against transistor corners among them, from its own
configuration `crossings/crossings.toml`, and keeps their tables in
`doc/crossings/`. `make plots` redraws the datasheet's curves, the model's
spectrum and the core's picture.

## 4 Repository

| Folder | Contents |
|---|---|
| cells/ | blocks, the core and top levels, estimated wire loads |
| benches/ | testbench decks, the next-stage load and start levels, the model's parameter testbenches (benches/model/) |
| signoff/ | sign-off configurations of the track-and-hold and the core, the locked limits and the open items |
| crossings/ | configuration and tables script of the crossing runs |
| layout/ | drawing of the core |
| model/ | real-number model, its Icarus testbenches, parameter extraction and command benches |
| tools/ | SFDR measurement, switch sweep, opened top level and FVF loop-break generators, own rule script, results tables, datasheet plots and layout picture |
| tests/ | unit tests, test cases and planted faults |
| doc/ | datasheet, design review, results per netlist source, switch sweep, crossing runs, design notes, plots |

The design holds no memory and no synthesised logic.

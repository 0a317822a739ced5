# sylhold

sylhold is a fully differential switched-capacitor track-and-hold IP for the
I/Q baseband ADCs of a low-power receiver on IHP SG13G2. It samples a 1.0 Vpp
differential input at 10 MS/s onto flip-around capacitors and settles to
1 mV within 40 ns from a supply of 1.08 to 1.32 V, over -40 to 85 C. Its
two-stage OTA has an NMOS input pair biased by cross-coupled
flipped-voltage-follower (FVF) cells, so the pair slews in class AB without
a large quiescent current. Every block is a hand-written SPICE subcircuit on
sg13_lv transistors, rppd resistors and cap_cmim capacitors. The OTA and its
common-mode loops are drawn as one common-centroid core by a klayout.db
script, and the sign-off simulates that core extracted from its layout. A
real-number SystemVerilog model stands in for the transistors in the chip's
simulations. A power-down input pd stops every current of the IP, iref
included. With a constant input the IP settles to 1 mV within 0.3 us of the
fall of pd. With full-scale samples alternating in sign, the first held
samples after release miss 1 mV.

The blocks and the nets between them are shown below.

```
                 clk (real edges)
                  |
            +-----v------+  p1 p1b p1e p1eb p2 p2b
            |  phasegen  |---------------+-----------------+
            +------------+               |                 |
 inp  ----->+------------+ sump sumn +---v---------------+ |
 inn  ----->|  sampler   |<--------->|  core             | |
            | (TG, Cs,   |<--------->|  ota + cmfb       |-+--> outp, outn
            |  flip, rst)| outp outn |  (drawn)          |      to next stage
            +-----^------+           +---^---------------+
                  | vcmi                 | vbn vbnc vbp vbpc vclamp
            +-----+----------------------+--+  vref1 vbcm2 vocm vsense
 iref  ---->|  bias (cascoded mirrors,      |
            |  replicas, stiff vocm divider)|
            +-------------------------------+
```

## 1 Results

The table below holds the figures of the last whole sign-off runs,
`signoff run signoff/sylhold.toml` and `signoff run signoff/core.toml`, made
by CI on a clean clone. Each figure is the worst over the corners named in
its row. The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C),
slow_hot (ss, 1.08 V, 85 C) and fast_cold (ff, 1.32 V, -40 C), with the
passive corners of the kit set to match. The Source column says which view
made the figure: the core extracted from its layout (with bias, sampler and
phasegen from their schematics and estimated wire loads), the schematic core
for the testbenches that break loops inside it or read its devices by name,
or the real-number model, whose parameters come from transistor runs with the
extracted core. The rows below the specification's are the project's own.
`doc/results/` holds the same figures per netlist source, written by
`make results`.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| function_typical | at most 3 mV | 0.706 mV | tt | extracted | met |
| function | at most 3 mV | 1.0577 mV | slow_hot | extracted | met |
| settling | at most 40 ns | 34.362 ns | slow_hot | extracted | met |
| settling_yield | at least 0.975 | 1 | slow_cold, 40 samples | extracted | met |
| dc_gain | at least 66 dB | 68.999 dB | slow_hot | extracted | met |
| dc_gain (core alone) | at least 66 dB | 69.066 dB | slow_hot | extracted | met |
| dc_gain_stretch | at least 72 dB | 68.999 dB | slow_hot | extracted | missed (stretch) |
| phase_margin | at least 60 deg | 68.125 deg | fast_cold | extracted | met |
| cm_phase_margin | at least 45 deg | 47.504 deg | fast_cold | schematic | met |
| fvf_phase_margin | at least 45 deg | 53.156 deg | slow_hot | schematic | met |
| startup | at most 5 us | 0.95 us | tt | extracted | met |
| noise | at most 200 uV | 179.77 uV | slow_hot | extracted | met |
| power | at most 2.8 mW | 1.2395 mW | tt | extracted | met |
| sfdr | at least 66 dB | 74.35 dB | tt | model | met |
| sfdr_stretch | at least 72 dB | 74.35 dB | tt | model | met (stretch) |
| model_agreement | at most 5 ns | 6.378 ns | fast_cold | model against extracted | missed, listed |
| phase_delay | at most 1.5 ns | 1.4556 ns | slow_hot | extracted | met |
| phase_gap | at least 0.2 ns | 0.2271 ns | fast_cold | extracted | met |
| sfdr_cm_low | at least 66 dB | 75.69 dB | slow_cold | model | met |
| sfdr_cm_high | at least 66 dB | 69.38 dB | slow_cold | model | met |
| settling_fast_hot_low | at most 40 ns | 31.862 ns | ff, 85 C, 1.08 V, input centre +50 mV | extracted | met |
| fvf_phase_margin_fast_hot_low | at least 45 deg | 54.63 deg | tt, 85 C, 1.08 V | schematic | met |
| dc_gain_fast_hot_low | at least 66 dB | 66.93 dB | ff, 85 C, 1.08 V | extracted | met |
| output_cm_settling | at most 10 mV | 3.8094 mV | slow_cold | extracted | met |
| ocm_level | at most 15 mV | 5.4399 mV | slow_cold | extracted | met |
| cm_excursion | at most 15 mV | 27.281 mV | fast_cold | extracted | missed, listed |
| band_margin | at least 0.3 mV | 0.6443 mV | fast_cold | extracted | met |
| band_margin_fast_hot_low | at least 0.3 mV | 0.1901 mV | tt, 85 C, 1.08 V, input centre at vdd/2 | extracted | missed, listed |
| headroom_margin | at least 50 mV | -26.012 mV | slow_hot | schematic | missed (stretch) |
| error_amp_headroom | at least 50 mV | 64.704 mV | slow_cold | schematic | met |
| error_amp_headroom_hot | at least 50 mV | 39.514 mV | slow_hot | schematic | missed (stretch) |
| pd_current | at most 1 uA | 0.1136 uA | tt | extracted | met |
| pd_current_fast_cold | at most 1 uA | 0.1727 uA | fast_cold | extracted | met (stretch) |
| pd_current_fast_hot | at most 1 uA | 1.1614 uA | ff, 85 C, 1.08 V | extracted | missed (stretch) |
| wakeup | at most 1 us | 0.28 us | slow_hot, constant +0.3 V differential input | extracted | met |

The noise figure is an estimate, because ngspice has no periodic noise
analysis. Items not met are listed in `signoff/pending` with their figures
and the attempts made, and in section 10 of the datasheet, `doc/datasheet.md`,
which describes the design, its pins, sizes, layout, model and testbenches.

## 2 Design

In track (clk low) each input charges its sampling capacitor through a
bottom-plate transmission gate, and in hold (clk high) each capacitor is
flipped onto the OTA output. A continuous-time loop holds the first-stage
common mode on a replica level. The output common mode is sensed by
switched capacitors, shifted up to vsense (0.6 vdd) where the error amplifier
has room, and held on vocm by that amplifier driving the gates of the
second-stage PMOS sources, so it sits on vocm inside each hold. While pd is
high a series switch opens iref, the mirror gates go to their rails, the
vocm divider opens, the phase generator holds track and the outputs go to
vss. When pd falls the bias restarts by itself and the phases resume with a
whole hold.
The phase generator is the design's only logic, built from transistors and
simulated in every testbench. No synthesised logic exists, so the kit's
OpenROAD flow and its slack rows do not apply. The real-number model
`model/sylhold.sv` takes its parameters from transistor runs at the corner
being judged.

## 3 Running it

Two commands do all the work from a clean clone. Each installs the Python
packages and builds the core's layout first. The first then runs the main
job, the whole track-and-hold at the typical corner, and prints its held
samples against the input levels. The second runs the unit tests and the own
rule script on the layout, and runs `signoff run` whole on each configuration
in `signoff/`.

```
make sim
make test
```

The project needs these tools on PATH: `signoff` (the project's sign-off
command, installed on the machine), ngspice 45 with the IHP SG13G2 kit under
`$PDK_ROOT`, GNU make, Icarus Verilog (iverilog and vvp) for the model, and
Python 3 with numpy, pytest and the klayout module (`$PYTHON_EXE` names the
interpreter that draws the layout, python3 by default). `.ci/run` installs the
Debian and Python packages, checks for the rest and runs both commands. Only a
run whose last line reads SIGNOFF PASS is signed off. A run that ends in
SIGNOFF OPEN has failed only on items listed in `signoff/pending`, which CI
prints.

Longer runs are kept out of CI, and each records its results in doc/, misses
included. `make sweep` reruns the switch sweep that sized the sampler gates
and judges the input gate about each input centre, in `doc/switch_sweep.md`.
`make crossings` runs the testbenches at the crossings of the specified
ranges, passive corners against transistor corners among them, from its own
configuration `crossings/crossings.toml`, and keeps their tables in
`doc/crossings/` (`make -j4 crossings CROSSING_JOBS=2` runs four side by
side). `make mismatch` runs the settle testbench with 40 fixed-seed mismatch
samples at ff, 85 C and 1.08 V and writes their figures to
`doc/mismatch_fast_hot_low.md`, and `make yield-record` does the same at
slow_cold into `doc/mismatch_slow_cold.md`. `make results` rewrites the tables
in `doc/results/` from the reports of the last sign-off runs, and `make plots`
redraws the datasheet's curves, the model's spectrum and the core's picture.

## 4 Repository

The folders hold the following.

| Folder | Contents |
|---|---|
| cells/ | blocks, the core and top levels, estimated wire loads |
| benches/ | testbench decks, the next-stage load and start levels, the model's parameter testbenches (benches/model/) |
| signoff/ | sign-off configurations of the track-and-hold and the core, the locked limits and the open items |
| crossings/ | configuration and tables script of the crossing runs |
| layout/ | drawing of the core |
| model/ | real-number model, its Icarus testbenches, parameter extraction and the model command bench |
| tools/ | SFDR measurement, noise groups, switch sweep, mismatch records, opened top level and FVF loop-break generators, own rule script, results tables, datasheet plots and layout picture |
| tests/ | unit tests, test cases and planted faults |
| doc/ | datasheet, design review, results per netlist source, switch sweep, crossing runs, design notes, plots |

The design holds no memory and no synthesised logic.

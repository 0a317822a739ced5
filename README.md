# sylhold

sylhold is a fully differential switched-capacitor track-and-hold for the I/Q
baseband ADCs of a low-power receiver on IHP SG13G2. It samples a 1.0 Vpp
differential input at 10 MS/s onto flip-around capacitors and holds it on a
two-stage OTA whose NMOS input pair is biased by cross-coupled
flipped-voltage-follower (FVF) cells, so the pair slews in class AB at a
supply of 1.08 to 1.32 V. Every block is a hand-written SPICE subcircuit on
sg13_lv transistors, rppd resistors and cap_cmim capacitors.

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

## 2 Results

The table below holds the figures of the last whole `signoff run
signoff/sylhold.toml` (schematic, estimated wire loads, no layout yet). Each
figure is the worst over the corners named in its row. The corners are tt
(1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C), slow_hot (ss, 1.08 V, 85 C) and
fast_cold (ff, 1.32 V, -40 C), with the passive corners of the kit set to
match. The last three rows are the project's own, at the crossing ff, 85 C,
1.08 V that no locked corner holds. There the settle testbench reports the
whole 50 ns hold, because with the input common mode 50 mV low the held
output is 5.74 mV short of full scale, although it settles in 29.6 ns.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_typical | at most 3 mV | 0.7327 mV | tt | met |
| function | at most 3 mV | 1.0439 mV | slow_hot | met |
| settling | at most 40 ns | 26.424 ns | slow_hot | met |
| settling_yield | at least 0.975  | 1 | slow_cold, mean of 40 samples | met |
| dc_gain | at least 66 dB | 68.624 dB | slow_hot | met |
| dc_gain_stretch | at least 72 dB | 68.624 dB | slow_hot | missed (stretch) |
| phase_margin | at least 60 deg | 69.924 deg | fast_cold | met |
| cm_phase_margin | at least 45 deg | 86.549 deg | slow_hot | met |
| fvf_phase_margin | at least 45 deg | 59.19 deg | fast_cold | met |
| startup | at most 5 us | 1.55 us | slow_cold | met |
| noise | at most 200 uV | 182.04 uV | slow_hot | met |
| power | at most 2.8 mW | 1.1282 mW | tt | met |
| sfdr | at least 66 dB | not measured | - | not measured |
| sfdr_stretch | at least 72 dB | not measured | - | not measured (stretch) |
| model_agreement | at most 5 ns | not measured | - | not measured |
| settling_fast_hot_low | at most 40 ns | 50 ns | fast_cold cm_offset=-0.05 temp=85 vdd=1.08 | missed |
| fvf_phase_margin_fast_hot_low | at least 45 deg | 81.217 deg | fast_cold temp=85 vdd=1.08 | met |
| dc_gain_fast_hot_low | at least 66 dB | 65.787 dB | fast_cold temp=85 vdd=1.08 | missed |

The figures come from the schematic. The core is not drawn yet, so no figure
comes from an extracted layout, and the real-number model is not built, so
the model's SFDR and its agreement with the transistors are not measured.
Noise is an estimate, because ngspice has no periodic noise analysis. It adds
.noise of the hold circuit from 1 kHz to 10 GHz to the sampled kT/C term.
Items not met or not built are listed in `signoff/pending`.

![Settling error after a full-scale step](doc/img/settle.png)

![Differential loop gain in hold](doc/img/loop_gain.png)

Both plots come from `make plots`, which runs the settle and loop testbenches
on the schematic at the four corners.

## 3 Running it

Two commands do all the work from a clean clone. The first runs the main job,
the whole track-and-hold at the typical corner, and prints its held samples
against the input levels. The second runs the unit tests and the whole
sign-off.

```
make sim
make test
```

The project needs these tools on PATH: `signoff` (the project's sign-off
command, installed on the machine), ngspice 45 with the IHP SG13G2 kit under
`$PDK_ROOT`, GNU make and Python 3 with numpy and pytest. `.ci/run` installs
the Debian and Python packages and checks for the rest. Only a run whose last
line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has
failed only on items listed in `signoff/pending`, which CI prints.

Three longer runs are kept out of CI, and each records its results in doc/,
misses included. `make sweep` reruns the switch resistance sweep that sized
the sampler gates, and also records the equalizer and the CMFB gates of the
core, in `doc/switch_sweep.md`. `make crossings` runs
the shortest testbenches at the crossings of the specified ranges and keeps
their tables in `doc/crossings/`. `make plots` redraws the datasheet curves.

## 4 Blocks

The top level `cells/sylhold.spice` and the drawn level `cells/core.spice`
only connect the blocks in the table below.

| Block | File | Ports |
|---|---|---|
| bias | cells/bias.spice | iref vbn vbnc vbp vbpc vcmi vref1 vbcm2 vocm vclamp vdd vss |
| ota | cells/ota.spice | inp inn outp outn o1p o1n cm1 cm2 p1 p1b vbn vbnc vbp vbpc vclamp vcmi vdd vss |
| cmfb | cells/cmfb.spice | o1p o1n cm1 outp outn cm2 vref1 vbcm2 vocm p1 p1b p2 p2b vbn vbp vdd vss |
| sampler | cells/sampler.spice | inp inn sump sumn outp outn vcmi p1 p1b p1e p1eb p2 p2b vdd vss |
| phasegen | cells/phasegen.spice | clk p1 p1b p1e p1eb p2 p2b vdd vss |
| wires | cells/wires.spice | estimated wire loads of the inter-block nets (kit cparasitic) |

The bias block and the OTA have ports beyond those of the plan. vclamp is the
reference of the shunt-gate clamps in the OTA, made in the bias block from a
replica of the shunt so that the clamp level tracks process and temperature.
The OTA also takes vcmi, which biases the cascodes on the shunt taps and so
holds the tap ratio steady over the corners. The core passes both through.

The reference current of 10 uA flows from the chip's bias generator into
iref. The top-level ports are inp, inn, outp, outn, clk, iref, vdd and vss.

## 5 Testbenches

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
| settle | settle_ns, settle_ok | full-scale samples of both signs, last exit from 1 mV, long holds for the final values, which must span 1.0 V within 3 mV |
| gain | gain_db | long holds at -0.4, 0 and +0.4 V, output change over summing-node change, lower half counts |
| loop | pm_deg, ugf_mhz | hold transient, pinned summing nodes and cm2, Tian probe at both summing nodes |
| cmloop | pm_deg | Tian probes at cm1 and at cm2 in hold, the worse margin counts |
| fvf | pm_deg | FVF loop of cell a broken at its shunt gate at three operating points, plus least shunt drain-source voltage and recovery in a hold step |
| noise | noise_uv | .noise of the pinned hold circuit from 1 kHz to 10 GHz plus 2kT/(beta Cs), with each group's share |
| startup | startup_us | supply ramp from zero in 1 us with the clock running, until every later sample is right |
| power | power_mw | supply power with a 1.9 MHz full-scale tone over ten clock periods, reference current included |

The AC testbenches first run a transient of the clocked circuit into a long
hold, then pin the floating summing nodes and cm2 at its levels through 1 GH
inductors. Each prints the operating-point error at the summing nodes, the
FVF nodes and the output common mode, and gives no figure when any exceeds
10 mV. `benches/ota_fvfbreak.spice` is generated from `cells/ota.spice` by
`tools/fvf_break.py`, and the sign-off compares it with a fresh copy.

Two faults are planted by the sign-off in a copy of the project, each a patch
in `tests/faults/`. One wires the Miller capacitors past their nulling
resistors and must fail the phase-margin row. The other feeds the p2b driver
from the p2 tap of the phase generator and must fail the typical function
row. The unit tests in `tests/` cover the reduction of the switch sweep and the
reading of device sizes from the cells.

## 6 Repository

| Folder | Contents |
|---|---|
| cells/ | blocks, the core and top levels, estimated wire loads |
| benches/ | testbench decks, the next-stage load and start levels |
| signoff/ | sign-off configuration, the locked limits and the open items |
| tools/ | switch sweep, FVF loop-break generator, datasheet plots |
| tests/ | unit tests, test cases and planted faults |
| doc/ | design review, switch sweep, crossing runs, design notes, plots |

The design holds no memory and no synthesised logic. The phase generator is
its only logic and is simulated at transistor level in every testbench.

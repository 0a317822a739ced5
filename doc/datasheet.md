# sylhold datasheet

sylhold is a fully differential switched-capacitor track-and-hold for the I/Q
baseband ADCs of a low-power receiver on IHP SG13G2. It samples a 1.0 Vpp
differential input at 10 MS/s onto bottom-plate flip-around capacitors and
holds it on a two-stage Miller OTA. The OTA's NMOS input pair is biased by
cross-coupled flipped-voltage-follower (FVF) cells, so the pair slews in class
AB from a supply of 1.08 to 1.32 V without a large quiescent current. Every
block is a SPICE subcircuit on sg13_lv transistors, rppd resistors and
cap_cmim capacitors. The OTA and its common-mode loops are drawn as one
common-centroid core, and the sign-off simulates that core extracted from its
layout. A real-number SystemVerilog model stands in for the transistors in
the chip's simulations.

## 1 Description

In track (clk low) each input charges its sampling capacitor Cs through a
bottom-plate transmission gate while the top plate sits at the OTA input
common mode vcmi. The early phase p1e opens the top-plate switches first, so
the sampling instant does not depend on the input level. The outputs are
shorted together and the first-stage outputs equalized during track, so every
hold starts from the common mode. In hold (clk high) each capacitor is
flipped onto the OTA output, and the held differential output equals the
sampled differential input. A continuous-time loop sets the first-stage
common mode. The output common mode is sensed by switched capacitors and
held on vocm by an error amplifier that drives the gates of the
second-stage PMOS sources, so it sits on vocm inside every hold and not
only after many periods. A power-down input pd stops every current of the
IP (section 5).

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
            +-----+----------------------+--+  vref1 vbcm2 vocm vsense
 iref  ---->|  bias (cascoded mirrors,      |
            |  replicas, stiff vocm divider)|
            +-------------------------------+
```

The blocks and their files are listed below. The top level
`cells/sylhold.spice` and the drawn level `cells/core.spice` only connect
them.

| Block | File | Contents |
|---|---|---|
| bias | cells/bias.spice | cascoded mirrors from iref, replicas for vref1, vbcm2 and vclamp, vcmi, and the divider for vocm and vsense |
| ota | cells/ota.spice | FVF-biased class-AB first stage, common-source second stage, Miller Cc with rppd Rz, equalizer |
| cmfb | cells/cmfb.spice | continuous-time first-stage common-mode loop, switched-capacitor sensing of the output common mode shifted to vsense, and its error amplifier |
| sampler | cells/sampler.spice | input, top-plate and flip gates, Cs, output short, output pull-downs for power-down |
| phasegen | cells/phasegen.spice | non-overlapping phases p1, p1e, p2 and their complements, held in track in power-down |
| core | cells/core.spice | ota and cmfb, the drawn block |
| wires | cells/wires.spice | estimated wire loads of the nets between blocks |

The bias block and the OTA have ports beyond those of the plan. vclamp is the
reference of the shunt-gate clamps in the OTA, made in the bias block from a
replica of the shunt so that the clamp level tracks process and temperature.
The OTA also takes vcmi, which biases the cascodes on the shunt taps and so
holds the tap ratio steady over the corners. The core passes both through.

The phase generator is the design's only logic. It is built from
transistors and simulated in every testbench, and no synthesised logic
exists, so the kit's OpenROAD flow and its slack rows do not apply.

## 2 Pins

The pins of the top level are given below. Levels hold over the whole supply
range.

| Pin | Direction | Level |
|---|---|---|
| inp, inn | input | 1.0 Vpp differential, common mode vdd/2 within 50 mV, from up to 200 ohm per side |
| outp, outn | output | 1.0 Vpp differential in hold, common mode vocm near vdd/2, into the next stage's gate and 0.5 pF per side |
| clk | input | CMOS from 0 to vdd at 10 MHz, low tracks and high holds |
| iref | input | 10 uA from the chip's bias generator into a diode to vss, opened in power-down |
| pd | input | CMOS from 0 to vdd, power-down asserted high, tied low in normal operation |
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | 0 V, also the substrate |

## 3 Operating conditions

The design is specified and signed off under the conditions below.

| Condition | Value |
|---|---|
| Supply | 1.2 V nominal, 1.08 to 1.32 V |
| Junction temperature | -40 to 85 C |
| Sample rate | 10 MS/s, 50 ns track and 50 ns hold |
| Clock edges | 0.1 ns through 50 ohm in the testbenches |
| Source impedance | 200 ohm per side in the testbenches |
| Load | next stage's input gate and 0.5 pF of cap_cmim per side, plus 60 fF of wire |
| Reference current | 10 uA |

The sign-off corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C),
slow_hot (ss, 1.08 V, 85 C) and fast_cold (ff, 1.32 V, -40 C), with the
kit's resistor, capacitor and HBT corners set to match (wcs with ss, bcs with
ff).

## 4 Results

Each figure below is the worst over the sign-off corners unless a corner is
named, from the runs named in each table. The sign-off judges the core
extracted from its layout wherever a testbench includes it. Bias, sampler and
phasegen are simulated from their schematics with estimated wire loads, so
the sign-off writes 'on the schematic' beside every such figure. The tables
in `doc/results/` hold the same rows per netlist source, written by
`make results` from the last sign-off reports.

### 4.1 Transistors, extracted core

The rows below come from `signoff run signoff/sylhold.toml` and
`signoff run signoff/core.toml`, run whole by CI on a clean clone.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_typical | at most 3 mV | 0.706 mV | tt | met |
| function | at most 3 mV | 1.0577 mV | slow_hot | met |
| settling | at most 40 ns | 34.362 ns | slow_hot | met |
| settling_yield | at least 0.975 | 1 | slow_cold, 40 samples | met |
| dc_gain | at least 66 dB | 68.999 dB | slow_hot | met |
| dc_gain (core alone) | at least 66 dB | 69.066 dB | slow_hot | met |
| dc_gain_stretch | at least 72 dB | 68.999 dB | slow_hot | missed (stretch) |
| phase_margin | at least 60 deg | 68.125 deg | fast_cold | met |
| startup | at most 5 us | 0.95 us | tt | met |
| noise | at most 200 uV | 179.77 uV | slow_hot | met |
| power | at most 2.8 mW | 1.2395 mW | tt | met |
| phase_delay | at most 1.5 ns | 1.4556 ns | slow_hot | met |
| phase_gap | at least 0.2 ns | 0.2271 ns | fast_cold | met |
| settling_fast_hot_low | at most 40 ns | 31.862 ns | ff, 85 C, 1.08 V, input centre +50 mV | met |
| dc_gain_fast_hot_low | at least 66 dB | 66.93 dB | ff, 85 C, 1.08 V | met |
| output_cm_settling | at most 10 mV | 3.8094 mV | slow_cold | met |
| ocm_level | at most 15 mV | 5.4399 mV | slow_cold | met |
| cm_excursion | at most 15 mV | 27.281 mV | fast_cold | missed, listed |
| band_margin | at least 0.3 mV | 0.6443 mV | fast_cold | met |
| band_margin_fast_hot_low | at least 0.3 mV | 0.1901 mV | tt, 85 C, 1.08 V, input centre at vdd/2 | missed, listed |
| pd_current | at most 1 uA | 0.1136 uA | tt | met |
| pd_current_fast_cold | at most 1 uA | 0.1727 uA | fast_cold | met (stretch) |
| pd_current_fast_hot | at most 1 uA | 1.1614 uA | ff, 85 C, 1.08 V | missed (stretch) |
| wakeup | at most 1 us | 0.28 us | slow_hot, constant +0.3 V differential input | met |

The noise figure is an estimate, because ngspice has no periodic noise
analysis. It adds .noise of the pinned hold circuit from 1 kHz to 10 GHz to
the sampled kT/C term, with the feedback factor measured in the same
testbench. At slow_hot the groups read 110.7 uV from the first stage, 61.1 uV from the second stage, 67.9 uV from the nulling resistors, 10.5 uV from the common-mode loops and 40.1 uV from the switches, bias, phases and next stage (`tools/noise_groups.py`,
matched by the devices' nets on the extracted core).

Two records give the settle testbench's figures over 40 fixed-seed mismatch
samples with the core extracted, in `doc/mismatch_slow_cold.md` (the
sign-off's settling_yield run at slow_cold) and `doc/mismatch_fast_hot_low.md`
(`make mismatch`, ff, 85 C, 1.08 V). The worst and the mean plus 3 sigma are
given below, with the mean less 3 sigma for the band margin.

| Figure | Limit | slow_cold worst | slow_cold 3 sigma | ff, 85 C, 1.08 V worst | ff, 85 C, 1.08 V 3 sigma |
|---|---|---|---|---|---|
| Settling to 1 mV | at most 40 ns | 34.82 ns | 36.55 ns | 34.19 ns | 35.35 ns |
| Band margin | at least 0.3 mV | 0.783 mV | 0.761 mV | 0.214 mV (2 of 40 under) | 0.117 mV |
| Output CM excursion once within 10 mV | at most 15 mV | 8.12 mV | 8.85 mV | 16.21 mV (2 of 40 over) | 20.74 mV |
| Output CM from vocm 40 ns into hold | at most 15 mV | 8.12 mV | 9.52 mV | 9.43 mV | 12.09 mV |
| Output CM 40 ns into hold from its final | at most 10 mV | 3.98 mV | 4.10 mV | 3.80 mV | 5.47 mV |

### 4.2 Transistors, schematic core

Three testbenches break loops inside the core or read its devices by name,
so they simulate the schematic of ota and cmfb. Their rows come from the
same run. headroom_margin is a stretch row of the project on the plan's
50 mV margin and gates nothing. error_amp_headroom holds every device of the
output common-mode error amplifier 50 mV over saturation at slow_cold, where
its tail had least room before it moved to vsense. At 85 C its input pair
keeps less: 39.5 mV at slow_hot, printed by the stretch row
error_amp_headroom_hot, and 35.4 mV with ss transistors and bcs passives in
the crossing runs; that stands in the open items under headroom_full_scale. cm_phase_margin is
the worse of the two common-mode loops, the first stage's at cm1 and the
output's at cm2.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| cm_phase_margin | at least 45 deg | 47.504 deg | fast_cold | met |
| fvf_phase_margin | at least 45 deg | 53.156 deg | slow_hot | met |
| fvf_phase_margin_fast_hot_low | at least 45 deg | 54.63 deg | tt, 85 C, 1.08 V | met |
| headroom_margin | at least 50 mV | -26.012 mV | slow_hot | missed (stretch) |
| error_amp_headroom | at least 50 mV | 64.704 mV | slow_cold | met |
| error_amp_headroom_hot | at least 50 mV | 39.514 mV | slow_hot | missed (stretch) |

### 4.3 Model

The model's rows come from the model command bench of the same run, which
takes the model's parameters from transistor runs of the corner being judged
(core extracted) once, holds the tone at vdd/2 and 50 mV to each side, and
sets the model's step beside the transistors' settle testbench. The table
below gives each corner.

| Corner | SFDR at vdd/2 | SFDR, centre -50 mV | SFDR, centre +50 mV | Gate at vdd/2 | Gate at most | Model settling | Transistor settling | Apart |
|---|---|---|---|---|---|---|---|---|
| tt | 74.35 dB | 79.74 dB | 71.75 dB | 5.7 ohm | 28.2 ohm | 24.63 ns | 21.72 ns | 4.54 ns |
| slow_cold | 77.71 dB | 75.69 dB | 69.38 dB | 15.9 ohm | 76.8 ohm | 34.61 ns | 32.55 ns | 3.17 ns |
| slow_hot | 77.55 dB | 81.79 dB | 73.60 dB | 11.5 ohm | 48.5 ohm | 36.19 ns | 34.36 ns | 2.78 ns |
| fast_cold | 75.79 dB | 78.37 dB | 73.00 dB | 3.1 ohm | 17.4 ohm | 18.72 ns | 15.84 ns | 6.38 ns |

The sfdr row and the project's rows on the input centre (at least 66 dB) are
met at every corner, and so is the 72 dB stretch of the sfdr row. The gate
columns give the input gate's resistance from the tracking table, at vdd/2
and at most over the input's span about either centre. The settling columns
give the worse of the two step signs and the last column the worse per-step
difference. The model_agreement row (at most 5 ns) is met at tt, slow_cold
and slow_hot and missed at fast_cold. There the transistors settle in
15.84 ns on the rising step and 12.35 ns on the falling one, ringing into the
band after an overshoot that the model's slew line and loop modes do not
reproduce, while the model takes 18.36 and 18.72 ns. The output common mode
there still moves 27 mV while the output settles (cm_excursion). Both stand
in the open items (design notes on the model agreement on the asymmetric
extracted core and on the output common mode while the output settles).

The extraction starts the model's hold loop one group delay of its fitted
loop before the transistors' slew line leaves zero. Where that would fall
before the sampling instant, it starts one model step (20 ps) after the
sample instead and writes how much later than the line asks into the
parameter file's header, and it stops with an error beyond 0.5 ns. None of
the four corners above needed it. The planted fault with the narrow input
PMOS did: at slow_hot its line asked for a start 14 ps before the sample.

### 4.4 Crossings

`make crossings` ran every testbench but power and the model at ten
crossings of the specified ranges that no sign-off corner holds: ss with bcs
passives cold and hot, ff with wcs passives, tt with either, and tt and ff at
85 C and 1.08 V with each passive corner, the latter also with the input
common mode 50 mV to either side (extracted core). The tables are in
`doc/crossings/`. The specification's rows are met at every crossing. The
closest are noise at 194.3 uV with ss transistors and bcs passives at 85 C,
the DC gain at 66.93 dB with ff transistors and bcs passives at 85 C and
1.08 V, and settling at 33.49 ns at tt with wcs passives there, with the
input common mode 50 mV off. Of the project's rows, three figures miss, each
listed in the open items:

- the band margin reads 0.190 mV at tt, 85 C, 1.08 V with the input centre
  at vdd/2, an overshoot of 0.81 mV at 28 ns after the rising step enters
  the band at 23.8 ns. The sign-off's rows at that point read only the
  centres 50 mV off until this run; settling_fast_hot_low and
  band_margin_fast_hot_low now read the centre at vdd/2 as well, and
  band_margin_fast_hot_low misses there;
- the output error amplifier keeps 35.4 mV over saturation with ss
  transistors and bcs passives at 85 C, and 47.3 and 49.6 mV at tt, 85 C,
  1.08 V with bcs and typical passives, against the 50 mV that its row holds
  at slow_cold;
- the power-down current, printed only, reads 1.16 uA with ff transistors at
  85 C and 1.08 V.

### 4.5 Curves

The curves below were drawn by `tools/plots.py`, the plotting step of
`make plots`, from the settle, loop and model runs of the clean-clone
sign-off named in section 4.1 (core extracted). `make plots` runs the same
testbenches afresh and draws the same pictures.

The settling error after a full-scale step is plotted below for both signs at
the four corners.

![Settling error after a full-scale step](img/settle.png)

The differential loop gain in hold is plotted below at the four corners
(loop testbench).

![Differential loop gain in hold](img/loop_gain.png)

The spectrum below is the model's held output for a 1.904 MHz tone of 1.0 Vpp
at tt, 1024 samples, with the parameters of that corner (SFDR 74.35 dB, the
third harmonic).

![Model SFDR spectrum](img/sfdr_spectrum.png)

## 5 Power-down

While pd is high every current of the track-and-hold stops, the 10 uA that
the chip's bias generator drives into iref included, and the blocks rest at
fixed levels. A transmission gate in series with iref opens, so the
generator saturates against its own supply instead of flowing into a clamp.
The mirror gates go to their rails, the replicas and the vocm divider stop,
the phase generator holds track with the output short on, cm2 goes to vdd,
the first-stage outputs and the outputs go to vss. Each block makes its own
complement of pd. When pd falls the self-biased cascode bias restarts by
itself, and the phase generator waits for the clock, so the first phase
after release is a whole hold. The design note on power-down lists every
device.

The figures are given below from the pdown testbench of the runs named in
section 4, with the core extracted from its layout. The testbench holds a
constant +0.3 V differential input, drives pd through 50 ohm with 0.1 ns
edges, asserts it once in track and once in hold, and models the generator
as a PMOS mirror that saturates when iref opens.

| Figure | Limit | tt | slow_cold | slow_hot | fast_cold | ff, 85 C, 1.08 V |
|---|---|---|---|---|---|---|
| Supply current with iref in power-down | at most 1 uA at tt | 0.114 uA | 0.040 uA | 0.119 uA | 0.173 uA | 1.161 uA |
| Wake-up to the first sample within 1 mV, pd asserted in track | at most 1 us | 0.13 us | 0.13 us | 0.23 us | 0.13 us | 0.23 us |
| Wake-up to the first sample within 1 mV, pd asserted in hold | at most 1 us | 0.18 us | 0.18 us | 0.28 us | 0.18 us | 0.18 us |

The wake-up time counts whole clock periods from the fall of pd to the
held sample that meets the 1 mV, so it moves in steps of 0.1 us. With
full-scale samples alternating in sign, the first held samples after pd
falls miss 1 mV, more than three at slow_hot when pd falls late in a hold,
so a system must discard them. The
current at the fast process is printed by two stretch rows and gates
nothing. At 85 C and 1.08 V it exceeds 1 uA. A split by block, measured
before the phase generator's minimum-length drivers grew with the input
gate's load, gave them more than half of the current then (0.53 of
0.98 uA); it has not been repeated for the present drivers.

## 6 Real-number model

`model/sylhold.sv` is a real-number model with real ports for the inputs and
outputs and a logic clock. It advances its own state every 20 ps and reads
its parameters from a file that `model/extract.py` writes from transistor runs
at one corner. The ports are given below.

| Port | Direction | Type | Meaning |
|---|---|---|---|
| inp, inn | input | real | input levels, V |
| clk | input | logic | low tracks, high holds |
| outp, outn | output | real | vocm plus and minus half the held output, V |

The module parameters are PARAMS (the parameter file, or empty to load it by
a `setup()` call at time zero), SOURCE_OHM (the driver's resistance per side,
200 ohm in the testbenches), SEED (the noise generator) and STEP_NS.

The model carries the groups of equations below. Each starts at its clock
edge plus a delay taken from the transistors.

| Group | Equation | Parameters |
|---|---|---|
| track | dvb/dt = (vin - vb) / ((Rsource + R(vb)) (Cs + Cj(vb))) per side | R and Cj against level, Cs |
| sampling | vheld = vbp - vbn + noise at t_sample after clk rises | t_sample |
| kT/C | sigma^2 = 2kT/(beta Cs) + 2kT/(beta Chold), seeded Gaussian | Cs, Chold, beta, temp |
| hold target | vt = vheld - g(vo)/beta + offset, g = a1 vo + a2 vo^2 + a3 vo^3 | a1, a2, a3, beta, offset |
| hold loop | dw/dt = 2 pi f0 (vt - vo), held within -slew_fall and slew_rise | loop_ugf, slew rates, t_hold |
| hold poles | vo = R(s) w, R(s) a sum of modes r/(s - p), R(0) = 1 | loop modes |
| reset | vo = 0 at t_track after clk falls | t_track |

`model/extract.py` takes every parameter from a run of its own at the corner
being judged, as listed below.

| Parameter | Testbench | Method |
|---|---|---|
| R, Cj against level | benches/model/track.sp | the whole circuit held in track by its own phase generator, both inputs ramped at 10 V/us with dwells at the ends, R as lag over current and Cj as current over the plate's slope less Cs, at each instant against the plate's level, mean of both ramps |
| Cs, Chold | benches/model/track.sp | copies of the netlist's sampling, output-load and next-stage capacitors under the same ramp |
| a1, a2, a3 | benches/model/swing.sp | held output's error against its input at the end of five 300 ns holds from -0.5 to 0.5 V, cubic fit less its value at zero, times beta |
| slew rates | benches/model/swing.sp | 40 to 80 % slope of the two full-scale steps, each after a hold of the other sign |
| t_hold, t_sample, t_track, vocm | benches/model/swing.sp | where the slew line leaves zero less the loop's group delay, the top-plate phase, the input-gate phase, output common mode in hold |
| beta, loop_ugf, loop modes | benches/loop.sp | loop gain in hold, fitted with five zeros and six poles from 0.3 MHz to 2 GHz, held to the testbench's crossover within 5 % and its margin within 3 deg |
| offset | benches/model/offset.sp | held output at zero input after ten periods, with the kit's mismatch sections and seed 11 |

The hold poles take the loop gain as measured rather than a two-pole fit to
its phase margin, because the loop gain has a doublet below the crossover
whose slow tail sets the settling at the slow corners. In a Python replica of
the model's equations a two-pole loop missed the transistors' settling by
6.8 ns at slow_hot and 7.9 ns at slow_cold (design note on the model's hold
loop).

The model's own testbench, `model/sylhold_tb.sv`, runs in Icarus
(`iverilog -g2012`) from the pytest `tests/test_model.py`. A known step must
follow the second-order response of one loop mode within 1 % of full scale,
slew must limit a full-scale step in both directions within 3 %, and a
start-up case fails on any NaN output or unknown clock from time zero through
the first three holds. `model/tone_tb.sv` writes the held samples of a
coherent tone (195 cycles in 1024 samples) and `model/step_tb.sv` the
settling step of the transistor testbench. `tools/sfdr.py` measures SFDR
from a held record with a rectangular window, excluding DC, and fails on a
missing, empty, non-numeric or non-coherent record. The model bench fails
when a held tone is more than 1 % off the input's 0.5 V amplitude, when the
model's long-hold finals span more than 2 mV apart from the transistors', and
when the tracking table does not cover each input centre's span. The model
itself stops outside its table. The bench also prints tail_diff_mv, the
largest gap between the two settling errors from 10 ns into each hold, which
gates nothing.

The model's noise is kT/C alone, as specified, so it stays below the noise
row's estimate, which adds the OTA's own noise from .noise.

## 7 Sizes

The sizes that set the main figures are given below with their reasons.
Every other size is explained beside its device in `cells/`.

| Item | Size | Reason |
|---|---|---|
| Cs | cap_cmim 32.6 um square, 1.6 pF per side | kT/C share of the 200 uV noise row, with the feedback factor near 0.5 |
| Input gates | NMOS 480/0.25 um in 48 fingers of 10 um, PMOS 160/0.2 um in 32 fingers | the even-order tracking delay about each input centre stays within its 160 ps budget (124 ps at worst) with NMOS fingers no wider than the 10 um that the kit's model cards give as their valid width |
| Input pair | 100 um, stacked 0.75, 0.5 and 0.35 um | the stack gives the first-stage gain that a long single device cannot, and 1.6 um of total length keeps the feedback factor at 0.46 to 0.57 |
| FVF taps | 0.6 um beside a 2 um shunt, cascoded from vcmi | each load carries a fixed share of the opposite shunt's current, so the load falls as its side's pair current rises, and the cascode holds the share over corners |
| Cc and Rz | cap_cmim 43 um square (2.8 pF), rppd 2 um by 9 um | Cc sets the crossing near 35 to 65 MHz with at least 60 degrees and lowers the first stage's noise, and Rz damps the ring after slewing at ff, 85 C and 1.08 V without letting slow_hot creep past 40 ns |
| Output load | cap_cmim 27 um square across the outputs (1.1 pF) | band-limits the second stage's and the nulling resistors' noise above the loop bandwidth and stays out of the common-mode loop |
| Output common-mode amplifier | NMOS pair 32/1 um at vsense, 80 uA tail, PMOS loads copying the second-stage stack | gain inside the hold on the output common mode, crossing near 60 MHz, and 50 mV over saturation on its tail at slow_cold |
| vocm divider | rppd 0.5 um by 30 um each side, the top split at vsense (0.6 vdd), cap_cmim 40 and 20 um square | about 10 kohm, so the refresh capacitors do not pull vocm or vsense off their levels |
| Second stage | NMOS 28.5 um and PMOS 120 um, stacked 0.45 and 0.13 um | two high leaves each stack the headroom for 0.25 V of single-ended swing at 1.08 V |

## 8 Layout

`layout/core.py` draws the core with the kit's PCells and writes every wire
explicitly. The input pair is interdigitated in common centroid with dummies
at both ends, the matched groups (FVF cells, loads and taps, second stage,
CMFB pairs) sit side by side in one orientation, and Cc and Rz are mirrored
for the two halves. The output common-mode amplifier's pair and tail sit in
a band beside the loop's capacitors, and its PMOS loads in a band of their
own, because in the CMFB switch band they broke the kit's latch-up rule
LU.a. The nets that only testbenches reach (cmsense, cm1 and cm2) run on
risers beside their devices, which keeps cmsense at 40 fF of wire against
about 100 fF for each sensing capacitor. The power-down devices of the core
sit in two small bands of their own. The differential
nets are not yet drawn as mirror images (section 10). `signoff run signoff/core.toml` holds the core to zero
DRC errors in the kit's KLayout deck, an LVS match and its own dc_gain row on
the extracted netlist. The kit's deck misses wide lines facing each other and
passes an N+ area that lies only partly within 20 um of a tie, so
`tools/layout_rules.py` measures LU.b and the wide-metal spacing rules on the
core as well. The picture below is drawn by `tools/layout_png.py` from the
drawn GDS (`make plots`).

![Layout of the core](img/core_layout.png)

## 9 Verification

Each testbench is a plain ngspice deck in `benches/` that the sign-off runs at
every corner. Every deck feeds the input through 200 ohm per side and the
clock through 50 ohm with 0.1 ns edges, and loads the outputs with the next
stage of `benches/nextstage.spice`. Transients start the phase latch and the power-down
latches in track, cm2 at the replica level vbcm2 and the sensing node cmsense
on vsense, so three clock periods of warm-up serve. Every testbench but
pdown holds pd low.
The testbenches and their methods are listed below.

| Testbench | Figure | Method |
|---|---|---|
| function | error_mv | staircase of six levels over +/-0.5 V, held value 40 ns into hold |
| settle | settle_ns, band_margin_mv, cm_excursion_mv, ocm_mv, ocm_level_mv | full-scale samples of both signs, last exit from 1 mV, long holds for the final values, which must span 1.0 V within 3 mV; 1 mV less the largest lobe after the last exit; the output common mode's largest distance from vocm from the output's first entry within 10 mV to the end of each hold; output common mode 40 ns into each hold against its long-hold level and against vocm |
| gain | gain_db | long holds at -0.5, -0.45, -0.4, 0, +0.4, +0.45 and +0.5 V, least segment gain |
| headroom | margin_mv, first_cm_margin_mv, error_amp_margin_mv | drain-source margin over saturation of the top device of every stack at the end of both full-scale holds, for the signal path, the first-stage common-mode loop and the output error amplifier (schematic core) |
| loop | pm_deg, ugf_mhz, beta | Tian probes at both summing nodes in a pinned hold point |
| cmloop | pm_deg | Tian probes at cm1 and at cm2, the output of the output common-mode amplifier, in hold (schematic core) |
| fvf | pm_deg | FVF loop of cell a broken at its shunt gate at three operating points (schematic core) |
| noise | noise_uv | .noise of the pinned hold circuit plus 2kT/(beta Cs), with beta measured in the same testbench; `tools/noise_groups.py` groups the noise by the devices' nets, so the groups read on the extracted core |
| coregain | gain_db | the core alone with the bias block and cap_cmim feedback, the same seven holds as gain (`signoff/core.toml`) |
| startup | startup_us | supply ramp from zero with the clock running |
| power | power_mw | supply power with a 1.9 MHz full-scale tone |
| phases | delay_ns, gap_ns | clock rise to the later of p2 rising and p2b falling, and the least of the early, hold and track non-overlap gaps, whole circuit with the switch load |
| pdown | pd_current_ua, wakeup_us | supply current plus the current into iref in power-down, pd asserted once in track and once in hold, and the time from the fall of pd to the first held sample within 1 mV of continuous operation |
| model (command) | sfdr_db, sfdr_cm_low_db, sfdr_cm_high_db, settle_diff_ns | model parameters from the transistors once per corner, a coherent tone through the model at vdd/2 and 50 mV to each side measured by tools/sfdr.py, and the settle testbench on the transistors against the same step on the model |

The AC testbenches (loop, noise, cmloop, fvf) include one opened top level,
`benches/sylhold_open.spice`, generated from `cells/sylhold.spice` by
`tools/open_top.py` and compared with a fresh copy at sign-off. They first run
a transient of the clocked circuit into a long hold, then pin the floating
summing nodes at its levels and cm2 by a servo on the output common mode,
and cmsense at its transient level, through 1 GH inductors, from the start
guesses of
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
| headroom | none, devices read by name | schematic (ota and cmfb) |
| fvf | shunt gate of FVF cell a, inside the OTA | schematic (generated OTA copy and cmfb) |

`benches/ota_fvfbreak.spice` is generated from `cells/ota.spice` by
`tools/fvf_break.py`, and the sign-off compares it with a fresh copy.

Four faults are planted by the sign-off in a copy of the project, each a
patch in `tests/faults/`. One wires the Miller capacitors past their nulling
resistors and must fail the phase-margin row. One feeds the p2b driver from
the p2 tap of the phase generator and must fail the typical function row. One
draws the input gate's PMOS a tenth as wide, so the tracking resistance climbs
with level, and must fail the model's sfdr row (the patched copy read 52.69 dB at slow_cold from the
model bench when the present input gate was sized). One drops a row of
substrate ties from the drawn core and must fail its DRC.

## 10 Open items

The items below are not met or not built. Each is listed in
`signoff/pending` with its reason and the attempts made.

| Item | Figure | Reason |
|---|---|---|
| model_agreement | 6.38 ns at fast_cold against 5 ns (met at tt, slow_cold and slow_hot, 4.54 ns at most) | at fast_cold the transistors ring into the band after an overshoot that the model's slew line and loop modes do not reproduce, and the extracted core settles 3.5 ns apart on the two signs of a step |
| cm_excursion | 27.3 mV at fast_cold against 15 mV (10.2 mV at most at the other corners and at ff, 85 C, 1.08 V) | at 1.32 V the next stage's gate pulls the outputs down as it opens at the clock's fall, which leaves the output common mode 55 mV below vocm in track; the hold then starts with a dip that the loop takes 2 to 3 ns to remove while the output is already within 10 mV; 24 attempts recorded in the design note on the output common mode while the output settles |
| band_margin_fast_hot_low | 0.190 mV at tt, 85 C, 1.08 V, input centre at vdd/2, against 0.3 mV | the rising step overshoots to +0.81 mV at 28 ns, 4 ns after it enters the band; a lobe 1.3 times larger would move its settling from 23.8 to about 29 ns, inside 40 ns; no attempt recorded yet |
| band_margin_mismatch | 0.214 mV at worst over 40 mismatch samples at ff, 85 C, 1.08 V, 2 samples under 0.3 mV | mismatch doubles the overshoot at the end of slewing and the lobe after it keeps 4 to 6 % of it; every sample settles within 40 ns (worst 34.19 ns); no attempt recorded yet |
| cm_excursion_mismatch | 16.21 mV at worst over the same samples, 2 over 15 mV | the same mechanism as cm_excursion at fast_cold |
| headroom_full_scale | -26.0 mV on the second-stage NMOS stack at slow_hot against the plan's 50 mV; the output error amplifier's pair 39.5 mV at slow_hot | no level of vocm gives both second-stage stacks 50 mV at 0.25 V of swing per side, three attempts recorded; the dc_gain row is met |
| fvf_recovery | 10.8 to 19.4 ns against the plan's 3 ns (schematic) | traced: a cell leaves regulation while the first stage slews, so the time is the slewing interval, and the settling row counts it whole from the clock edge (design note on the slow lobe after slewing) |
| model_fvf_recovery | no term of its own | the slew line and the fitted loop modes stand in |
| core_balance, balance_check | not built | the core's differential nets are not yet drawn as mirror images or checked for capacitance balance |
| blocks_drawn, fault_block_layout | not built | the sampler, the phase generator and the bias block are schematics with estimated wire loads |
| transistor_tones | not built | no recorded transistor tone beside the model |
| model_params_include | not built | the model reads a parameter file at run time |
| residue_stage | not built | the 1.5-bit residue stage on the same core, with its split sampler, comparators and select logic, is not built |

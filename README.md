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

RESULTS_TABLE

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

`make sweep` reruns the switch resistance sweep that sized the sampler gates
and rewrites `doc/switch_sweep.md`.

## 4 Blocks

The top level `cells/sylhold.spice` and the drawn level `cells/core.spice`
only connect the blocks in the table below.

| Block | File | Ports |
|---|---|---|
| bias | cells/bias.spice | iref vbn vbnc vbp vbpc vcmi vref1 vbcm2 vocm vclamp vdd vss |
| ota | cells/ota.spice | inp inn outp outn o1p o1n cm1 cm2 p1 p1b vbn vbnc vbp vbpc vclamp vdd vss |
| cmfb | cells/cmfb.spice | o1p o1n cm1 outp outn cm2 vref1 vbcm2 vocm p1 p1b p2 p2b vbn vbp vdd vss |
| sampler | cells/sampler.spice | inp inn sump sumn outp outn vcmi p1 p1b p1e p1eb p2 p2b vdd vss |
| phasegen | cells/phasegen.spice | clk p1 p1b p1e p1eb p2 p2b vdd vss |
| wires | cells/wires.spice | estimated wire loads of the inter-block nets (kit cparasitic) |

The bias block and the OTA have one port more than the plan gives them.
vclamp is the reference of the shunt-gate clamps in the OTA, made in the bias
block from a replica of the shunt so that the clamp level tracks process and
temperature.

The reference current of 10 uA flows from the chip's bias generator into
iref. The top-level ports are inp, inn, outp, outn, clk, iref, vdd and vss.

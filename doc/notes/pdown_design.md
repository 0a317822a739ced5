# Power-down

The power-down input pd is a 1.2 V logic level, asserted high. While it is high every current of the track-and-hold stops, including the 10 uA that the chip's bias generator drives into iref, and the blocks rest at fixed levels. When pd falls the bias restarts by itself and the phase generator resumes clocking with a whole hold. The pin is listed below.

| Pin | Direction | Level | Function |
|---|---|---|---|
| pd | input | vss to vdd | power-down, asserted high; tied low for normal operation |

The top level is `.subckt sylhold inp inn outp outn clk iref pd vdd vss`. Each block takes pd and makes its own pdb where it needs one, so no inverted level runs between blocks.

## 1 Design

### 1.1 Bias

Pulling the mirror gates to their rails alone would clamp iref to vss, and the generator's 10 uA would keep flowing. A transmission gate in series with iref (xmswn 2/0.5 um, xmswp 4/0.5 um) therefore opens, the generator saturates against its own supply, and the diode side of the switch (iin) is pulled to vss. Both halves of the switch are needed, because the iref pin sits near 0.44 V at tt and 0.52 V at slow_cold, where a lone NMOS with its gate at 1.08 V has little drive. The long channels keep the open switch's leakage low.

The bias devices for power-down are listed below. The pull devices are 0.5 or 1 um wide at minimum length, since each only holds a node that carries no current.

| Device | Node | Level in power-down | Purpose |
|---|---|---|---|
| xmpdn, xmpdp | pdb | inverted pd | local complement |
| xmswn, xmswp | iref to iin | open | generator saturates |
| xmoffi | iin | vss | reference and sink mirrors off |
| xmoffp, xmoffc | vbp, vbpc | vdd | pmos mirrors and cascodes off in every block |
| xmoffn, xmoffnc | vbn, vbnc | vss | nmos mirrors and cascodes off in every block |
| xmoffr1 | vref1 | vss | first-stage loop reference defined |
| xmoffr2 | vbcm2 | vdd | second-stage source replica off |
| xmoffcm | vcmi | vss | follower replica off, top plates low |
| xmoffcl | vclamp | vss | shunt clamps hold the FVF gates near a threshold |
| xmswo | vocm divider | open at the bottom | divider current stops, xrtop takes vocm to vdd |

vcmi goes low and not high because a high vcmi would drive the follower replica's diode stack from vdd. The vocm switch is an NMOS of 20/0.13 um in two 10 um fingers at the bottom of the divider. Half of its drop appears on vocm, which now sits 0.57 mV higher at tt (settle testbench, extracted core, 0.60024 to 0.60081 V). The internal net of the follower replica branch, called pd before, is renamed pf.

The self-biased cascode needs no start-up circuit. When pd falls the sink xmsink pulls vbpc down from vdd at once, vbp follows through xrp, and the PMOS mirrors turn on.

### 1.2 Phase generator

While pd is high the phase generator holds track, with p1 and p1e on and p2 off. The clock reaches the phase latch through two gated inputs, a NAND that makes clkb and an AND-OR-invert in place of the track-side NOR, both enabled by run. With run low the latch's clock inputs no longer switch, so the running clock draws no current from vdd. Both gates have their series NMOS doubled in width, and the clock-to-p2 delay and the gaps are unchanged within 17 ps (section 4).

Release waits for the clock, so the first phase after pd falls is a whole hold. Two set-reset latches of NOR gates are set at once by pd. The first (sleep1) clears while clk is high and pd is low, and the second (sleep2, with run its complement) clears only while clk is low and sleep1 is clear. run therefore rises in a track phase, and p2 next rises on a clock edge. A pd edge close to a clock edge can leave sleep1 undecided for a moment, but the second latch then has the rest of the track phase, about 49 ns, before its output matters. When pd rises, run falls within a gate delay and a hold in progress ends early, through the phase latch, so p1 and p2 still never overlap.

Both latches are bistable at the operating point with pd low. The start levels in benches/nominal.ic set sleep1 and sleep2 low, and benches/hold_levels.spice adds a node guess for sleep2, which is the one that is undecided with clk high.

### 1.3 Core and sampler

The core has one new port, pd, and its devices are listed below. cmfb makes its own pdb.

| Device | Node | Size (um) | Level in power-down |
|---|---|---|---|
| ota.xmpdo1p, ota.xmpdo1n | o1p, o1n | 0.5/0.13 NMOS | vss, second-stage NMOS off |
| cmfb.xmpdn, cmfb.xmpdp | pdb | 0.5/0.13, 1/0.13 | inverted pd |
| cmfb.xmpdc2 | cm2 | 2/0.13 PMOS | vdd, second-stage PMOS off |

The outputs are held at vss by two NMOS of 1/0.13 um in the sampler (xpdop, xpdon), beside the output short, which is on in track. Section 6 explains why they are not in the core. Every other current of the core stops with the bias lines. The FVF sources, the load and tap cascodes and the tails of both common-mode loops lose their gate drive, and cmsense floats on its capacitors with no path to either rail.

## 2 Testbench

benches/pdown.sp runs the whole circuit with the clock running and a constant input of +0.3 V differential, loaded by the next stage. The chip's generator is a PMOS mirror of 4/2 um from a supply and reference of its own, so it saturates when the switch opens, and a zero-volt source counts the current into iref. pd is driven through 50 ohm with 0.1 ns edges to the supply level. It is asserted in track at 410 ns and released in hold at 1460 ns, then asserted in hold at 3060 ns and released in track at 4010 ns, and the transient ends at 5.5 us.

The testbench prints the figures below.

| Figure | Measure |
|---|---|
| pd_current_ua | supply current plus the current into iref, averaged over the last two clock periods of each power-down, the larger of the two |
| wakeup_us | from the fall of pd to the first held sample (40 ns into a hold) after which every sample lies within 1 mV of the last sample of that run, the worse of the two runs |

The last sample of each run, 1.5 us after release, stands for continuous operation, and its drift over the period before it must be below 0.2 mV or the run counts as never settled. The testbench also reads p2 from 10 ns after pd rises to the first whole hold, the width of that hold against the last one, and the overlap of p1 and p2. A runt phase or an overlap sets wakeup_us to 10. tests/test_pdown.py runs these measures on made-up waveforms.

## 3 Results

The figures below come from `signoff sim signoff/sylhold.toml power pdown --samples 0 -j 2 --out build/runs/pd_final`, with the core extracted from its layout and the other blocks from their schematics.

| Corner | pd_current_ua, asserted in track | asserted in hold | wakeup_us |
|---|---|---|---|
| tt | 0.0896 | 0.0961 | 0.18 |
| slow_cold | 0.0313 | 0.0309 | 0.18 |
| slow_hot | 0.0828 | 0.0895 | 0.23 |
| fast_cold | 0.1426 | 0.1460 | 0.18 |
| fast_cold at 85 C, 1.08 V | 0.9751 | 0.9787 | 0.23 |

The pd_current row (at most 1 uA at tt) reads 0.0961 uA, and the wakeup row (at most 1 us) reads at most 0.23 us. The current averaged two periods earlier differs by less than 0.01 uA at every corner, so the current has settled. The first whole hold after release is 49.40 ns at tt against 49.40 ns in continuous operation, and the overlap of p1 and p2 stays below 0.023 V.

The fast process at 85 C and 1.08 V is printed only, by a stretch row, and reads 0.979 uA. A copy of the testbench deck with a zero-volt source in the supply of each block, run by hand at that point with the extracted core, splits the current as shown below.

| Block | Current (uA) |
|---|---|
| phasegen | 0.534 |
| core | 0.230 |
| bias | 0.176 |
| iref switch | 0.026 |
| sampler | 0.004 |

The phase generator's drivers are minimum-length inverters of up to 72 um of total width, and their leakage sets most of the figure. Gating their supply would put a series device into every phase edge, so it is not done.

The figures above are from the design when power-down was added. The input gate has since been drawn in 10 um NMOS fingers, with larger phase drivers to carry its gate load, and the output error amplifier runs at twice the current from vsense. The whole sign-off on a clean clone (`signoff run signoff/sylhold.toml`, core extracted) then reads 0.114 uA at tt, 0.040 uA at slow_cold, 0.119 uA at slow_hot, 0.173 uA at fast_cold and 1.161 uA at the fast process, 85 C and 1.08 V, and a wake-up of at most 0.28 us (slow_hot, pd asserted in hold). The stretch row at the fast, hot, low-supply point is now missed by 0.16 uA. The block split above was not rerun for the new drivers; the larger phase drivers are the likely cause, as their leakage set most of the figure before.

Wake-up is short because the bias lines settle within about 90 ns of the fall of pd. The slowest level is vcmi, which is charged from vss through the follower replica together with the top plates of both sampling capacitors. A hand-run copy of the deck at slow_cold (extracted core) reads vcmi at 0.56 V when the first hold starts, against 0.78 V in continuous operation, yet the first held sample lies within 0.1 mV of the continuous level. The differential charge does not depend on the top-plate level, and the output common-mode loop takes up the rest.

## 4 Other rows with pd held low

Every testbench that instantiates sylhold, sylhold_open or the core now ties pd low with `vpd pd 0 0`. The rows of the existing testbenches were run before and after the change, with the core extracted from its layout, by `signoff sim signoff/sylhold.toml function settle --corner tt,slow_cold --samples 0 -j 2` and by the power and startup testbenches at tt (`signoff sim signoff/sylhold.toml power --corner tt` and the same for startup). The design before the change ran the same commands in an exported copy of the previous commit.

| Figure | Corner | Before | After |
|---|---|---|---|
| function error_mv | tt | 0.801 | 0.8027 |
| function error_mv | slow_cold | 0.7798 | 0.7815 |
| settle settle_ns | tt | 22.451 | 22.44 |
| settle settle_ns | slow_cold | 30.161 | 30.112 |
| settle ocm_mv | tt | 7.4712 | 7.699 |
| settle ocm_mv | slow_cold | 6.8445 | 7.0243 |
| settle ocm_level_mv | tt | 4.1727 | 4.3732 |
| settle ocm_level_mv | slow_cold | 7.2614 | 7.3729 |
| power power_mw | tt | 1.16058 | 1.16063 |
| startup startup_us | tt | 0.95 | 0.95 |

The schematic core gives an output common-mode excursion (ocm_mv) of 4.5568 mV before and 4.5353 mV after at tt, so the 0.23 mV rise with the extracted core comes from the longer wiring of the drawn core (section 6), not from the circuit.

The testbenches that pin the operating point in hold, which now also depends on the start guess for sleep2, were run at tt only, before and after, by `signoff sim signoff/sylhold.toml loop cmloop fvf gain noise headroom --corner tt --samples 0 -j 1`. Their figures are given below (extracted core for loop, gain and noise, schematic core for the others).

| Figure | Before | After |
|---|---|---|
| loop pm_deg | 70.296 | 70.023 |
| loop beta | 0.50934 | 0.50929 |
| cmloop pm_deg | 60.813 | 60.811 |
| fvf pm_deg | 59.525 | 59.703 |
| fvf pm_deg at 85 C, 1.08 V | 55.326 | 55.466 |
| gain gain_db | 75.623 | 75.616 |
| gain gain_db at 85 C, 1.08 V | 68.559 | 68.563 |
| noise noise_uv | 173.14 | 173.17 |
| headroom margin_mv | 56.479 | 56.438 |

The other corners of these testbenches were not run. The three transistor decks of the model's parameters (benches/model/track.sp, swing.sp and offset.sp) were written by model/extract.py's deck writer and run by hand at tt with the extracted core, and all three ran to their figures. The model command bench itself was not run.

The phase timing was read from hand-run copies of the function deck with the extracted core, before and after the change, at the clk pin and the phase lines at half the supply.

| Interval (ps) | slow_cold before | slow_cold after | fast_cold before | fast_cold after |
|---|---|---|---|---|
| clk rise to p2 rise | 1338 | 1336 | 594 | 592 |
| p1e fall to p1 fall | 516 | 516 | 240 | 240 |
| p1 fall to p2 rise | 511 | 512 | 216 | 216 |
| p2b rise to p1eb fall | 577 | 581 | 255 | 257 |
| clk fall to p1eb fall | 1063 | 1080 | 484 | 490 |

## 5 Drawing

The core's power-down devices are drawn in two new bands of layout/core.py, pdown_p (cmfb.xmpdp, cmfb.xmpdc2) and pdown_n (ota.xmpdo1p, cmfb.xmpdn, ota.xmpdo1n). A band holds one kind of device, and the one n-well box over the PMOS bands allows a PMOS band only inside the run of PMOS bands, so both sit just above error_p, with pdown_n below switch_n. The core grows from 176.7 x 303.5 um to 179.1 x 317.5 um. `signoff run signoff/core.toml --only drc,lvs` passes, and `make rules` is clean.

## 6 Attempts at the drawing

The first drawing also put the two output pull-downs into the core. Its extracted core added 14.1 fF to outp and 21.0 fF to outn, and 16.7 and 12.5 fF to o1p and o1n, because each new band brings a track of every port that it touches out to that port's trunk at the edge of the core, and every port trunk that spans the inserted height grows with it. The function figure at tt rose from 0.801 to 0.8185 mV, and the output common-mode excursion from 7.47 to 7.71 mV. The attempts below were compared by the extracted wiring capacitance (`signoff extract signoff/core.toml core`, summed per net, against the previous commit) and, where noted, by the function and settle testbenches at tt.

| Attempt | Bands | outp, outn (fF) | o1p, o1n (fF) | function, ocm_mv at tt |
|---|---|---|---|---|
| 1 | both above error_p, output pull-downs in the core, vocm switch 10 um | +14.1, +21.0 | +16.7, +12.5 | 0.8185, 7.714 |
| 2 | as 1, pdown_n after stage2_n and pdown_p before stage2_p | +14.2, +21.1 | +16.7, +12.5 | not run |
| 3 | as 1, pdown_n above the capacitors | +28.4, +36.7 | +43.0, +38.8 | not run |
| 4 | as 1, output pull-downs in the sampler, vocm switch 20 um | +4.3, +4.3 | +16.2, +18.3 | 0.8027, 7.699 |
| 5 | as 4, pdown_n at the bottom of the core | +3.2, +3.3 | -7.7, -6.4 | 0.8097, 7.915 |

Attempt 4 is kept. With the pull-downs in the sampler both outputs gain the same 4.3 fF, and it has the smallest effect on the function and settle figures. The 20 um vocm switch in attempt 4 also halves the shift of vocm that attempt 1's 10 um switch gave (1.2 mV at tt).

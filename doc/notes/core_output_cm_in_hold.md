# Output common mode in hold

The output common mode is held on vocm by an error amplifier with gain inside the hold. The sensing capacitors couple outp and outn onto cmsense, an NMOS pair compares cmsense with vocm, and its output, loaded by a copy of the second-stage PMOS stack, drives cm2. The refresh capacitors are cleared to vocm on both plates in track and put beside the sensing capacitors in hold, so any charge error on cmsense falls fivefold each period. vocm comes from a divider eight times stiffer than before, with a larger bypass.

The settle testbench prints two figures of the common mode. ocm_mv is the distance 40 ns into an ordinary hold from the level at the end of a long hold of the same sign, and the output_cm_settling row limits it to 10 mV. ocm_level_mv is the distance from vocm 40 ns into each full-scale hold, worst of the two, and the ocm_level row limits it to 15 mV.

## 1 Cause

The switched-capacitor loop that stood here set the output common mode to vocm + (cm2 - vbcm2) with no gain on the error, so its level rested on the vbcm2 replica. It sat 43 mV below vocm 40 ns into hold at slow_cold, and vocm itself drooped to 0.517 V from 0.54 V because the refresh capacitors drew on the divider every track phase. A hand run of the tt settle deck also showed the movement within a hold. The summing nodes jump about 0.1 V at the start of hold and then drift down by 20 mV over the next 300 ns. The FVF nodes follow them, the pair current and the first-stage common mode shift, and cm1 moves as the first-stage loop answers. The second-stage NMOS current changes and cm2 must move to match it, and the output common mode, tied to cm2 through the refresh capacitors, moves with it. The output loop crossed unity near 5 MHz (cmloop testbench), because above the Miller pole the second stage looks like a diode to its own common mode.

## 2 Fix

With the error amplifier the output loop crosses unity at 29 to 46 MHz with 56.5 to 61.7 degrees of margin, and its gain at 1 kHz is 43 to 52 dB (`signoff sim signoff/sylhold.toml cmloop --corner tt,slow_cold,slow_hot,fast_cold --samples 0 -j 3`, schematic core, which the testbench always builds). The cmloop testbench breaks this loop at cm2, between the amplifier and the second-stage PMOS gates, and prints its margin as cm2_pm_deg beside that of the first-stage loop. The amplifier's loads copy the second-stage PMOS stack at its current density, so a balanced pair already puts cm2 near the level that the second stage needs. cmsense has no dc path in hold, so every transient starts it on vocm and the AC testbenches pin it at its transient level through an inductor, beside the servo on cm2.

## 3 Attempts

The first three attempts changed the first-stage loop of the former cells. Each is a sign-off simulation of settle at tt on a copy of the cells (`signoff sim signoff/sylhold.toml settle --corner tt --samples 0`, schematic).

| Name | Change | ocm_mv at tt | Other figures |
|---|---|---|---|
| base | none | 14.15 | settle 15.4 ns |
| o1 | cm1 and cmx diodes 4.8 to 1.6 um, for more first-stage loop gain | 96.8 | finals short of full scale, cm1 too low |
| o3 | trim devices of the first-stage loads 7 to 14 um | 21.0 | output common mode 0.48 to 0.51 V |
| o4 | first-stage sense tails 3 to 6 um | 39.4 | output common mode 0.42 to 0.48 V |

Every change to the first-stage loop moved the operating levels of both stages, because cm1 also sets the trim current and through it the second stage. The later attempts replace the output loop instead. Each is an ngspice run of the settle testbench on a copy of the cells with the sign-off's corner libraries and options (schematic), and the figures are ocm_mv and ocm_level_mv in mV.

| Name | Change | slow_cold | tt | slow_hot | fast_cold |
|---|---|---|---|---|---|
| o5 | error amplifier with a 20 uA tail (pair 8 um, loads 4.4 um), divider as before | 9.67 / 11.23 | 6.26 / 6.25 | 3.62 / 4.54 | 1.52 / 1.50 |
| o6 | o5 with a 40 uA tail, pair 16 um, loads 8.8 um | 3.86 / 4.53 | 1.41 / 2.45 | not run | not run |
| o7 | o5 with the vocm divider eight times stiffer and a 40 um bypass | 10.82 / 11.57 | 9.97 / 7.36 | not run | not run |
| o8 | o6 and o7 together | 4.82 / 4.67 | 3.97 / 2.06 | 4.68 / 2.99 | 2.84 / 6.25 |

In o5 the output common mode overshot by 41 mV 10 ns into hold at slow_cold and came back 11 mV below vocm at 40 ns, because the loop crossed unity near 20 MHz while the first-stage common mode still swung by 40 mV. Doubling the amplifier's current in o6 cut both errors by more than half. The stiff divider alone (o7) removed the droop of vocm but not the movement. Candidate o8 was kept. With the pair, tail and loads drawn as several fingers and the core extracted from its layout, the sign-off simulation (`signoff sim signoff/sylhold.toml settle --corner tt,slow_cold,slow_hot,fast_cold --samples 0 -j 3`) reads the figures below.

| Corner | ocm_mv | ocm_level_mv | settle_ns |
|---|---|---|---|
| tt | 7.18 | 4.42 | 17.88 |
| slow_cold | 6.75 | 7.46 | 26.21 |
| slow_hot | 7.03 | 5.99 | 27.04 |
| fast_cold | 3.46 | 4.05 | 16.67 |

At 85 C and 1.08 V with the input common mode 50 mV off to either side, the same run reads at most 7.11 mV for ocm_mv and 6.51 mV for ocm_level_mv over the tt, ss and ff models, and vocm stays within 0.3 mV of 0.540 V in every hold.

## 4 Other rows

The rows below were run on the kept cells with the core extracted from its layout, except for cmloop, fvf and headroom, which build the schematic core. Each is `signoff sim signoff/sylhold.toml BENCH --corner tt,slow_cold,slow_hot,fast_cold --samples 0 -j 3`, power at tt alone.

| Row | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| function (mV) | 0.77 | 0.70 | 0.94 | 0.68 |
| dc_gain (dB) | 75.63 | 79.47 | 69.06 | 80.15 |
| phase_margin (deg) | 67.8 | 79.2 | 72.0 | 65.6 |
| cm_phase_margin, first stage and output (deg) | 80.7, 59.8 | 83.1, 61.2 | 82.8, 61.7 | 77.9, 56.5 |
| fvf_phase_margin (deg) | 59.6 | 65.9 | 53.7 | 61.9 |
| noise (uV) | 186.6 | 174.0 | 195.0 | 173.9 |
| startup (us) | 0.95 | 0.95 | 0.95 | 0.95 |
| power (mW) | 1.160 | | | |

The yield run (`signoff sim signoff/sylhold.toml settle --corner slow_cold --samples 40 -j 3`, extracted core) settles every one of the 40 samples, in 21.5 to 31.5 ns. Over the samples ocm_mv reads 6.0 to 8.5 mV and ocm_level_mv 2.6 to 11.7 mV, the latter from the offset of the error amplifier and the mismatch of the sensing path.

The noise at slow_hot rose from 194.7 to 195.0 uV. The feedback factor there fell from 0.566 to 0.562, because the summing nodes no longer drop at hold start by a share of the output common mode's offset from the input common mode, and the sampled kT/C term rose from 99.7 to 100.0 uV. The hold-circuit noise moved by 0.1 uV. Power rose by 0.09 mW for the amplifier's 40 uA and the divider's 30 uA.

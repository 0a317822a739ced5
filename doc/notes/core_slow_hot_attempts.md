# Gain and noise attempts at slow_hot

The starting point missed two rows at slow_hot (ss, 1.08 V, 85 C). The gain testbench read 63.98 dB against 66 dB, the settle testbench found the long-hold finals 3.18 mV short of 1.0 V, and the noise testbench read 213.2 uV against 200 uV (build/me_all). Every attempt made on these rows is listed below with the figure it gave at slow_hot. Runs named build/core3_* are sign-off simulations of the whole bench, made by `signoff sim signoff/sylhold.toml BENCH --corner slow_hot --samples 0 --out build/core3_NAME` on a copy of the cells with the change, and were not kept. The others are private copies of the gain testbench in /tmp/sylhold_dev/core3/runs, and those marked "full scale" use levels of plus and minus 0.5 V instead of 0.4 V.

## Gain

At the start the first stage gave 37 dB and the second stage 27 dB. At the ends of the output swing one of the two second-stage stacks sat at the edge of saturation on each side, and the top device of the input-pair stack had only 15 mV above its saturation voltage.

| Attempt | gain_db | Folder |
|---|---|---|
| Second stage 3 x 0.35 um with widths and replicas scaled by 1.4 | 61.6 (full scale) | runs/v1 |
| Second-stage NMOS and replica 3 x 0.3 um, same width | 62.9 (full scale) | runs/v2 |
| As above with the PMOS at 3 x 0.3 um and 1.2 times the width | 63.3 (full scale) | runs/v3 |
| vref1 replica narrowed to 1.0 um and 0.9 um to raise o1 | 62.0 and 60.2 (full scale) | runs/v4, runs/v5 |
| Second-stage PMOS 1.5 times wider | 64.03 | runs/v6 |
| Second-stage PMOS stacked four high | 64.51 | runs/v7 |
| Input pair stack tapered 1, 0.75 and 0.5 um | 65.05 | runs/v8 |
| Second-stage NMOS tapered 0.35, 0.25 and 0.15 um | 66.18 | runs/v9 |
| Pair taper, both second-stage stacks and their replicas tapered 0.35, 0.25 and 0.15 um | 67.70 | build/core3_v10 |
| As above with 0.45, 0.25 and 0.13 um | 68.63 | build/core3_v11 |

The last row was kept. Raising o1 alone gave the pair headroom but pulled the output common mode 50 to 80 mV below vocm, and widening or lengthening whole stacks moved vref1 and with it the first-stage headroom. The taper gives the top device of each stack the length while the lower devices, which run near triode, keep the stack's saturation voltage low. It also brought the settle span error to 2.25 mV.

## Noise

| Attempt | noise_uv | Other figures | Folder |
|---|---|---|---|
| Tapered stacks (kept for gain) | 217.1 | settle 33.6 ns | build/core3_v11 |
| Same with Cc 45 um square | 211.3 | settle 46.2 ns | build/core3_v12 |
| First stage at 1.5 times the current, Cc 49 um square | 211.4 | gain 66.8 dB, settle 45.8 ns | build/core3_v12s |
| Second stage at 1.5 times the width, Rz 5.5 um | 220.0 | gain 68.4 dB | build/core3_v14 |
| Output load 0.49 pF per side | 200.5 | settle 31.8 ns, loop 77.1 deg | build/core3_v15 |
| Output load 1.0 pF per side | 189.4 | settle 29.2 ns, loop 74.7 deg | build/core3_v16 |
| Output load 1.5 pF per side | 181.9 | settle 26.3 ns, loop 72.5 deg | build/core3_v17 |
| Output load 2.0 pF per side | 176.3 | settle 32.7 ns, loop 70.5 deg, fast_cold loop 68.0 deg | build/core3_v18 |
| 0.76 pF across the outputs | 182.0 | fvf transient at tt runs, unlike the grounded 1.5 pF | runs/cdn |

The spectrum of the tapered design at slow_hot showed 30 % of the variance above 300 MHz and 4 % below 1 MHz, so neither a larger Cc nor more first-stage current helped much. The 0.76 pF load across the outputs was kept.

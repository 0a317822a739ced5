# Noise margin at 85 C with bcs passives

The noise row read 194.68 uV at slow_hot against 200 uV on the extracted core, 2.7 % of margin, and the crossing ss_bcs_hot (ss, 1.08 V, 85 C, bcs passives) read 210.33 uV (`signoff sim crossings/crossings.toml noise --corner ss_bcs_hot --samples 0`, extracted core). The smaller bcs sampling capacitor raises the sampled kT/C term to 115 uV, and the hold circuit adds 176 uV.

## Cause

The groups of the same run, matched by the devices' nets (tools/noise_groups.py), read 125 uV from the first stage, 81 uV from the second stage, 75 uV from the nulling resistors, 13 uV from the common-mode loops and 54 uV from the switches, bias, phases and next stage. The first stage's integrated noise goes as kT/(beta Cc), and the second stage and the nulling resistors are band-limited only by the output load, so both Cc and the output load are levers. A larger Cs was not tried, because the input gate's tracking budget grows with it.

## Attempts

Each attempt changed only the Miller capacitors (xccp, xccn) and the differential output load (xcld) of cells/ota.spice, redrew the core and ran noise at ss_bcs_hot, settle at slow_hot and loop at fast_cold on the extracted core (`signoff sim crossings/crossings.toml noise --corner ss_bcs_hot --samples 0`, `signoff sim signoff/sylhold.toml settle --corner slow_hot --samples 0`, `signoff sim signoff/sylhold.toml loop --corner fast_cold --samples 0`).

| Name | Cc side | xcld side | Noise at ss_bcs_hot | Settling at slow_hot | Phase margin at fast_cold |
|---|---|---|---|---|---|
| base | 40 um | 22.5 um | 210.33 uV | 28.58 ns | 66.11 deg |
| n1 | 46 um | 26 um | 195.21 uV | 44.24 ns | 76.45 deg |
| n2 | 40 um | 30 um | 201.26 uV | 28.78 ns | not run |
| n3 | 40 um | 36 um | 195.44 uV | 32.44 ns | 59.18 deg |
| n4 | 43 um | 32 um | 193.01 uV | 31.79 ns | 67.50 deg |

n1 slowed settling by 16 ns and n3 lost the phase margin row. n4 was taken first.

## With the output common-mode loop and the new input gate

The whole sign-off run of n4 together with the output common-mode loop and the new input gate (`signoff run signoff/sylhold.toml`, extracted core) read 174.18 uV at slow_hot, but settling at fast_cold took 25.19 ns against 16.7 ns before, with the output ringing 16 to 36 mV over its final value 15 ns into hold and a tail of 1.1 to 1.3 mV at 22 to 24 ns. Settling at ff, 85 C, 1.08 V with the input common mode 50 mV high took 42.74 ns against 40 ns, and the model, whose loop modes come from the small-signal loop gain, no longer followed the ringing (model_agreement 12.63 ns at fast_cold). Runs that put back one change at a time (settle at fast_cold, `signoff sim signoff/sylhold.toml settle --corner fast_cold --samples 0`) laid the ringing on the output load: 16.75 ns with the first cut's Cc and load, 17.75 ns with Cc alone at 43 um, 25.34 ns with the load alone at 32 um, and 23.69 ns with n4 and the old input gate. The later attempts below therefore trade the output load against Cc again, on the whole circuit as merged. The settling columns give fast_cold, slow_hot and the worse of the two input common-mode offsets at ff, 85 C and 1.08 V (`signoff sim signoff/sylhold.toml settle --corner fast_cold,slow_hot --samples 0`), and the noise is at ss_bcs_hot as above.

| Name | Cc side | xcld side | Rz length | Noise at ss_bcs_hot | fast_cold | slow_hot | ff, 85 C, 1.08 V |
|---|---|---|---|---|---|---|---|
| n5 | 43 um | 22.5 um | 8 um | 201.02 uV | 17.75 ns | 33.59 ns | 30.89 ns |
| n6 | 46 um | 22.5 um | 8 um | 196.26 uV | 18.29 ns | 42.38 ns | 30.94 ns |
| n7 | 43 um | 27 um | 8 um | 196.25 uV | 18.85 ns | 31.06 ns | 32.15 ns |
| n8 | 43 um | 32 um | 10 um | 195.87 uV | 19.00 ns | 37.60 ns | 31.89 ns |
| n9 | 42 um | 28 um | 8 um | 197.17 uV | 18.55 ns | 27.71 ns | 39.53 ns |
| n10 | 44 um | 27 um | 8 um | 194.50 uV | 19.25 ns | 33.98 ns | 32.94 ns |

A larger Cc slows the slew-limited start of hold at slow_hot, and a larger load rings at the fast corners, so the two cannot both grow far. n7 is kept, with 1.9 % of margin at ss_bcs_hot, where the bcs sampling capacitor sets the kT/C term. Its figures at the sign-off corners are in the datasheet's results.

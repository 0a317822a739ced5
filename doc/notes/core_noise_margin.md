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

n1 slowed settling by 16 ns and n3 lost the phase margin row. n4 was kept. Its figures with the final circuit are in the datasheet's results.

# Noise over its limit with bcs capacitors at 85 C

The noise row (200 uV) is missed at the three crossings that pair bcs capacitors with 85 C. It reads 210.3 uV at ss_bcs_hot, 208.1 uV at tt_bcs_hot_low and 207.6 uV at ff_bcs_hot_low (`make crossings`, drawn core from its extraction). The locked corners never pair small capacitors with heat, and they read 194.7 uV at slow_hot and 186.7 uV at tt (`signoff sim signoff/sylhold.toml noise --corner slow_hot,tt --samples 0`, same netlists).

## Cause

The bcs corner makes Cs 1.44 pF against 1.60 pF at tt and 1.76 pF at slow_hot, and the sampled kT/C term grows with the temperature over Cs. The noise testbench splits the total as follows.

| Corner | Cs (pF) | Feedback factor | kT/C (uV) | Hold circuit (uV) | Total (uV) |
|---|---|---|---|---|---|
| tt             | 1.60 | 0.511 | 100.7 | 157.2 | 186.7 |
| slow_hot       | 1.76 | 0.566 |  99.7 | 167.2 | 194.7 |
| ss_bcs_hot     | 1.44 | 0.519 | 115.0 | 176.1 | 210.3 |
| tt_bcs_hot_low | 1.44 | 0.510 | 116.0 | 172.7 | 208.1 |
| ff_bcs_hot_low | 1.44 | 0.503 | 116.9 | 171.6 | 207.6 |

Against slow_hot the sampled term adds about 3300 uV squared at ss_bcs_hot and the hold circuit about 3000 uV squared. On the schematic core, before the core was drawn, the first stage gave 122 uV of the 174 uV hold-circuit term at ss_bcs_hot.

## Fix

The budget must hold with bcs capacitors at 85 C. At ss_bcs_hot about 4200 uV squared has to go. The sampled term alone would need about 47 % more Cs, and the hold-circuit term alone would have to fall from 176 to 164 uV, mostly from the first stage. Either change, or a mix, must then be run again at every corner and crossing, because a larger Cs costs loop bandwidth and settling time.

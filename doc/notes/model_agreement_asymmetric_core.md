# Model agreement lost on the asymmetric extracted core

After the output common-mode loop, the new input gate and the noise repair, the model bench (`signoff sim signoff/sylhold.toml model --samples 0`, extracted core) reads the settling times below. The model_agreement row (at most 5 ns apart on either step) is missed at tt and slow_cold.

| Corner | Transistors, rising and falling | Model, rising and falling | Apart |
|---|---|---|---|
| tt | 15.25 ns, 22.45 ns | 22.59 ns, 22.97 ns | 7.34 ns |
| slow_cold | 30.16 ns, 27.56 ns | 31.79 ns, 32.60 ns | 5.04 ns |
| slow_hot | 31.06 ns, 30.13 ns | 32.84 ns, 33.78 ns | 3.65 ns |
| fast_cold | 18.63 ns, 18.85 ns | 17.74 ns, 17.87 ns | 0.98 ns |

## Cause

The extracted transistors settle 7.2 ns apart on the two signs of the same full-scale step at tt, which a fully differential circuit does not do by itself. The settle testbench on the schematic core (`signoff sim signoff/sylhold.toml settle --corner tt,slow_cold --schematic --samples 0`) reads 20.64 and 19.29 ns at tt and 29.94 and 29.25 ns at slow_cold, within 1.4 ns of each other and within 3.4 ns of the model on either step. The extracted core of the same run carries 90.7 fF on its inp net (the summing node sump) and 115.0 fF on inn, and 147.7 fF on o1p against 175.2 fF on o1n, so the drawing's imbalance of the review of the drawn core (finding 18) now shows as an even-order difference between the two steps. The model is symmetric by construction and lands between the two. Before the new loop the extracted steps lay closer together and the row was met (1.70 to 3.22 ns apart).

## Attempts

Each is a run of the model's step testbench in Icarus on the parameter files of the runs above, with loop_ugf scaled by hand, set beside the same transistor steps. They were analysis, and no model change was kept, because the model should follow the balanced core and not the drawing's error.

| Name | loop_ugf | Apart at tt | Apart at slow_cold |
|---|---|---|---|
| a1 | as extracted | 7.31 ns | 5.02 ns |
| a2 | 1.5 times | 4.68 ns | 2.77 ns |
| a3 | 2 times | 10.19 ns | 4.51 ns |
| a4 | 3 times | 32.68 ns | 22.37 ns |

A faster loop in the model rings before it matches the faster step, so no single loop speed follows both signs. The row stands in signoff/pending until the core's differential nets are drawn as mirror images, which the balanced drawing of the plan's revision requires.

## With the input gate in 10 um fingers

With the input gate redrawn in 10 um NMOS fingers and the larger next-stage gate that follows it (design note on the input gate over the shifted input range), the same bench reads the settling times below (`signoff sim signoff/sylhold.toml model --corner C --samples 0 -j 2`, extracted core).

| Corner | Transistors, rising and falling | Model, rising and falling | Apart |
|---|---|---|---|
| tt | 24.19 ns, 24.78 ns | 19.18 ns, 19.51 ns | 5.27 ns |
| slow_cold | 27.63 ns, 25.45 ns | 30.98 ns, 31.72 ns | 6.27 ns |
| slow_hot | 28.86 ns, 27.81 ns | 30.37 ns, 31.07 ns | 3.25 ns |
| fast_cold | 19.86 ns, 19.98 ns | 12.71 ns, 12.25 ns | 7.73 ns |

The two signs now settle within 2.2 ns of each other, so the miss no longer comes from the difference between them. The model is faster than the transistors at tt and fast_cold and slower at slow_cold. At fast_cold the transistors overshoot by 34 mV after slewing into the larger load and leave the 1 mV band only after 20 ns, which the model's loop modes, fitted to the small-signal loop gain, do not reproduce. The cause was not traced further, and the row stays in signoff/pending with these figures.

## With the output common-mode loop at twice the speed

With the error amplifier at 80 uA, cmsense, cm1 and cm2 on short risers in the drawing, and the 9 um nulling resistors (design notes on the output common mode while the output settles and on the slow lobe after slewing), the same bench reads the settling times below (`signoff sim signoff/sylhold.toml model noise gain startup power pdown --samples 0 -j 8`, extracted core).

| Corner | Transistors, rising and falling | Model, rising and falling | Apart |
|---|---|---|---|
| tt | 21.72 ns, 20.09 ns | 24.01 ns, 24.63 ns | 4.54 ns |
| slow_cold | 32.55 ns, 31.44 ns | 33.82 ns, 34.61 ns | 3.17 ns |
| slow_hot | 34.36 ns, 33.41 ns | 35.08 ns, 36.19 ns | 2.78 ns |
| fast_cold | 15.84 ns, 12.35 ns | 18.36 ns, 18.72 ns | 6.38 ns |

The row is met at tt, slow_cold and slow_hot. At fast_cold the two signs of the transistors' step settle 3.5 ns apart, and the output common mode still moves 27 mV while the output settles there, the one corner where cm_excursion is missed. The model, whose loop is symmetric, settles 2.5 ns later than the slower sign. The row stays in signoff/pending for fast_cold until the common mode is quiet there and the core is balanced.

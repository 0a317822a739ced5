# One model bench per corner

The model's rows (sfdr, sfdr_stretch and model_agreement) and the project's rows on the input centre (sfdr_cm_low and sfdr_cm_high) read one command bench, model (model/bench.py). At each corner it runs the parameter extraction once (track, swing, loop and offset testbenches on the transistors), holds the coherent tone of 195 cycles in 1024 samples (1.904 MHz, 1 Vpp differential) at vdd/2 and at 50 mV below and above it with the same parameter file, and sets the model's step beside the transistors' settle testbench.

## Cause

The model's figures first came from two command benches, sfdr and agree, and each ran the whole extraction at each corner. They took 390 to 460 s each per corner in CI, and the clean-clone sign-off run took 1632 to 1770 s of its 30 minutes. The extraction is most of that time, because the swing testbench alone takes 125 to 138 s.

## Run time

The table below gives the run time of each step of the model bench, as it prints them, for `signoff sim signoff/sylhold.toml model --corner CORNER --samples 0` (extracted core). Whole is the wall time of the sim command.

| Corner | Track | Swing | Loop | Offset | Tones (vdd/2, -50 mV, +50 mV) | Settle deck | Model step | Whole |
|---|---|---|---|---|---|---|---|---|
| tt        | 13.2 s | 124.7 s | 46.6 s | 34.9 s | 26.6, 25.9, 24.5 s | 53.2 s | 0.7 s | 352 s |
| slow_cold | 17.1 s | 132.0 s | 52.8 s | 43.9 s | 24.9, 26.5, 26.8 s | 53.3 s | 0.5 s | 380 s |
| slow_hot  | 10.9 s | 124.7 s | 46.5 s | 39.4 s | 29.7, 28.2, 31.5 s | 62.3 s | 0.6 s | 376 s |
| fast_cold | 18.2 s | 138.0 s | 46.7 s | 42.3 s | 29.8, 31.3, 34.8 s | 65.9 s | 1.1 s | 410 s |

On the same machine the sfdr bench alone took 275 s at slow_cold, and at tt the sfdr and agree benches took about 304 and 331 s side by side. One corner of the model bench therefore costs one sfdr run plus one settle deck and two tones, and at tt it saves about 280 s of one core. The planted input-gate fault reruns the model bench at every corner, which costs 50 to 105 s more per corner than the sfdr run that it replaced.

## Runs side by side

The clean-clone CI run with the output common-mode loop took 2217 s, 878 s of it in the planted faults, where the input-gate fault reruns the model bench at every corner (about 500 s each). The four extraction decks and the transistors' settle testbench share nothing, so the bench now runs them side by side, one ngspice thread each, and the three tones as well. At tt the bench then took 206 s against 352 s, on a machine still busy with the CI run, with every figure unchanged to the last digit (84.63, 87.47 and 79.55 dB, 7.339 ns; `signoff sim signoff/sylhold.toml model --corner tt --samples 0 -j 1`). The swing deck (162 s) now sets the bench's time.

## Figures

The table below gives the model bench's figures at each corner, from the runs above (extracted core). The gate's resistance is the tracking table's, at vdd/2 and at most over the inputs' span with either centre.

| Corner | SFDR at vdd/2 | SFDR at -50 mV | SFDR at +50 mV | Gate at vdd/2 | Gate at most | Settling apart |
|---|---|---|---|---|---|---|
| tt        | 77.50 dB | 80.03 dB | 73.10 dB | 29.41 ohm | 58.40 ohm  | 1.703 ns |
| slow_cold | 68.69 dB | 70.13 dB | 61.95 dB | 67.73 ohm | 147.56 ohm | 2.741 ns |
| slow_hot  | 72.88 dB | 76.88 dB | 67.31 dB | 58.85 ohm | 100.0 ohm  | 2.454 ns |
| fast_cold | 79.35 dB | 79.31 dB | 78.92 dB | 15.41 ohm | 36.29 ohm  | 3.216 ns |

The sfdr_cm_high row (at least 66 dB) is missed at slow_cold with 61.95 dB, where the largest spur is the third harmonic. The input gate's resistance there rises from 67.7 ohm at vdd/2 to 147.6 ohm at 0.1 V above it, which lies at the centre of the input's span when the centre is 50 mV high. The input gate is still the one sized for the centred range, and the plan's revision on the input gate over the shifted input range sizes it again. No repair is tried in the model, because the model only carries the gate that the extraction measures. The row stands in signoff/pending with its figure.

## With the present circuit

With the input gate of the design note on the input gate over the shifted input range, the output common-mode loop and the noise repair, the clean-clone CI run (`signoff run signoff/sylhold.toml`, extracted core) reads 77.75, 74.28 and 73.27 dB at slow_cold for the centre at vdd/2, 50 mV low and 50 mV high, and at least 77.85 dB at the other corners, so sfdr, sfdr_cm_low, sfdr_cm_high and the 72 dB stretch are met at every corner. model_agreement is missed at tt and slow_cold (design note on the model agreement on the asymmetric extracted core). The whole CI run took 1669 s, 435 s of it in the planted faults.

# Model hold loop from the phase margin misses the slow corners

The first model closed its hold loop as a second-order system, with the natural frequency and damping taken from the loop testbench's crossover and phase margin (two-pole loop, wn = wc / sqrt(cos PM), zeta = sin PM / (2 sqrt(cos PM))). With the slew line from the swing testbench, a Python replica of those equations settled to 1 mV in 20.1, 21.8, 18.7 and 15.8 ns at tt, slow_hot, slow_cold and fast_cold, against 21.3, 28.6, 26.5 and 18.6 ns on the transistors (settle testbench, extracted core). The slow corners were 6.8 and 7.9 ns apart, beyond the 5 ns of the agreement row.

The transistors' tail after slewing decays with a time constant of 3 to 4.4 ns where the two-pole loop gives 2.1 to 2.5 ns. The loop gain itself holds the cause. At slow_cold its slope near the crossover is about -14 dB per decade rather than -20, a pole-zero doublet below the crossover, and the closed-loop step computed from the measured loop gain shows the same plateau and slow tail as the transistors. A two-pole fit to the phase margin drops it.

Two other repairs were tried in the replica and dropped. Scaling the crossover by one factor for all corners needed 0.9 at tt and 0.6 at the slow corners. A slow tail fitted to the swing testbench's steps and added to the target double-counted the loop's own ringing at tt (5.9 ns apart).

The model now takes the loop gain as measured. model/extract.py fits s T(s) with five zeros and six poles from 0.3 MHz to 2 GHz, checks the fit's crossover and margin against the testbench's within 5 % and 3 deg, and writes an integrator gain and the poles and residues. The model clamps the integrator's rate to the slew rates and updates each mode exactly over its step. `signoff sim signoff/sylhold.toml sfdr agree --samples 0` read 1.67, 2.66, 2.39 and 3.20 ns apart at tt, slow_cold, slow_hot and fast_cold, and 1.70, 2.74, 2.45 and 3.22 ns once the static error came from the held outputs (design note on the model's static error). The sfdr and agree benches of those runs are now one command bench, model, which reads the same 1.70, 2.74 and 2.45 ns at tt, slow_cold and slow_hot (design note on one model bench).

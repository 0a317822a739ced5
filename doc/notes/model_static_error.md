# Model static error from the summing node

The model first took its static error from the summing-node difference at the end of each long hold of the swing testbench, as the OTA's input against its output. The held outputs of the same runs carried three to four times that error (long-hold finals span error 1.11 mV on the transistors against 0.25 mV in the model at tt, settle testbench and model step), so the model's static distortion was optimistic. The summing node does not see every static error of the held output.

The static error is now the held output's error against its input at the end of each hold, fitted as a cubic in the output with its value at zero removed and carried as g(vo)/beta. `signoff sim signoff/sylhold.toml sfdr agree --samples 0` read the model's long-hold finals span within 0.28 to 0.54 mV of the transistors' over the four corners, and the SFDR at slow_hot fell from 74.49 to 72.87 dB. The two benches of those runs are now one command bench, model.

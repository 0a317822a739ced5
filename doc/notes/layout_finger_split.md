# Single fingers halved in the drawn core

The layout script splits a device that is named twice in a band into two parallel parts. For a device of one finger it halved the finger, so the 0.6 um FVF taps were drawn as two 0.3 um devices, and the shunts, clamps, trim loads, first-stage common-mode tails and diodes were halved in the same way. LVS merges parallel devices and compares their total width, so it passed. A narrower finger has another threshold and current per micron, however, so the extracted core was no longer the simulated schematic. On the present cells the halved layout read 68.81 dB at slow_hot and 77.52 dB at slow_cold, against 67.32 dB and 75.61 dB on the schematic (`signoff sim signoff/core.toml coregain -j 3`, extracted and with `--schematic`). Any gain that narrower fingers give must be designed into the cells, not left to the layout.

The script now splits a device only into whole fingers and stops with an error otherwise. Single-finger devices are placed once, side by side in one orientation (taps and shunts of the two FVF cells, the clamps, the trim loads, the tails and the two diodes). With the present wiring the extracted core reads within 0.6 dB of the schematic at every corner, as listed in the note on the output loop's wiring.

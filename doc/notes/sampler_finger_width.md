# Finger width of the switches

The first input-gate sweep at slow_cold showed a 100 um PMOS drawn as one finger conducting less than a 10 um one (5.9 kohm against 1.36 kohm at 0.74 V). The kit's PMOS model holds its width scaling only up to about 15 um a finger and falls off fast beyond it. Sampler PMOS devices are therefore drawn in fingers of 5 um, and phase generator devices in fingers of at most 10 um (ng), which is also how they would be laid out. The switch sizes in the sampler were chosen from sweeps made that way.

The kit's NMOS model lowers the threshold as the finger widens, which matters most where a gate barely conducts. At slow_cold with the source at 0.64 V and the gate at 1.08 V, a 120 um x 0.3 um NMOS reads 1087 ohm in 5 um fingers, 576 ohm in 10 um, 324 ohm in 20 um and 167 ohm in 60 um fingers, while the PMOS beside it reads 216 and 220 ohm in 5 and 10 um fingers (one ngspice operating point per device, schematic). The model's own files give 10 um as the widest width it is valid for, and nothing on this machine shows that silicon follows the model beyond it. Every NMOS is therefore drawn in fingers of at most 10 um, the input gate's included, and `make sweep` prints the finger widths of the gates it judges. The design note on the input gate over the shifted input range gives what the model files say and how the input gate was sized within that limit.

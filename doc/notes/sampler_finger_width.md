# Wide single-finger PMOS loses its drive

The first input-gate sweep at slow_cold showed a 100 um PMOS drawn as one finger conducting less than a 10 um one (5.9 kohm against 1.36 kohm at 0.74 V). The kit's PMOS model holds its width scaling only up to about 15 um a finger and falls off fast beyond it, and a single 60 um NMOS also reads about 20 % lower in resistance than the same width in fingers. Sampler switches are therefore drawn in fingers of 5 um and phase generator drivers in fingers of at most 8 um (ng), which is also how they would be laid out. The switch sizes in the sampler were chosen from sweeps made that way.

The input gate's NMOS is the exception. The kit's NMOS model lowers the threshold as the finger widens, which matters most where the gate barely conducts. At slow_cold with the source at 0.64 V and the gate at 1.08 V, a 120 um x 0.3 um NMOS reads 1087 ohm in 5 um fingers, 576 ohm in 10 um, 407 ohm in 15 um, 324 ohm in 20 um, 244 ohm in 30 um and 167 ohm in 60 um fingers, while the PMOS beside it reads 216 and 220 ohm in 5 and 10 um fingers (one ngspice operating point per device, schematic). The input gate's NMOS is therefore drawn in 60 um fingers, as the note on the input gate over the shifted input range describes.

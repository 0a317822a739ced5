# Wide single-finger PMOS loses its drive

The first input-gate sweep at slow_cold showed a 100 um PMOS drawn as one finger conducting less than a 10 um one (5.9 kohm against 1.36 kohm at 0.74 V). The kit's PMOS model holds its width scaling only up to about 15 um a finger and falls off fast beyond it, and a single 60 um NMOS also reads about 20 % lower in resistance than the same width in fingers. Sampler switches are therefore drawn in fingers of 5 um and phase generator drivers in fingers of at most 8 um (ng), which is also how they would be laid out. The switch sizes in the sampler were chosen from sweeps made that way.

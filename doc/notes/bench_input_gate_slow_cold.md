# Single-finger input gate in the core bench

In the core's hold bench at slow_cold the bottom plate on the 0.79 V side settled with a 10 ns time constant, and the held error was 5 mV. The bench's input gate used a 100 um PMOS drawn as one finger, which the kit's model makes far weaker than the same width in fingers (86 kOhm against 89 Ohm at 0.75 V with 20 fingers of 5 um). Every wide bench switch is now drawn in fingers of 5 um or less, and the sampled value matches the input to 0.1 mV at every corner run. The flip switches must also conduct at mid-rail: with 0.13 um devices a 20 mV step overshot 12 to 18 % at slow_cold, and with 40 um NMOS and PMOS at 0.5 um it does not overshoot. Note that NMOS current also depends on finger width in this kit (an 80 um device reads 35 % stronger in 10 um fingers than in 5 um fingers), so replicas were tuned in simulation.

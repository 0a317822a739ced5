# Phase generator gaps against delay

The first cut of the phase generator, with plain inverter chains, gave only 0.14 ns between p2b rising and p1eb falling at fast_cold (testbench with the sampler, the wire estimates and 0.3 pF per line for the other blocks' switches), against the 0.2 ns minimum. The return path from p2b to the track side had a single inverter ahead of the latch. A delay stage was added there and in the p1 to p2 return path. The gaps are now 0.23 ns (p1e to p1), 0.23 ns (p1 to p2) and 0.27 ns (p2 to p1eb) at fast_cold, and the clock-to-p2 delay is 1.39 ns at slow_cold against the 1.5 ns maximum.

An RC delay stage (rppd into a 7 um x 7 um cap_cmim) was tried to narrow the spread of the gaps over the corners, because the resistor and capacitor corners move less than gate delay. With drivers small enough to keep the current low, the stage stayed gate-limited, and its slow_cold to fast_cold delay ratio only fell from about 2.3 to 2.0. It is kept in the two return paths, but the margin on both limits is only about 7 to 15 %.

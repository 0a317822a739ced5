# Phase generator gaps against delay

The first cut of the phase generator, with plain inverter chains, gave only 0.14 ns between p2b rising and p1eb falling at fast_cold (bench pg_bench.sp with the sampler as load), against the 0.2 ns minimum. The return path from p2b to the track side had a single inverter before the latch. A delay stage was added there and in the p1 to p2 return path, and each gap was trimmed to about 0.22 to 0.23 ns at fast_cold, which puts the clock-to-p2 delay at 1.39 ns at slow_cold against the 1.5 ns maximum.

An RC delay stage (rppd into a 7 um x 7 um cap_cmim) was tried to narrow the spread of the gaps over the corners, since the resistor and capacitor corners move about 1.5 times less than gate delay. With drivers small enough to keep the current low, the stage stayed gate-limited and its slow_cold to fast_cold ratio only fell from about 2.3 to 2.0. It is kept in the two return paths with a 0.5 um resistor, but the margin on both limits remains about 10 %.

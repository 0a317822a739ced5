# AC benches in hold: warm-up, noise groups and solver stalls

The loop, cmloop, fvf and noise benches pin the floating hold nodes at the levels of a transient in the same deck. With three warm-up periods from the nominal start levels, the hold at slow_cold still had its output common mode at 0.38 V against a vocm of 0.54 V and the FVF nodes 0.1 V low, because the switched-capacitor loop starts cm2 near 0.59 V and settles near 0.42 V. The operating-point check cannot catch this, since it compares with that same unsettled transient, so the benches now run ten periods before the long hold (about 25 s a run). The ngspice totals listed under the bare name of an OSDI device do not add up to the output noise, while its named sources do, so the noise bench sums only the named sources by instance path. At slow_cold the fvf transient stopped with "timestep too small" at the FVF node on a track edge, which gmin = 1e-15 in that deck avoids. The loop deck hit the same error at its hold edge and needed a 0.2 ns step limit.

# Loop bench stall at the bias node pd

The loop, cmloop, fvf and noise benches pin the floating hold nodes after their transient, each through a 1e15 ohm resistor and a 1 GH inductor in series. In the transient the inductor enters the matrix as L/h, over 1e19 ohm at the usual steps, while the resistor adds 1e-15 S, so the pin rows span more than thirty decades. Where a clock edge cuts the step, the rounding in those rows reaches the summing nodes, and through the top-plate switches it reaches vcmi. Newton then fails to converge at vcmi or at pd, the cascode source of the follower replica, which carries the least capacitance on that path.

On the committed circuit, before the input pair and the second stage were shortened, `signoff sim crossings/crossings.toml loop --corner tt_wcs --samples 0` stopped at 450 ns with "timestep too small" at xdut.xbias.pd (schematic). The same deck run by hand stopped at vcmi at 2 ps with reltol = 1e-5, and at 100 ns with a 0.19 ns step limit. With the pins removed, or with the inductors at 1 nH, all three variants ran to the end. The wcs passives only moved the run onto a failing step, so the bias block was left unchanged.

The inductors now start at 1 nH and are raised to 1 GH by alter after the transient, before the pinned operating point, so the ac and noise analyses see the same pins as before. With this change `signoff sim crossings/crossings.toml function settle gain loop fvf --corner ss_bcs_cold,ss_bcs_hot,ff_wcs,tt_wcs,tt_bcs,ff_bcs_hot_low,ff_wcs_hot_low --samples 0 -j 2` ran every bench to its figures at every crossing (schematic), and loop at tt_wcs reads a phase margin of 78.7 degrees with beta 0.559. The 0.2 ns step limit of the loop deck and the gmin of 1e-15 in the fvf deck were kept. Without that gmin the fvf bench gave the same figures at slow_cold, on the committed circuit and on the present one.

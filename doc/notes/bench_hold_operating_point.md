# Pinned hold point at slow_cold with the extracted core

With the core extracted from its layout, the loop and noise testbenches gave no figure at slow_cold (`signoff sim signoff/sylhold.toml loop noise --corner slow_cold --samples 0`). Their transients ran normally, but the pinned operating point that follows missed the output common mode by 0.485 V and the supply current by 76 %.

The log shows the cause. ngspice's gmin stepping and source stepping both failed, and its transient fallback ramped the supplies from zero and settled with the outputs near ground and the summing nodes at vcmi. Raising the iteration limits and step counts (itl1 = 2000, gminsteps = 50, srcsteps = 50) did not help. With cm2 pinned at a fixed level the output common mode also has no loop at dc, so any state with the outputs at a rail is as good a solution as the hold state.

Two changes to the four AC testbenches mend it. benches/hold_levels.spice gives .nodeset guesses for the bias levels, the phases in hold, the outputs and the first-stage outputs, and the operating point then converges by gmin stepping to the hold levels of the transient within 0.1 mV. cm2 is now pinned by a servo on the output common mode (a behavioural source behind the 1 GH inductor, zero at every ac frequency of interest), so the output common mode keeps a loop at dc. Both live in the testbenches only.

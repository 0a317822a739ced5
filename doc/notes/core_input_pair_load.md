# Input pair loaded the summing nodes

The settle testbench failed at tt on its span check, with the long-hold finals 3.4 mV short of 1.0 V, although the hold settled in 30 ns. The gain error is the inverse of the loop gain, and the feedback factor was far below the planned 0.75. Each pair side was three stacked 120 um x 1 um devices with about 2 pF of gate capacitance, and the cross-coupled FVF source moves against the gate, so the summing nodes saw roughly twice that. The stacks were cut to 100 um x 0.75 um, about 60 % of the gate area, and later tapered to 1, 0.75 and 0.5 um with the same total length. A 0.5 um stack was tried and dropped, because its halo threshold cut the pair current to a fifth and the first stage lost its balance. With less pair current the fixed load mirrors outran the pair at slow_hot, so they were narrowed from 12 um to 10 um and the common-mode trim keeps range.

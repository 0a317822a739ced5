# Output noise above the loop bandwidth

The noise testbench read 217 uV at slow_hot against 200 uV once the stacks were tapered. A third of the variance lay above 300 MHz, where the loop has no gain and the output node is held only by its own capacitance of about 1.3 pF. There the next-stage gate, the flip switches, the nulling resistors and the second-stage devices each add a kT/C-like term, and a larger Cc or more first-stage current removed little of it. A 0.76 pF cap_cmim now sits across the outputs inside the ota. It acts as 1.5 pF per side on the differential signal and leaves the common-mode loops alone, and slow_hot now reads 182 uV. The load also removed the slow tail of the hold step, so settling at slow_hot fell from 33.6 ns to about 26 ns, while the loop phase margin fell by about 7 degrees. Note that a 1.5 pF cap from each output to ground gave the same noise but made the fvf testbench's transient stop on a too-small time step at tt, at a clock edge.

# Systematic offset in the first-stage common-mode loop

At slow_cold the first-stage outputs settled 25 mV below vref1 with the loop otherwise in range. The sensing halves of the two CMFB pairs had their drains at vdd while the vref1 halves sat on the cm1 diode, so drain-induced barrier lowering gave the sensing halves more current at equal gate voltage. A second PMOS diode (cmx) now loads the sensing halves so both halves see the same drain voltage. The remaining error is set by loop gain and stays within about 20 mV over the five corners run.

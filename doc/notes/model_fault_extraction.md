# Input-gate fault that stopped the model's extraction

The first planted fault on the model wired the PMOS gates of both input gates to p1, the NMOS phase, in place of p1b. In track only the NMOS halves conducted, as intended, but in hold the PMOS halves conducted and tied the input source to the bottom plates. The output then moved at the clock edge, the swing testbench's slew line extrapolated to 1.9 ns before the clock, and model/extract.py stopped on its range check (`t_line -1.917 ns out of range`, tt). The sign-off counts a crash as no catch.

Every other phase of the wrong polarity turns the PMOS on in hold as well, and the phases of the right polarity (p1eb, p2) differ from p1b only by their edges, which bottom-plate sampling does not see. The fault now ties the PMOS gates to vdd, so the PMOS halves never conduct. The extraction completes and the model's SFDR reads 51.5 dB at tt (hand run of model/extract.py and model/tone_tb.sv on the patched netlist), against 77.6 dB on the clean design.

The faulty gate also showed a gap in the model's file check. At +0.3 V the NMOS-only gate is too slow for the 10 V/us ramp, the tracked current stays below its steady value, and the junction capacitance read -0.63 pF. The model refused every negative junction capacitance. It now refuses only a level where Cs plus the junction capacitance is not positive, which is the quantity the track equation uses.

# Input-gate fault for the model

The planted fault on the model must move a model figure and leave every transistor run of the extraction able to finish, because the sign-off counts a crash as no catch.

The first fault wired the PMOS gates of both input gates to p1, the NMOS phase, in place of p1b. In track only the NMOS halves conducted, as intended, but in hold the PMOS halves conducted and tied the input source to the bottom plates. The output moved at the clock edge, the swing testbench's slew line extrapolated to 1.9 ns before the clock, and model/extract.py stopped on its range check (`t_line -1.917 ns out of range`, tt). Every phase of the wrong polarity turns the PMOS on in hold as well, and the phases of the right polarity (p1eb, p2) differ from p1b only by edges that bottom-plate sampling does not see.

The second fault tied the PMOS gates to vdd. The extraction finished and the model read 51.5 dB at tt, but the gate was so slow near the top of the range that the 10 V/us ramp could not read it. At slow_cold the table showed a resistance that fell and rose again and a junction capacitance of -0.65 to -1.34 pF, and once the tracking path was read at each instant against the plate's level, the plate never reached +0.3 V and the extraction stopped.

The fault is now a width slip: the input gate's PMOS is drawn 12 um wide in place of 120 um. Hand runs of `python3 model/bench.py sfdr` on the patched netlist read 63.50, 50.45, 54.45 and 74.87 dB at tt, slow_cold, slow_hot and fast_cold, with the gate at up to 363, 954, 728 and 127 ohm, against 77.49, 68.69, 72.87 and 79.36 dB on the clean design (both with a 20 ps model step). The whole sign-off run in CI reads the same 50.45 dB at slow_cold and misses at the same three corners.

The fault's row, sfdr, now reads the model command bench, which runs the tracking ramps over +/-0.45 V. The extraction still finishes on the patched netlist, and `signoff sim signoff/sylhold.toml model --corner slow_cold --samples 0` on a patched copy reads 50.45 dB at the input centre, 49.38 and 54.65 dB with the centre 50 mV low and high, and the gate at up to 953.8 ohm (extracted core). The settling comparison on the same run stays within 1.99 ns, so the fault is caught on the SFDR rows alone.

With the input gate in 10 um NMOS fingers (design note on the input gate over the shifted input range) the patch draws the PMOS 16 um wide in place of 160 um, the same slip to a tenth of the width. `signoff sim signoff/sylhold.toml model --corner slow_cold --samples 0 -j 2` on a patched copy reads 52.69 dB at the input centre, 53.01 and 55.99 dB with the centre 50 mV low and high, and the gate at up to 539.8 ohm (extracted core), against 77.83, 75.69 and 69.39 dB and 76.8 ohm on the clean design. The fault was not run through the sign-off's fault check or at the other corners.

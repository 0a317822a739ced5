# Wiring of the output common-mode loop in the drawn core

The first wiring joined every net on a Metal3 trunk beside the devices, nearly all of them at the left edge at 0.6 um pitch. The nmos switches of the switched-capacitor loop sat at the bottom of the block, 250 um from the loop's capacitors. cm2, which floats during hold, coupled 63 fF to outp but 4 fF to outn and 46 fF to o1n. The four switched nodes (rtp, rbp, rtn, rbn) carried 385 fF of wiring capacitance together, mostly to the outputs and to vocm and vbcm2. These charges enter the loop's transfer at every phase, which slowed the output common mode on its way to vocm. The first long hold of the coregain testbench then started with the common mode further below vocm, and the low output lost headroom at the -0.5 V end. Deleting only the extracted capacitance of the four switched nodes brought slow_hot back from 64.85 dB to 67.98 dB in an intermediate layout, which identified the path.

The wiring was changed as follows:
- Differential nets are routed as mirror images about the centre line, and each port trunk has a vss shield beside it.
- Within each channel the differential tracks, the other nets and the phases form groups separated by a supply track. The left and right nets of the pairs alternate.
- Nets that are not ports are joined on Metal3 risers among the devices rather than on trunks at the edge.
- The nmos switch band sits between the pmos switches and the loop's capacitors.

The switched nodes now carry 61 fF together, and cm2 couples 3.6 fF to outp and 3.8 fF to outn. The table below gives the DC gain of the core from the coregain testbench. The schematic column and the first wiring (drawn with whole fingers) come from `signoff sim signoff/core.toml coregain -j 3`, with and without `--schematic`. The present layout comes from `signoff run signoff/core.toml -j 3`. The last two columns are extracted.

| Corner    | Schematic (dB) | First wiring (dB) | Present layout (dB) |
|-----------|---------------:|------------------:|--------------------:|
| tt        | 76.03          | 75.77             | 76.01               |
| slow_hot  | 67.32          | 66.78             | 67.08               |
| slow_cold | 75.61          | 73.45             | 75.04               |
| fast_cold | 80.68          | 80.41             | 80.64               |

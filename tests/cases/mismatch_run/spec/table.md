| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Settling to 1 mV after a 1.0 Vpp differential step | at most 40 | 31.673 | ns | fast_cold temp=85.0 vdd=1.08 | 31.673 | 31.673 | met on the schematic |
| Share of 40 mismatch samples that settle in 40 ns, slow corner | at least 0.975 | 0.66667 |  | fast_cold temp=85.0 vdd=1.08, mean of 3 samples | 0 | 1 | not met on the schematic |
| Output common mode 40 ns into both full-scale holds, from vocm | at most 15 | 3.4564 | mV | fast_cold temp=85.0 vdd=1.08 | 3.4564 | 3.4564 | met on the schematic |

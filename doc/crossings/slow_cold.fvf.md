| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the flipped-voltage-follower local loops | at least 45 | 63.836 | deg | slow_cold | 63.836 | 63.836 | met on the schematic |
| Phase margin of the FVF local loops, ff at 85 C and 1.08 V | at least 45 | 74.51 | deg | slow_cold temp=85 vdd=1.08 | 74.51 | 74.51 | met on the schematic |

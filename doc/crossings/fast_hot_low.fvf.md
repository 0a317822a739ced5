| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the flipped-voltage-follower local loops | at least 45 | 81.217 | deg | fast_cold temp=85.0 vdd=1.08 | 81.217 | 81.217 | met on the schematic |
| Phase margin of the FVF local loops, ff at 85 C and 1.08 V | at least 45 | 81.217 | deg | fast_cold temp=85.0 vdd=1.08 | 81.217 | 81.217 | met on the schematic |

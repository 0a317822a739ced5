| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Settling to 1 mV after a 1.0 Vpp differential step | at most 40 | 50 | ns | fast_cold cm_offset=-0.05 temp=85.0 vdd=1.08 | 50 | 50 | missed on the schematic |
| Settling to 1 mV, ff at 85 C and 1.08 V, input common mode 50 mV off | at most 40 | 50 | ns | fast_cold cm_offset=-0.05 temp=85.0 vdd=1.08 | 50 | 50 | missed on the schematic |

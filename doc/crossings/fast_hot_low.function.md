| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held differential output against the input level, whole circuit, typical | at most 3 | 1.8935 | mV | fast_cold temp=85.0 vdd=1.08 | 1.8935 | 1.8935 | met on the schematic |
| Held differential output against the input level, whole circuit, every corner | at most 3 | 1.8935 | mV | fast_cold temp=85.0 vdd=1.08 | 1.8935 | 1.8935 | met on the schematic |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held differential output against the input level, whole circuit, typical | at most 3 | 0.5863 | mV | slow_cold | 0.5863 | 0.5863 | met on the schematic |
| Held differential output against the input level, whole circuit, every corner | at most 3 | 0.5863 | mV | slow_cold | 0.5863 | 0.5863 | met on the schematic |

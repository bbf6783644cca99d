| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21, lowest from 6 to 8 GHz | at least 11 | 1.24 | dB | slow_hot | 1.24 | 6.61 | missed on the schematic |

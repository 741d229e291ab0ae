| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Each gain step | at least 1.5, at most 2.5 | 2.4 | dB | tt | 1.7 | met |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Each gain step | at least 1.5, at most 2.5 | 2.4 | dB | tt | 1.7 | 2.4 | met |
| Supply power \| awake | at most 4.7 | 3.6 | mW | tt | 3.6 | 3.6 | met |
| Swing, mean + 3 sigma | at most 300 | 120 | mV | tt, 3sigma of 10 samples | 20 | 120 | met |

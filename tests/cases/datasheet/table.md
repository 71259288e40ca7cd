| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC current from the supply | at most 12 | 7.8202 | mA | tt | 6.9373 | 7.8202 | met |
| differential IF output DC | at least -30, at most 30 | -14.9 | mV | slow, 3sigma of 3 samples | -14.9 | 13.9 | met |
| LO over IF at 10 GHz; worst of 3 | at least 35 | 46.1 | dB | slow sample 1 | 46.1 | 60.1 | met |
| iip3 | at least 0 |  | dBm |  |  |  | not measured (stretch) |

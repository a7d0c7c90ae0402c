| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PSRR at 10 Hz | at least 46 | 50.25 | dB | slow | 50.25 | 61.5 | met on the schematic |
| load step excursion | at most 100 | 42.5 | mV | slow | 30 | 42.5 | met on the schematic |
| lowest output | at least 0.864 |  | V |  |  |  | not measured |

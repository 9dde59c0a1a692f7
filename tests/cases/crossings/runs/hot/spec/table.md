| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| conversion gain | at least 6 | 4.79 | dB | hot | 4.79 | 4.79 | missed on the schematic |
| detector trip | at least 100, at most 220 |  | mV |  |  |  | not measured |
| input reflection | at most -8 | -12.1 | dB | hot | -12.1 | -12.1 | met on the schematic |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| conversion gain | at least 6 | 6.53 | dB | cold | 6.53 | 6.53 | met on the schematic |
| detector trip | at least 100, at most 220 | 147.9 | mV | cold | 147.9 | 147.9 | met on the schematic |
| input reflection | at most -8 | -9.9 | dB | cold | -9.9 | -9.9 | met on the schematic |

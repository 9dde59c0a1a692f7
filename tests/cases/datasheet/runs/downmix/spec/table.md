| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain | at least 6 | 7.5 | dB | ff_1v98_m40 | 7.5 | 10.5 | met on the schematic |
| offset | at least -50, at most 50 | 30 | mV | ff_1v98_m40 | -20 | 30 | met on the schematic |
| match | at most -8 | -11 | dB | ff_1v98_m40 | -18 | -11 | met on the schematic |
| word | at least 1 | 1 |  | tt_1v80_27 | 1 | 1 | met on the schematic |
| trip, samples | at least 100, at most 220 | 130 | mV | tt_1v80_27 sample 2 | 130 | 170 | met on the schematic |
| agreement | at most 1 | 0.4 | dB | ss_1v62_85 | 0.2 | 0.4 | met on the schematic |
| noise | at most 8 | 8.5 | dB | ss_1v62_85 | 6 | 8.5 | missed on the schematic (stretch) |
| compression | at least -35 |  | dBm |  |  |  | not measured (stretch) |
| failures | at most 0 | 0 |  | tt_1v80_27 | 0 | 0 | met on the schematic |
| setup | at least 0 |  | ns |  |  |  | not measured |
| start-up shift | at least 0.02 | 0.0908 | us | ss_1v62_85 | 0.0908 | 0.0908 | met on the schematic |

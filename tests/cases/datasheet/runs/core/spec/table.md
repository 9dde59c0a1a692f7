| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| match on the drawn core | at most -8 | -11 | dB | ff_1v98_m40 | -18 | -11 | met |

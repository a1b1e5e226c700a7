| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Hold SNM, worst corner | at least 60 | 70 | mV | ss_125 | 70 | 80 | met |
| Hold SNM, least of a Monte Carlo | at least 60 | 61.5 | mV | tt_27 sample 2 | 61.5 | 75 | met |
| Search delay | at most 2 | 1.5 | ns | ss_125 | 1.5 | 1.5 | met |
| Wrong answers of the pattern | at most 0 |  |  |  |  |  | not measured |
| Cell area | no limit | 2.5 | um2 | the bounding box of cell | 2.5 | 2.5 | measured (stretch) |
| Wake-up time | no limit |  | ns |  |  |  | not measured (stretch) |
| Standby current | no limit |  | nA |  |  |  | not measured (stretch) |
| Stored bits lost | at most 0 | 0 |  | ss_125 | 0 | 0 | met |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RMS phase error over 32 states, after trim | at most 5 |  | deg |  |  |  | not measured |
| RMS phase error over 32 states before trim | no limit | 0 | deg | typ_1p20V_27C | 0 | 0 | measured on the schematic (stretch) |
| Steps in order | at least 32 | 31 |  | slow_1p08V_85C | 31 | 32 | missed on the schematic |
| Failures of the logic bench | at most 0 | 0 |  | typ_1p20V_27C | 0 | 0 | met |

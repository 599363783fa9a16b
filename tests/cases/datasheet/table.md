| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency of the lowest band | at most 3.5 | 2.9723 | GHz | ff | 1.2133 | 2.9723 | met on the schematic |
| least phase margin, \|worst\| of three | at least 55 | 63.127 | deg | ff | 63.127 | 66.301 | met on the schematic |
| mean supply power | at most 35 | 8.1269 | mW | tt | 8.1269 | 8.1269 | met on the schematic |
| monitor reading error | at most 2 |  | deg |  |  |  | not measured |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest difference in extracted capacitance between the two gate nets of a mixing pair | at most 1 | 0.004 | fF | tt | 0.004 | 0.004 | met |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest difference between the two gates of a mixing pair in extracted capacitance, each coupling weighted by the LO phase between its nets | at most 1 | 0.004 | fF | tt | 0.004 | 0.004 | met |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CDS gain | at least 1.96, at most 2.04 | 1.9951 |  | ff_hot | 1.9962 | met on the schematic |

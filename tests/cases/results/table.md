| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Settling error 1 us after amplify begins, 250 mV column step, waking from power-down | at most 0.5 | 0.22246 | mV | ff_hot | 0.0040932 | 0.22246 | met on the schematic |
| CDS gain | at least 1.96, at most 2.04 | 1.9951 |  | ff_hot | 1.9951 | 1.9962 | met on the schematic |
| Real-number model against the transistors on the settled output | at most 1 |  | mV |  |  |  | not measured |
| Deviation from a best-fit line, referred to the column, 0 to 250 mV input | at most 0.5 | 0.61 | mV | ff_hot | 0.00156 | 0.61 | unmet on the schematic (stretch) |

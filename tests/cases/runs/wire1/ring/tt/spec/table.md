| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest output frequency reached, any band | at most 3 | 2.84 | GHz | tt wire=1.0 | 2.84 | 2.84 | met on the schematic |
| Highest output frequency reached, any band | at least 4.5 | 4.71 | GHz | tt wire=1.0 | 4.71 | 4.71 | met on the schematic |

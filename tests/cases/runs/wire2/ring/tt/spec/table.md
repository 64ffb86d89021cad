| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest output frequency reached, any band | at most 3 | 2.87 | GHz | tt wire=2.0 | 2.87 | 2.87 | met on the schematic |

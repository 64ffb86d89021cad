| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held up current against held down current, abs(mean) + 3 sigma over 20 seeds, the worst of codes 0 and 15 at vctrl 0.2 V, vdd/2 and vdd - 0.2 V | at most 4 | 2.911 | % | tt temp=125 wire=2.0 | 0.815 | 2.911 | met on the schematic |

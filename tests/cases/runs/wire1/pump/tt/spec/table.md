| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held up current against held down current, abs(mean) + 3 sigma over 20 seeds, the worst of codes 0 and 15 at vctrl 0.2 V, vdd/2 and vdd - 0.2 V | at most 4 | 3.033 | % | tt temp=125 wire=1.0 | 0.699 | 3.033 | met on the schematic |

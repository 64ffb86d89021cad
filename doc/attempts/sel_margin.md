# Select margin attempts

Row sel_margin takes loop.sel_margin_pct, the least time from an msel edge to a transition at either multiplexer input, as a share of the ring period. The figures below come from the counters' own decks (benches/counters/run.py, schematic netlists, real ring, the band nearest N × 250 MHz at vctrl = vdd/2), msel and mselb given apart.

## 1. Select counter as first built

msel rose on tap1 falling, through a tap buffer and a gate, and the select lines drove 42 fins of multiplexer enables each.

| N | tt msel / mselb |
|---|---|
| 12 | 15.9 % / 13.7 % |
| 18 | 12.4 % / 9.0 % |

The rising msel edge was the one that failed. The falling edge had about 22 %.

## 2. Lighter select drive and a faster multiplexer

mselb was taken straight from the NAND and the msel driver rebuilt. A multiplexer with shared enable rails (18 fins on each select line) was tried and reverted, because its ring and reference delays then differed by 1.42 ps rising and 0.72 ps falling, over the 0.8 ps limit, for only 1 to 2 % more margin.

| N | tt | ss | ff |
|---|---|---|---|
| 12 | 16.25 / 17.52 % | 13.69 / 15.35 % | 17.91 / 18.88 % |
| 14 | 15.15 / 16.62 % | 12.68 / 14.61 % | 17.06 / 18.17 % |
| 16 | 13.99 / 15.67 % | 11.16 / 13.35 % | 16.25 / 17.52 % |
| 18 | 13.11 / 14.99 % | 9.18 / 11.65 % | 15.37 / 16.79 % |

## Cause found

The multiplexer is not slow. The delay cell's single-ended falling edge is slow, because it pulls down through its starved footer against its latch pair. tap1 crosses vdd/2 on its fall only 0.236 to 0.251 of a period before ring_p rises (tt band 11, ss band 0, ff band 63), and that span is three delay cells. The tap buffer alone takes 10 ps on that slow edge, so 20 % at N = 18 would need the whole tap1-to-msel path under 5.5 ps.

## Next attempt

Take the rising msel edge from cell1_n rising, which is tap1's complement and a fast edge, and the falling one from tap1 rising. Both sit about 0.084 of a period ahead of the ideal msel edges, so one path of 18 to 28 ps from those two edges centres both. This needs cell1_n as a ring port, taken by the select counter in place of the ring's dummy tap buffer.

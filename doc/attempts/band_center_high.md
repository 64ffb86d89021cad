# Fastest band centre attempts

Row band_center_high takes ring.center_high_ghz, the fastest band's centre at vctrl = vdd/2, and must reach 4.68 GHz at every corner. Every figure below comes from the schematic netlists with transistors in ngspice. Ring bench figures come from `signoff sim signoff/mdll.toml ring` on the working tree of the commit named, and single-band figures from the ring bench's own deck run on the chosen bands alone (benches/ring.py, same netlists and loads, 1.5 ps step).

## Before: junction geometry added to the cell of the third build

With the junction rule on every device, band 0 fell from 5.20 to 4.261 GHz at ss (ring bench, ss, commit 23d6383). The per-node budget in the guide "Delay cell and its gm/ID sizing tool" shows why: the cell's own drain junctions add 0.35 fF and the open bank's switch junctions 0.32 fF to a node of about 4.1 fF at tt.

## 1. Lighter starve and a larger bank unit, switches cut to 1, 1, 2, 3, 4, 5 fins

The gm/ID tool was given the open bank's real load in place of 1 fF, its drain term stopped counting the junction twice, and its target was raised to 7.4 GHz for the five-stage ring at tt. It chose inverters of 10 nMOS and 7 pMOS fins, pairs of 5 and 3 and a 15-fin footer. The bank unit grew from 0.21 to 0.31 fF to keep band 63 under 2.88 GHz at ff, and the switches were sized for R_on C within 0.3 of the stage time constant with their own bit closed.

| Figure, ss | Before | Attempt 1 |
|---|---|---|
| band_center_high | 4.261 GHz | 5.230 GHz |
| range_high | 4.960 GHz | 5.797 GHz |
| band_overlap | 87.8 % | 79.5 % |
| largest band step | 4.84 % | 6.42 % |

Run: ring bench at ss on the working tree of commit 23d6383 with attempt 1's schematics, 14.3 minutes of CPU. The row was met, but the band code was no longer monotonic: the centre rose 1.1 % from band 15 to 16 and 5.4 % from band 31 to 32. At ff the step from band 31 to 32 lies at 4.1 GHz, inside the output range, where band search relies on it.

A run with only b5's switch raised from 5 to 13 fins (ss, bands 31 and 32 at vdd/2) gave 1.559 and 1.516 GHz, a fall of 2.8 %, so b5's on-resistance alone caused the rise. With R_on C near a third of the stage delay, b5 adds less than its binary weight, while the lower bits, whose R_on C is smaller against the same edge, add nearly all of theirs.

## 2. About the same R_on C on every bit

Every switch now takes the fewest fins that hold R_on C within a third of the stage delay at band 0 (13 ps at tt), which gives 1, 1, 2, 4, 7 and 13 fins and 2.3 to 4.2 ps on every bit. The open bank then loads each node with 1.51 fF at tt instead of 1.20 fF, so the tool, with the same 7.4 GHz target, chose inverters of 10 nMOS and 9 pMOS fins, pairs of 4 and 4 and a 16-fin footer.

Single-band runs with the sizes of commit b405e4b gave band 0 at 5.225 GHz (ss), band 63 at 2.719 GHz (ff), and bands 31 and 32 at 1.662 and 1.643 GHz (ss) and 4.404 and 4.358 GHz (ff).

Ring bench on commit b405e4b (`signoff sim signoff/mdll.toml ring` at each corner, schematic), against the cell and bank of commit 23d6383:

| Row | Limit | tt before / after | ss before / after | ff before / after |
|---|---|---|---|---|
| range_low | at most 3.0 GHz | 1.239 / 1.215 GHz | 0.776 / 0.757 GHz | 2.043 / 2.026 GHz |
| range_high | at least 4.5 GHz | 7.333 / 8.579 GHz | 4.960 / 5.868 GHz | 10.49 / 12.13 GHz |
| band_overlap | at least 10 % | 92.1 / 91.4 % | 87.8 / 83.5 % | 96.0 / 95.3 % |
| band_center_low | at most 2.88 GHz | 1.568 / 1.580 GHz | 0.961 / 0.958 GHz | 2.656 / 2.713 GHz |
| band_center_high | at least 4.68 GHz | 6.086 / 7.437 GHz | 4.261 / 5.216 GHz | 8.624 / 10.49 GHz |
| drift_tracking | at least 0 % | 44.5 / 46.9 % | 43.2 / 47.1 % | 29.2 / 21.3 % |
| gain_spread | at most 1.3 | 3.70 / 4.89 | 2.79 / 3.63 | 5.24 / 6.68 |

The row is met at every corner, every other ring row that was met stays met, and the centre falls at every step of the band code at tt, ss and ff. The largest band step is 5.06 % (tt), 5.86 % (ss) and 4.05 % (ff), all from band 0 to 1. gain_spread, already missed, grew because the lighter starve leaves less gain near vdd - 0.2 V (0.40 1/V at tt against 1.95 1/V at vdd/2).

# Nominal zero attempts

Row pfdcp_nominal takes pfdcp_nominal.nominal_zero_ps, the largest zero-charge skew of the detector and pump without mismatch at vctrl 0.2 V, vdd/2 and vdd - 0.2 V, at the corner's temperature and at -40 and 125 C. The entries up to the fourth attempt at static_phase are in the static phase attempts. Each entry below gives what was changed, the figure before and after, and the run that gave it.

## 1. The bench with the core's nodes

This is a change of the bench, not of the design. Before it, the bench's delay cells carried no band bank, msel and sel came from 2-fin inverters and ref_clk carried a 2-fin stand-in for vmon, so the bench described a ring far faster than the loop's. It read 2.34 ps at tt, 4.02 ps at ss and 2.55 ps at ff, each at the corner's own temperature, in the CI run on commit 2e20157.

The comparison deck now takes the core's nodes (the deck guide in the datasheet, section Nominal zero against the loop). The changes were taken in steps, each run with `signoff sim signoff/mdll.toml pfdcp_nominal --corner CORNER` on schematic netlists:

| Step | Commit | tt, 25 C, 0.2 V / vdd/2 / vdd - 0.2 V | ss, 125 C | ff, -40 C |
|---|---|---|---|---|
| banks on the vdd/2 lock band, tap buffers, wire, select drivers, vmon; sel a fixed window | bf123bd (tt), a3d84fc (ss, ff) | +17.11 / +9.49 / +1.40 ps | +18.09 / +6.56 / -0.27 ps | +18.68 / +11.05 / +2.33 ps |
| sel made as the select counter makes it, from tap1's buffer and the window gate | 8c7a670 | not run | no down pulse in a comparison at 0.2 V | not run |
| banks on the lock band of each vctrl level | f044887 | +13.22 / +9.36 / +2.60 ps | +11.98 / +6.46 / +0.62 ps | +13.23 / +11.06 / +3.32 ps |
| detector on the replicas of the multiplexer (merged) | 49a0e4c | no down pulse at 0.2 V | no down pulse at 0.2 V | no down pulse at 0.2 V |
| each level started where fb_d and ref_d rise together | 5d8f207 | no down pulse at 0.2 V | no down pulse at 0.2 V | not run |
| sel delayed by six inverters after the select counter's gate (sc_sel), the same cell in the bench and the core | b87c499 | +6.39 / +6.27 / +3.12 ps | +8.24 / +7.14 / +5.47 ps | +4.81 / +5.14 / +0.85 ps |

The second step stopped at ss, 0.2 V. With the vdd/2 lock band at 0.2 V the cells run about 40 % slower than a ring at 4 GHz, so tap1 fell 76 ps after ring_p, sel opened 24 ps after the reference edge and closed 34 ps later, and the detector's fb edge of the second comparison found no open window. In a loop locked at 0.2 V the ring runs at 4 GHz on a faster band, so the bench now takes, at each vctrl level, the band that the loop bench's preset search finds for N = 16 at that level (band 0, 4 and 6 at ss, 125 C).

The bench after the third step took 9.4, 6.6 and 7.6 minutes of CPU at tt (three temperatures), ss and ff (two each). Its figures at every vctrl and temperature, and at the crossings where a delay cell sees the edges, are in the datasheet, section Nominal zero against the loop.

With the detector on the replicas, sel, made as in the select counter, closes before the detector has taken the replica's fb edge (design failures, "Detector on the replicas: sel closes before the fb edge is taken"), so the bench gives no zero at any corner. To see what the replicas do to the zero, the bench on commit 49a0e4c was run once more at each corner's own temperature with sel made from cell2's outputs, one stage after tap1, by a deck edit that is not committed. Every comparison then gave both pulses:

| Corner | Zero at out_p, 0.2 V / vdd/2 / vdd - 0.2 V, sel one stage later | Same bench without the replicas |
|---|---|---|
| tt, 25 C | +7.00 / +7.76 / +3.50 ps | +13.22 / +9.36 / +2.60 ps |
| ss, 125 C | +9.88 / +6.55 / +4.11 ps | +11.98 / +6.46 / +0.62 ps |
| ff, -40 C | +3.48 / +5.99 / +1.10 ps | +13.23 / +11.06 / +3.32 ps |

The two columns differ in the replicas and in sel, so the change is not the replicas' alone. The zero at 0.2 V, where the multiplexer's ring path is slowest, fell by 2 to 10 ps, 6 to 8 ps remain at vdd/2, and at ss the zero at vdd - 0.2 V grew. These runs read the zero at out_p alone, which lay 1 to 2 ps above the zero at cell1's outputs in the runs without the replicas.

## 2. sel delayed to bracket fb_d

sel is now made by the select counter's own cell sc_sel, delayed by six inverters after its gate, and the bench instantiates that cell (design failures, "Select counter: sel timed for the ring edge, not for fb_d"). Every comparison now gives both pulses, and the zero lies within 1.7 ps of the run with sel one stage later above. The row still misses at every corner, because the zero at 0.2 V and vdd/2 stays at 3.6 to 8.5 ps against at most 1 ps.

| Corner, temperature | Zero at out_p, 0.2 V / vdd/2 / vdd - 0.2 V | At the out_p, out_n crossing | At cell1's outputs | CPU |
|---|---|---|---|---|
| tt, 25 C | +6.39 / +6.27 / +3.12 ps | +1.46 / +3.83 / +2.13 ps | +5.79 / +5.25 / +2.62 ps | 12.2 min for three temperatures |
| tt, -40 C | +5.50 / +6.76 / +2.84 ps | +0.96 / +4.07 / +1.89 ps | +5.39 / +5.73 / +2.32 ps | |
| tt, 125 C | +6.64 / +5.66 / +3.49 ps | +1.58 / +3.58 / +2.51 ps | +5.42 / +4.74 / +3.05 ps | |
| ss, 125 C | +8.24 / +7.14 / +5.47 ps | +2.33 / +4.51 / +4.25 ps | +8.18 / +6.76 / +5.56 ps | 10.7 min for two temperatures |
| ss, -40 C | +6.79 / +8.47 / +6.09 ps | +1.70 / +5.14 / +5.01 ps | +7.62 / +7.84 / +5.69 ps | |
| ff, -40 C | +4.81 / +5.14 / +0.85 ps | +0.38 / +2.81 / -0.06 ps | +4.12 / +4.03 / +0.28 ps | 11.3 min for two temperatures |
| ff, 125 C | +4.74 / +3.61 / +1.06 ps | +0.05 / +1.69 / +0.07 ps | +2.88 / +2.50 / +0.44 ps | |

Each row is `signoff sim signoff/mdll.toml pfdcp_nominal --corner CORNER` on commit b87c499 (schematic netlists), and the CPU is the bench's own figure (bench_cpu_s). The row reads 6.76 ps at tt, 8.47 ps at ss and 5.14 ps at ff, each at -40 C.


## 3. The reference path's first edge in the bench

This is a change of the bench, found by taking the bench and the loop apart (design failures, "Detector-pump bench: the reference path's first edge from the operating point"). The first comparison of each run was the reference path's first edge from the operating point, and the reference replica and its d2s stage took it 3.3 to 4.3 ps later than every later edge, so the line through the pair mixed two path delays. A short reference pulse now runs at the start of every deck with the core's nodes while the detector is held in reset, and the detector is enabled at 0.4 ns. The row still misses at every corner, by 3.3 to 5.3 ps:

| Corner, temperature | Zero at out_p, 0.2 V / vdd/2 / vdd - 0.2 V | At the out_p, out_n crossing | At cell1's outputs | Before (attempt 2) |
|---|---|---|---|---|
| tt, 25 C | +3.47 / +3.82 / +0.10 ps | -1.43 / +1.39 / -0.89 ps | +2.82 / +2.77 / -0.42 ps | +6.39 / +6.27 / +3.12 ps |
| tt, -40 C | +3.27 / +4.94 / +0.61 ps | -1.34 / +2.21 / -0.43 ps | +3.13 / +3.87 / +0.03 ps | +5.50 / +6.76 / +2.84 ps |
| tt, 125 C | +2.69 / +1.81 / -0.87 ps | -2.32 / -0.27 / -1.85 ps | +1.40 / +0.85 / -1.32 ps | +6.64 / +5.66 / +3.49 ps |
| ss, 125 C | +3.73 / +2.31 / -0.66 ps | -1.95 / -0.22 / -1.86 ps | +3.42 / +1.76 / -0.65 ps | +8.24 / +7.14 / +5.47 ps |
| ss, -40 C | +4.51 / +6.32 / +3.56 ps | -0.55 / +3.01 / +2.39 ps | +5.22 / +5.54 / +3.03 ps | +6.79 / +8.47 / +6.09 ps |
| ff, -40 C | +3.46 / +4.32 / -0.02 ps | -1.04 / +1.96 / -0.99 ps | +2.77 / +3.19 / -0.63 ps | +4.81 / +5.14 / +0.85 ps |
| ff, 125 C | +2.15 / +1.66 / -0.81 ps | -2.54 / -0.26 / -1.80 ps | +0.28 / +0.55 / -1.44 ps | +4.74 / +3.61 / +1.06 ps |

Each row is `signoff sim signoff/mdll.toml pfdcp_nominal --corner CORNER` on commit 1d14f16 (schematic), before the nominal runs were shared between benches (commit 686a5f6), which changes no figure. The bench took 593, 489 and 573 s of CPU at tt, ss and ff. The row reads 4.94 ps at tt, 6.32 ps at ss and 4.32 ps at ff, each at -40 C, against 6.76, 8.47 and 5.14 ps before. The zero at the out_p, out_n crossing, which cell1 responds to, lies within 3.1 ps of zero at every level and corner.

The loop at tt, 25 C settles with its injected edge 1.81 ps ahead at out_p (main run of the CI run on commit bf0823a), against the bench's +3.82 ps. About 1 ps of the remaining gap comes from cell4's outputs, which the bench drives from inverters, and about 1 ps from the detector's zero at its inputs (design failures). Three attempts are recorded, so a fourth, a change of the circuit, waits until the whole specification is built.

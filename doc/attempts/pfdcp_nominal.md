# Nominal zero attempts

Row pfdcp_nominal takes pfdcp_nominal.nominal_zero_ps, the largest zero-charge skew of the detector and pump without mismatch at vctrl 0.2 V, vdd/2 and vdd - 0.2 V, at the corner's temperature and at -40 and 125 C. The entries up to the fourth attempt at static_phase are in the static phase attempts. Each entry below gives what was changed, the figure before and after, and the run that gave it.

## 1. The bench with the core's nodes

This is a change of the bench, not of the design. Before it, the bench's delay cells carried no band bank, msel and sel came from 2-fin inverters and ref_clk carried a 2-fin stand-in for vmon, so the bench described a ring far faster than the loop's. It read 2.34 ps at tt, 4.02 ps at ss and 2.55 ps at ff, each at the corner's own temperature, in the CI run on commit 2e20157.

The comparison deck now takes the core's nodes (the deck guide in the datasheet, section Nominal zero against the loop). The changes were taken in three steps, each run with `signoff sim signoff/mdll.toml pfdcp_nominal --corner CORNER` on schematic netlists:

| Step | Commit | tt, 25 C, 0.2 V / vdd/2 / vdd - 0.2 V | ss, 125 C | ff, -40 C |
|---|---|---|---|---|
| banks on the vdd/2 lock band, tap buffers, wire, select drivers, vmon; sel a fixed window | bf123bd (tt), a3d84fc (ss, ff) | +17.11 / +9.49 / +1.40 ps | +18.09 / +6.56 / -0.27 ps | +18.68 / +11.05 / +2.33 ps |
| sel made as the select counter makes it, from tap1's buffer and the window gate | 8c7a670 | not run | no down pulse in a comparison at 0.2 V | not run |
| banks on the lock band of each vctrl level | f044887 | see below | +11.98 / +6.46 / +0.62 ps | see below |

The second step stopped at ss, 0.2 V. With the vdd/2 lock band at 0.2 V the cells run about 40 % slower than a ring at 4 GHz, so tap1 fell 76 ps after ring_p, sel opened 24 ps after the reference edge and closed 34 ps later, and the detector's fb edge of the second comparison found no open window. In a loop locked at 0.2 V the ring runs at 4 GHz on a faster band, so the bench now takes, at each vctrl level, the band that the loop bench's preset search finds for N = 16 at that level (band 0, 4 and 6 at ss, 125 C).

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

## 3. Latch on the rises of tap1b and tap1

msel was set from the rise of tap1b, cell1's negative output and a fast edge, and cleared from the rise of tap1, through the same fixed gates. Both edges sit about 0.084 of a period ahead of the ideal msel edges.

| N | tt | ss | ff |
|---|---|---|---|
| 12 | 20.35 / 20.40 % | | 18.82 / 18.80 % |
| 18 | 21.13 / 21.43 % | 17.14 / 17.67 % | |

The loop bench of the CI run of 2026-12-22 read 9.6 % at tt, 7.0 % at ss and 13.4 % at ff.

## Start of the loop runs

The N = 12 and 18 loop runs start at the preset control voltage, which the bench finds on the ring alone. In the core the free-running ring at that voltage ran 0.46 % slow at N = 12 and 0.84 % slow at N = 18 (tt), because the preset's deck left out the core's second wire on out_p. At N = 18 that error puts the reference 34 ps, 15 % of a ring period, ahead of the ring's own edge in the first period, and the margin of 9.6 % at tt followed from that offset rather than from the select path. With the wire in the preset deck, the core's free-running ring is within 0.074 % (N = 18) and 0.138 % (N = 12) of N × 250 MHz at tt, in runs of the core from the loop deck with injection off.

## 4. Replica half ring for both edges

Each msel edge was taken from a rise of tap1 or tap1b half a ring period earlier, through the tap buffer, a 4-fin driver and five replica stages, each a delay cell with its own band bank on b0 to b5 and vctrl and 0.5 fF of wire on each output. The lead is half a period plus 0.087 of a period, so the replica stages carry most of it. replica_p pulls qb down itself, and the clear passed one NAND. Because the clear came from a ring edge older than the window, a window closed about half a ring period after it opened even when the ring stopped in it. After the align step no such edge exists, so the first tap1 rise cleared msel through a short fixed path.

The counters decks give the place of each msel edge against the middle of its gap between input transitions, late positive, as a share of the ring period. They ran before the restart flag held the align step's window open.

| Corner, N | msel rise | msel fall | Fall after the align step | Margin, msel / mselb | msel high after the reference stops |
|---|---|---|---|---|---|
| tt, 18 | -1.30 % | -0.61 % | +2.00 % | 21.24 / 17.68 % | 0.556 of a period |
| ss, 18 | +4.60 % | +3.53 % | +5.50 % | 17.82 / 13.34 % | 0.553 of a period |
| ff, 12 | -4.33 % | -3.84 % | -4.08 % | 19.04 / 18.72 % | 0.526 of a period |

The offsets spread from -4.3 % (ff, N = 12) to +4.6 % (ss, N = 18), about as wide as the ±4.4 % that the design review (item DR11) gives for one fixed delay. The tap buffer, the driver, the latch and the msel driver scale with the corner, while the lead scales with the period, and the replica stages do not cancel them.

The loop runs below were made outside signoff as the loop bench makes them (benches/loop_select.py, schematic netlists, short12 and short18 from their lock points, stop_low and stop_high at N = 16), with the restart flag already holding the align step's window open.

| Corner | short12 | short18 | stop_low, longest clk_out gap | stop_high, longest clk_out gap |
|---|---|---|---|---|
| tt | 20.59 % | 12.66 % | 1.56 periods | 1.82 periods |
| ss | 14.29 % | 5.75 % | 1.56 periods | 1.34 periods |
| ff | 16.51 % | 17.76 % | 1.55 periods | 1.68 periods |

No run counted a wrong number of edges and none stalled. The falls landed late in the loop, because the injected half period is shorter than the ring's own (103 ps against 111 ps at tt, N = 18) and a fall timed from before the injection does not see that. At N = 18 the fall sat 5.7 % late at tt and 12 % late at ss.

## 5. Replica rise, fall on the injected edge, replica release

msel now rises as in the fourth attempt and falls on the tap1 rise after the injected edge, through the tap buffer, a pMOS pair on qb and the msel driver, which is the path that already closed the align step's window. A sixth replica stage after replica_n releases a window whose ring has stopped, about 0.6 of a ring period after msel rises and after the normal fall. The release passes a NAND that the restart flag holds, and g low does not clear msel while the flag is up.

The counters decks give, as in the fourth attempt:

| Corner, N | msel rise | msel fall | Fall after the align step | Margin, msel / mselb | msel high after the reference stops |
|---|---|---|---|---|---|
| tt, 18 | -0.50 % | +2.04 % | +1.95 % | 21.14 / 19.61 % | 0.635 of a period |
| ss, 18 | +4.98 % | +4.77 % | +5.61 % | 17.72 / 15.77 % | 0.630 of a period |
| ff, 12 | -3.95 % | -3.05 % | -3.21 % | 19.91 / 20.72 % | 0.614 of a period |

The loop runs below come from the same decks as in the fourth attempt, with this select counter.

| Corner | short12 | short18 | stop_low, longest clk_out gap | stop_high, longest clk_out gap | msel high after the reference stops low |
|---|---|---|---|---|---|
| tt | 21.42 % | 20.71 % | 1.67 periods | 1.84 periods | 0.63 to 0.64 of a period |
| ss | 20.99 % | 14.08 % | 1.67 periods | 1.01 periods | 0.64 to 0.65 of a period |
| ff | 19.99 % | 22.59 % | 1.67 periods | 1.70 periods | 0.62 to 0.63 of a period |

The replica stages switch at the ring frequency, so the mean supply power over the last 20 ns of the N = 18 run at tt rose from 0.362 mW with the select counter of the third attempt to 0.523 mW. The gaps are in periods of 250 ps, as the bench's stall test counts them, and the release in the ring's own period just before each window. No run counted a wrong number of edges, and every run went through, the one at ff whose reference stops high at a 2.5 ps step. At ss, N = 18 both edges sit 5.5 to 6 % late and the reference drifts about 3 % ahead of the ring's own edge over the run, which is the loop's settled error at ss. At ff, N = 12 both edges sit 3 to 4 % early.

## Open

The select margin holds at tt in the short runs but misses at ss (N = 18) and by 0.01 % at ff (N = 12). The remaining spread comes from the fixed gates, which scale with the corner while the lead scales with the period, and at ss from the loop's settled error. A source before the multiplexer would let the multiplexer's own delay in the lead cancel part of the fixed gates, but it needs taps on out_p and out_n that the one-buffer rule does not allow. The main N = 16 run was not made with this select counter.

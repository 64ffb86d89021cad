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

## 6. Band loads on the tap buffers, chain launched from tap1b

The fixed gates cannot be made to scale with the period, but their spread follows the band code, which is 0 at ss, N = 18, 10 at tt, N = 18, 24 at tt, N = 12 and 54 at ff, N = 12 in the counters decks. A gate output that carries part of the band capacitance is slowed where the band is high and the gates are fast, and is left alone at band 0 where they are slow. Each tap buffer was given such a load (the ring's four upper band capacitors scaled by 0.6 on t1b and 0.39 on a, switches between the node and the capacitors, 8 devices). The replica chain was driven from tap1b alone, so that t1b drove only the clear and the fall was three light gates. The set enable came from gb and alb in one gate, so the window no longer held back the set at ss. Launched from the slower tap1b fall, the rise needed one timing stage less (four), and the release, which starts on the fast tap1b rise, one more (two after replica_n). A 1-fin keeper from tck held the toggle's output t. The select counter had 388 devices against 378.

The steps were tried in the counters decks at the two ends of the spread (rise and fall offsets, late positive, as a share of the ring period):

| Select counter | ss, N = 18 | ff, N = 12 |
|---|---|---|
| Fifth attempt | +4.98 / +4.74 % | -3.95 / -3.05 % |
| g straight into the set's pull-down stack | +2.73 / +4.57 % | not run |
| Bottom-switch band loads (0.3) on t1b and a, stronger clear | +7.86 / +6.83 % | +2.14 / +0.72 % |
| Top-switch band load (0.35) on t1b only, set enable from gb | +1.71 / +3.44 % | -3.01 / -1.32 % |
| Chain from tap1b, band load 0.3 on a, five timing stages | +9.05 / +1.05 % | +7.14 / -1.87 % |
| Four timing stages, two release stages, band loads 0.6 and 0.39 | +1.70 / +0.84 % | -0.52 / -1.08 % |

The last of these select counters, without the keeper on t, gave in the counters decks:

| Corner, N | msel rise | msel fall | Fall after the align step | Margin, msel / mselb | msel high after the reference stops |
|---|---|---|---|---|---|
| tt, 18 | +0.36 % | -0.62 % | +0.53 % | 22.59 / 20.15 % | 0.582 of a period |
| tt, 12 | -0.52 % | -1.50 % | -1.23 % | 21.55 / 22.63 % | 0.568 of a period |
| ss, 18 | +1.70 % | +0.84 % | +2.93 % | 20.39 / 16.79 % | 0.593 of a period |
| ff, 12 | -0.52 % | -1.08 % | -0.31 % | 22.03 / 22.14 % | 0.566 of a period |

The loop runs below come from the same decks as in the fourth and fifth attempts (schematic netlists, short12 and short18 from their lock points, stop_low and stop_high at N = 16), with that select counter and the plain keeper on t. The CPU of each run includes a run at the coarser step that stopped in "timestep too small", where there was one.

| Corner | short12 | short18 | stop_low, longest clk_out gap | stop_high, longest clk_out gap |
|---|---|---|---|---|
| tt | 21.81 % (7.2 min at 2.5 ps) | 20.74 % (5.3 min at 4.44 ps) | 1.55 periods (8.6 min at 2.5 ps) | 2.17 periods, stalled (8.8 min at 2.5 ps) |
| ss | 20.34 % (4.0 min at 6.67 ps) | 18.69 % (4.3 min at 4.44 ps) | 1.53 periods (4.6 min at 5 ps) | 2.15 periods, stalled (4.1 min at 5 ps) |
| ff | 21.55 % (6.5 min at 2.5 ps) | 21.34 % (7.2 min at 2.5 ps) | 1.56 periods (7.2 min at 2.5 ps) | 2.16 periods, stalled (6.8 min at 2.5 ps) |

No short run counted a wrong number of edges. msel stayed high for 0.60 to 0.66 of a 250 ps period in each window after the reference stopped low. The run at ff whose reference stops high went through at 2.5 ps, but the stop_high runs stalled at every corner, because the centred fall races the ring's own edge when the reference stays high (design failures, "centred fall races the ring's own edge when the reference stops high"). At ss, N = 18 the rise sat 1.9 % late in the first period and 3.7 % late once the reference had drifted ahead of the ring's own edge, and the fall's gap was cut from the left by the ring's own edge arriving after the reference. That drift is the loop's settled error at ss, as in the fifth attempt.

## Open

The sixth attempt held the select margin in the short runs at tt and ff and at ss, N = 12 (20.3 to 21.8 %), and missed at ss, N = 18 (18.7 %), where the loop's settled error moves the reference about 3.6 % of a period ahead of the ring's own edge. It broke the reference-stops-high case at tt, ss and ff, which the fifth attempt passed at tt and ss, so it was not kept, and the select counter in use is the fifth attempt's with a clocked keeper on t. A fall that must stay clear of the ring's own edge in that case and centred in its gap in normal operation needs a signal that tells the select counter when the ring's edge has reached the multiplexer, and the one-buffer rule leaves no tap for it. The run whose reference stops high at ff went through in ngspice with the sixth attempt's select counter and a plain keeper on t, and stops at 40.8 ns with the fifth attempt's and either keeper (design failures, "floating half-rate clock when the reference stops high"). The main N = 16 run was made with neither.

The select counter in use, the fifth attempt's with the clocked keeper, gave 17.72 / 15.77 % in the counters deck at ss, N = 18, and in the loop decks 15.60 % in short18 at ss (4.8 min at 4.44 ps, no miscount) and a longest clk_out gap of 1.85 periods without a stall in stop_high at tt (8.8 min at 2.5 ps). With the plain keeper, stop_high at ss gave 1.01 periods (4.6 min at 5 ps).

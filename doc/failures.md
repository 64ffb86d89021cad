# Design failures

Each entry gives what failed, its cause and the fix.

## Behavioural loop: select window released 200 ps early
The first closed loop on behavioural stand-ins never held the ring during the align step: msel fell 200 ps after it rose, with the ring still stopped. The stand-in flip-flops had no output delay given, and XSPICE digital models default to 1 ns, so the forced window arrived a nanosecond late and out of step with the taps. Every XSPICE flip-flop of the stand-ins now sets rise_delay and fall_delay to 1 ps.

## Behavioural loop: detector stuck at its operating point
The operating point of the first behavioural loop did not converge. The stand-in detector's disable drove the flip-flops' set inputs, so both outputs were high, their AND reset them, and the event loop had no stable state. pfd_en now joins the reset path through an OR gate, and the set inputs are tied low.

## Band bank: binary weights came out far from binary
With plain binary capacitors of 0.05 fF × 2^K, closing bit 0 added 0.012 fF and bit 5 added 1.42 fF, and the step from band 31 to 32 was 8.2 %. An open switch leaves its own 0.15 fF wire load in series with the capacitor, so closing bit K adds C²/(C + Cp), not C. Each capacitor is now sized so that C²/(C + Cp) = S × 2^K with Cp the wire load plus the switch's drain, and the steps are binary within 0.5 %.

## Delay cell: control on a pMOS header tuned the wrong way
vctrl on a pMOS header under the pMOS pair moved the frequency the wrong way and by under 2 %. It was replaced by an nMOS footer under every nMOS, beside a bypass nMOS with its gate at vdd, which keeps the starving light.

## gm/ID tool: footer modelled with the mean current
The first delay model let the footer carry only the mean current, with the source node as a reservoir, and predicted half the real starving. The source node's time constant is about 0.2 ps, so the footer is now solved in series with the pull-down at each edge.

## gm/ID tool: ranking on phase noise alone picked a deep starve
Ranking on phase noise alone chose ±50 % of fine range. The 250 µA current limit, a ±30 % cap on the fine range and the footer's flicker term now keep the starve light.

## Ideal resistors netlisted as an open brace
Every resistor came out of xschem as `R1 a b {`, because the symbol's format had no spaces inside the braces and xschem read `value*rscale\}` as one attribute name. The format is now `\{ @value * rscale \}`, as for the capacitor.

## Kit flip-flops rejected by the OSDI model
The kit's netlists give every transistor a W, which the OSDI BSIM-CMG refuses, so every leaf deck with a kit flip-flop failed outside signoff. mdll/kit.py now drops W and renames M to N, as signoff does.

## Detector: unequal pulses with the fb clock cut by sel
With fb gated by sel, the fb flip-flop's clock fell while its reset was in progress and the reference flip-flop's stayed high, so up came out 10 ps longer than down at equal edges. Both clocks are now short pulses from a NOR of the input, the gate and a delayed copy, so both flip-flops reset with the clock low. Up and down then match within 0.5 ps.

## Detector: reset pulse far above 15 to 20 ps
The kit DFFASRHQNx1 takes 49 ps from RESETN to QN at tt, so the up and down overlap cannot reach 15 to 20 ps. It is 77 ps with a two-inverter reset delay. This is not fixed and is reported as measured.

## Pump: pMOS-only steering switches both off at low vctrl
At vctrl = 0.2 V the switch source sat near 0.28 V, so each pMOS switch was on only with its gate within about 70 mV of ground and both were off through the crossing. Transmission-gate switches, the same on both sides, fixed it.

## Bias: start-up kick never released
A pull-up of three 1-fin pMOS with the gate at vss beat the 2-fin release nMOS, so the kick stayed on and the current ignored the resistor (11.3 µA for 8 to 11 kΩ). The pull-up gate is now vgn and the release nMOS has 4 fins.

## Flip-flop: state lost with the clock stopped
Without keepers the TSPC flip-flop lost its state at ss and 125 C in 10 to 20 ns with the clock stopped. A keeper on qb holds it with the clock low, which is the only stopped state that the counters see, because the ring stops under align with every tap low and the select counter in reset.

## Select counter: release timer too fast
The first self-timed release fired after 100 ps and cut normal msel pulses. It is now a resistor and capacitor read by an inverter at vdd/2, which releases after 288 ps at tt.

## Select counter: margin lost on tap1's slow falling edge
msel first rose on tap1 falling. The delay cell's single-ended falling edge is slow, so tap1 falls only 0.24 of a period before ring_p rises, and the margin was 12 to 16 % at tt. msel is now a latch set from tap1b rising and cleared from tap1 rising, two fast edges, which gives 20 to 21 % at tt. ss and ff still miss, as the select margin attempts record.

## Select counter: fixed release did not follow the ring period
After the reference stopped low, the resistor and capacitor release held msel for 288 ps at tt and 421 ps at ss in every window, whatever the ring period, while the down current slowed the ring, so clk_out stood still for more than two ring periods at tt and ss. msel now rises on a tap1 rise half a ring period earlier, carried through five replica stages on the ring's band and vctrl, and a sixth stage releases the window from that same older edge about 0.6 of a ring period after msel rises, even when the ring has stopped in it.

## Select counter: restart clear held as a level
The first restart clear of the replica select counter was a level, tap1 high while the restart flag was up. tap1 falls slowly and was still high when align set msel, so msel fell 22 ps after each set and the ring never stopped under align. The clear on the tap1 rise is now a pulse of three gates.

## Select counter: msel fall early with both edges from the replica half ring
With both msel edges taken from the replica outputs, which are exactly half a period apart, the set path had one gate more than the clear path, and msel fell 4.2 % of a period earlier than the middle of its gap at tt, N = 18 (counters deck). replica_p now pulls qb down itself, and the clear passes one NAND, which leaves the two edges within 1 % of each other.

## Select counter: fall timed from before the injection landed late
With both edges from the replica half ring, the loop runs put the fall 5.7 % of a ring period late in its gap at tt, N = 18 and 12 % late at ss, and the margins were 12.7 % and 5.8 %. The injected half period is shorter than the ring's own (103 ps against 111 ps at tt, N = 18), and a fall timed from before the injection cannot follow it. msel now falls on the tap1 rise after the injected edge, and the replica half ring keeps the rise and, one stage later, the release.

## Select counter: set pulse cut by the window at ss
At ss, N = 18 the window g opened 2 ps after replica_p rose, so the set pulse began late and ended on time. qb fell but q never rose, and the keeper put qb back after 24 ps, so msel pulsed before the reference edge and one period counted 19. The set pulse is now five gates long.

## Select counter: restart window closed by the align release
In the loop runs the window of the align step closed when align was released, 50 ps after the reference edge, and not on the ring's restart, because g falls with align and g low clears msel. At ss, N = 12 msel then fell 17.6 % of a ring period after the reference edge, where the middle of its gap lies near 23 %. While the restart flag is up, g low no longer clears msel, and the same fall now comes 25.6 % after the reference edge.

## Select counter: set held back by the window at ss
At ss, N = 18 the window g rose only 9.5 ps before replica_p, and the set enable sen followed g through a NAND and an inverter, so qb fell 20.3 ps after replica_p rose, and the msel rise sat 5.0 % of a period late in the counters deck. With g taken straight into the pull-down stack, and nothing else changed, the rise moved to 2.7 %. The sixth attempt's select counter took the set enable from gb and alb in one gate together with the pulse's end (en = (window or align) and not da4), so that the pull-down stayed a stack of two.

## Select counter: fixed gates against the ring period
At ss, N = 18 (counters deck) the fixed gates of the rise took 47 ps (tap buffer 12.5, chain driver 8.1, latch 20.3, msel driver 6.2) and those of the fall 30 ps (tap buffer 12.5, latch 10.1, msel driver 7.4), where the fall needs about 20 ps. Those delays scale with the corner, while the lead they must fill scales with the ring period, so the edges sat 5 % late at ss, N = 18 and 3 to 4 % early at ff, N = 12. The band code follows the same spread (0 at ss, N = 18, 54 at ff, N = 12, 10 and 24 at tt), so in the sixth attempt each tap buffer carried a scaled copy of the ring's upper band capacitors, which slows it where the band is high and leaves it alone at band 0. The chain was driven from tap1b alone, so that t1b carried only the clear, and one timing stage less took out the delay that the slower tap1b fall adds. The edges then sat within -1.5 to +1.7 % of their gaps at tt, ss and ff in the counters decks, but that select counter was not kept (next entries).

## Select counter: band load too heavy at band 0
The first band loads on t1b and a were the ring's bank scaled by 0.3, with each switch under its capacitor. An open bit still leaves its capacitor in series with the switch node's wire on the gate output, and with six bits on each 2-fin tap buffer, together with a larger clear device on t1b, the rise at ss, N = 18 moved from 2.7 % to 7.9 % late and the fall from 4.6 % to 6.8 %. With the switches between the node and the capacitors and only the four upper bits, an open bit adds only a switch drain.

## Select counter: release early with the chain launched from tap1b
With the chain launched from the tap1b fall, the set starts on the slow single-ended fall and the release on the fast tap1b rise, so one release stage after replica_n released the window 0.49 of a period after msel rose at ff, N = 12, under the 0.55 required. A release two stages after replica_n gave 0.57 to 0.59 of a period in the counters decks.

## Select counter: centred fall races the ring's own edge when the reference stops high
With the fall centred (sixth attempt), the loop runs whose reference stops high stalled at tt, ss and ff (longest clk_out gap 2.17, 2.15 and 2.16 periods), where the fifth attempt's select counter had none at tt and ss. When msel rises onto a reference that stays high, the multiplexer output changes at once, and the clear on the following tap1 rise comes a quarter period later, which is when the ring's own edge reaches the multiplexer input. At ss msel fell 6 ps after that edge in the first such window, and a runt followed on out_n 46 ps later. From the next window on, msel rose while the ring's input already matched the reference, the ring was held until the release (0.64 to 0.67 of a period), and clk_out missed a cycle. The fifth attempt's fall sat 4.7 % late at ss, N = 18 in the counters deck, which is the likely reason that its run did not stall. In the same first window the early ring edge also launched a second set 16 ps after the clear. A done flag that lets a window set msel only once (set by q, cleared when gb rises) removed that second set, but the run still stalled (2.15 periods, ss), so it was not kept. Not fixed: the clear must not return the multiplexer to the ring before the ring's own edge has arrived, and the select counter sees no signal that tells it so. The select counter in use is therefore the fifth attempt's, with the keeper of the next entry.

## Select counter: floating half-rate clock when the reference stops high
At ff, -40 C the loop run whose reference stops high stopped in "timestep too small" at 36.9 ns at 2.5 ps, after singular-matrix warnings at the divide-by-2's output nMOS. While ck is low the toggle's output t is driven by neither its pMOS nor its nMOS stack and holds its level on the gates of the half-rate clock buffer and the window gates alone. A 1-fin keeper from tck removed those warnings, but it also slowed t's fall at the end of each window, and at ss, N = 18 the window then stayed open until the next replica_p rise, which set msel again for 7 ps in every window (counters deck, margin 16.6 %). The keeper is now clocked, in series with ck and t2b, so it holds t only while ck is low and is off while the toggle switches. With it the counters deck at ss, N = 18 gives the fifth attempt's figures again (one msel pulse a window, margin 17.72 %). The run at ff still stops in "timestep too small" at 40.8 ns, as msel rises onto the stopped reference in the fourth window after the stop, now after singular-matrix warnings at an internal node of a replica stage's delay cell, and ngspice names the reference input ref_in. The warnings move with the circuit while the stop stays at the same window, so a floating node of the select counter is not the remaining cause. Not fixed.

## Loop runs: N = 12 and 18 runs started off their lock points
The short runs are meant to start at their lock points, but in the core the free-running ring at the preset control voltage ran 0.46 % slow at N = 12 and 0.84 % slow at N = 18 (tt). The reference then rose 15 % of a ring period before the ring's own edge in the first period of the N = 18 run, and that set the select margin of 9.6 % at tt. The preset's ring deck left out the core's second wire on out_p, which the core carries under both of its names, out_p and tap4. With that wire in the preset, the core's free-running ring is within 0.14 % of N × 250 MHz at tt.

## Closed loop: operating point fails at ff
The operating point of the whole core did not converge at ff ("trouble with node ref_in"). The loop decks now start from rest (uic) with vctrl and one ring node given, and the bias generator and the ring start by themselves.

## Closed loop: phase error beyond the anchor of the first measurement
Started 20 mV off its lock point, the ring edge was 143 ps early at the first comparison, more than half a ring period, so the measurement that anchored on the nearest edge had nothing to anchor on. The error is now taken inside each select window, which is timed from the ring itself and always holds its edge.

## Closed loop: smaller detector and pump ran away
A detector and pump made smaller for run time (own near and far latches, capacitor-loaded delays, shared pump switches) pumped vctrl up by about 50 mV a period from the first comparison on, and the ring ran to 20 edges a period. There was no time to find the cause, so the detector and pump were taken back to their first build, which holds lock.

## Closed loop: bench past its time-out in CI
The loop bench at tt took 58 minutes of ngspice CPU (about 1080 devices and the kit flip-flops' extracted parasitics, 100 periods at a 2.5 ps step, every device costing about 4 µs an iteration at 3.7 iterations a time point), and under the load of a whole CI run it passed its 60-minute time-out, so lock_typical had no figure. The loop runs now hold the cycle counter idle without its ten count bits, which stay still while cnt_en is low (150 devices), the main run lasts 90 periods, a single ngspice run has no time-out of its own under the bench's, the bench's time-out is 120 minutes, and its short runs and the detector and pump bench's runs yield the processor to the main run. A whole CI run then took 3764 s on 8 cores, the main run at each corner close to an hour of it.

## Closed loop: reduced kit flip-flops stop at a reference edge
Shorting the kit flip-flops' parasitic resistors, as the detector and pump bench does, took 9 % off a run, but the N = 18 run at tt then stopped in "timestep too small" at a reference edge (33.2 ns) after singular-matrix warnings inside a detector flip-flop. The same run with the extracted flip-flops passed that edge, so the loop runs keep them.

## Closed loop: a 5 ps step stops at tt and ff
A step limit of 50 steps a ring cycle (5 ps at N = 16) stopped every run at ff, -40 C in "timestep too small" within a few nanoseconds, and at tt it stopped the main run just after the align step, the N = 12 run and the run whose reference stops high. Each stopped run was run again at 2.5 ps, with the CPU of both tries spent. The earlier tries on this deck (3-period runs at ff) were a 2.5 ps limit through the first nanosecond and around every reference edge by source corners, 4 ps in place of 5 ps, gear, trtol of 1 and of 40, xmu of 0.3 and 0.45, reltol of 1e-4, gmin of 1e-10, 10 Gohm on every node, the Sparse solver, an ideal reference source, and the select counter, the monitor, the cycle counter and the output buffer left out one at a time. None carried the run.

ngspice's debug output (`set ngdebug` in the run folder's .spiceinit) shows the cause at both corners. On the step that fails, KLU finds the matrix singular at a node of the select counter (near db1 and db2 of its release delay at ff at 1.199 ns, and near its feedback gate xfb and d0b at tt at 7.214 ns), and every node of the solution comes out NaN. ngspice retries each shorter step from that NaN solution, so the step falls to its floor of 1e-11 of the limit and the run stops. The node that the message names (ref_in or rst_n) is only the first node of the circuit. The Sparse solver gives NaN at the same time point without the singular warning, so the NaN comes from a device evaluation at a Newton iterate far off, not from the solver. The truncation error does not shorten the step at these edges, because the default charge tolerance (chgtol, 1e-14 C) is about a thousand times the charge of a 1-fin device.

These were tried on the N = 16 deck at ff, where every 5 ps run stopped at 1.199 ns. Every result is from the schematic.

| Tried | Result |
|---|---|
| trtol of 1, itl4 of 50, cshunt of 1e-18 and 1e-19, the Sparse solver, delmin of 1e-17 | stopped at 1.199 ns; ngspice sets delmin from the step limit and ignores the option |
| gear, xmu of 0.49, chgtol of 1e-16 with abstol of 1e-10 | stopped at 1.315, 1.559 and 1.581 ns |
| chgtol of 1e-16 | stopped at 2.56 ns |
| chgtol of 3e-17 and of 1e-17, 5 periods | ran through at 47 and 53 s of CPU a period, with a median step of about 1.2 ps |
| no step corners, 5, 4 and 3.33 ps | stopped at 0.58, 1.06 and 11.06 ns |
| no step corners, 2.5 ps, 10 periods at tt and ff | ran through |

Fix: the loop runs hold the step to 2.5 ps throughout and have no step-corner source. Each corner of that source restarted the step at a tenth of its length, which is the step that ngspice takes after a breakpoint, so the windows around the reference edges cost 2110 time points a period against 1612 without them. A 10-period run then took about 23 s of CPU a period at tt and 28 s at ff, against 30 s for the 2.5 ps runs with the corners in the CI run on 3ba2cba. The node named by KLU's singular warning turned out not to be where the run goes wrong, as "Closed loop: the iterate that runs off" shows, so a longer step is not safe at tt or ff. Even at 2.5 ps the NaN solution can still come, as "Closed loop: the reference-stops-high run stops at ff" shows.

Since the kit's model is loaded behind the iterate bound ("Closed loop: the iterate that runs off"), the loop runs take 50 steps a ring cycle again and go through at every corner.

At ss the 5 ps runs went through, but they were not accurate enough for the settling. In the loop bench at ss on commit f58ab4c (schematic, 2.5 ps throughout) the main run's first error is -75.4 ps against -65.3 ps at 5 ps in the CI run on 3ba2cba, the fitted g is 0.181 against 0.205, and the spur lies 0.8 dB from 20 log10(f_out x error) against 3.3 dB. The loop figures of that CI run at ss carry this step error.

## Closed loop: the rebuilt detector stops the ff runs at 2.5 ps
In the CI run on commit 79c3aba, with the detector's near and far latches rebuilt, four of the five loop runs at ff stopped in "timestep too small" at 2.5 ps within a few reference periods (the main run at 16.98 ns, the N = 18 run and the run whose reference stops high both at 17.09 ns, just after a reference edge), so the loop rows had no figure at ff. The N = 18 deck of that run, cut to 20 ns, went through with the earlier detector in place of the new one (145 s of CPU), and stopped at the same time point with the select counter of the fifth select-margin attempt in place of the current one, so the stop comes with the new detector. The same deck went through with a charge tolerance of 3e-17 C for the step control (259 s) and with a 2 ps step (206 s). Fix: a loop run that stops in "timestep too small" is run again with chgtol = 3e-17 C, about 1.8 times the CPU, and the bench's CPU counts both tries. The node inside the detector that makes the step fail is found in the next entry.

## Closed loop: the iterate that runs off
Each stop in "timestep too small" examined here has one cause. The kit's BSIM-CMG has no voltage limiting (its Verilog-A source calls no $limit), and ngspice's OSDI load passes the last Newton iterate to the model in every mode, while ngspice's built-in devices start each new step from voltages extrapolated from past time points. One iterate that runs off at a fast, lightly loaded node is therefore carried into every shorter retry, and the step falls to its floor. KLU's singular-node warning and the node in the "trouble with" line name other nodes, because by then every node is off.

The nodes were found with a wrapper of the kit's OSDI library, loaded in place of it through the run folder's .spiceinit. It passes every call through and prints each evaluation at a terminal voltage beyond 1.5 V either way, with the matrix rows, which the node list of `set ngdebug` names. The runs were ff, -40 C decks of the loop bench (schematic, commit d5cda3f). The iterate leaves the rails on one step and reaches 1e8 V or more within the ten iterations of that step.

| Run | Step | First node off | Stop |
|---|---|---|---|
| N = 16, 10 mV off lock | 5 ps | vmon's low comparator at the reference edge (ltail, ly1, ly2, lqm, lqp) | 1.06 ns |
| the same, 1 fF on those nodes | 5 ps | the select counter's toggle, stack node y3 | 1.08 ns |
| the same, 0.5 fF on y3 and y2 as well | 5 ps | the select counter during the supply ramp | 0.13 ns |
| N = 18 at its lock point | 2.5 ps | near, the detector's output to the logic, which had no load at all | 17.09 ns |
| the same, with wire and pin loads on the core's outputs | 2.5 ps | the detector's far master stage (c3, far_mt, far_mv), 90 ps after a reference edge | 21.09 ns |
| reference stops high | 2.5 ps | the multiplexer's reference stack node refn_n, left floating by the stopped reference | 28.82 ns |

Each mend moved the stop to the next node, so the stops come from the integration and not from one circuit fault. The same decks run with gear in place of trap at 2.5 ps went further: the N = 18 run to 41.09 ns, with the output loads to 33.09 ns (both at the far master stage again), and the run whose reference stops high to its end at 37.2 ns. Gear took the same CPU as trap (3.8 iterations a time point at tt and ff, 8577 time points in 21 ns) and moved the output period by 0.03 % (261.70 against 261.78 ps over 5 to 16.5 ns of the N = 18 run).

With gear, the loop bench at ff on this build stopped all three of its first runs at the same place, the main run at 73.09 ns and both short runs at 33.09 ns. A charge tolerance of 3e-16 C, ten times the fine one, shortens the step on the detector's latch nodes and carried the N = 18 deck with gear and the output loads through its 49.2 ns, at 26708 time points against about 19900 at the step limit alone and 3.9 iterations a time point. Its output period over 17 to 33 ns lay 0.013 ps from the run without it.

In the loop bench at ff with that tolerance (schematic, commit c1ad5e0), the two short runs and both runs whose reference stops went through on their first try, the one whose reference stops high for the first time at ff. The main run stopped at 29.04 ns, 40 ps after a reference edge, and the wrapper names the far master stage again: far_m and far_mu run off while c2 holds the clocked pMOS off, so far_m floats on its 0.12 fF of wire, and c3 swings below ground in the same iterate. The master's storage node is dynamic and its clocks come from 1-fin inverters into 8 to 10 fins of gate, so it is the place to mend next, with the near and far windows measured again. It is not mended here.

In the loop bench of the CI run on commit a19a795 with these changes (schematic), the loop runs took 34.5 s of CPU a period at tt (main run, 29.9 minutes) and 29.4 s at ss, against 21.3 and 20.7 s in the CI run on commit 6e4f2ab with trap and the default tolerance, and the ff main run stopped again at 29.04 ns and ran again at 3e-17 C for over 56 minutes of CPU. The figures moved as well: the settled error from -3.17 to -3.83 ps at tt and from +1.58 to +0.38 ps at ss, model_error from 19.9 to 31.8 % at tt and from 64.4 to 81.6 % at ss, and the spur's gap to the formula at ss from 0.85 to 4.25 dB. Which of gear, the tolerance and the output loads moved them was not run apart. ref_loss at tt and ff read 0 stalls in that run and in the loop bench at ff on commit c1ad5e0.

The gear trial was not kept: it cost more CPU than the reruns it saved.

Fix: every deck that the project writes loads the kit's BSIM-CMG through `osdi/bsimcmg_bounded.c`, which passes each call to the kit's library and clips the node voltages that an evaluation sees to 1.5 V either way, twice the highest supply. A clipped evaluation is reported to ngspice as limited, so it never ends a Newton solve, and a deck whose solution lies beyond the bound fails (tests/test_bounded_model.py holds both cases and an inverter chain whose every edge and time point equal those with the kit's library). An iterate that runs off is carried into the retry at the bound and no further, and the retry converges. The loop runs take a 50th of the ring period as their step limit again (6.67, 5.00 and 4.44 ps at N = 12, 16 and 18), the charge tolerance stays at its default, and the rerun at 3e-17 C stays as a fallback that no run took.

In the loop bench (`signoff sim signoff/mdll.toml loop` on commit a17781c, schematic, each corner run alone on a machine shared with one CI run) every run went through on its first try at every corner, the ff runs and the run whose reference stops high at ff included. The CI run on commit c9b5687 gives the same benches at 2.5 ps under the load of a whole run.

| Corner | main run, 2.5 ps | main run, bounded | loop bench, 2.5 ps | loop bench, bounded |
|---|---|---|---|---|
| tt | 26.9 s a period, 23.3 min | 17.2 s a period, 14.9 min | 50.3 min | 34.8 min |
| ss | 25.2 s a period, 21.9 min | 13.0 s a period, 11.3 min | 48.3 min | 28.0 min |
| ff | 47.8 s a period, 41.4 min after a stopped try | 25.5 s a period, 22.1 min | 86.5 min | 47.3 min |

In the CI run on commit 20dc013 the loop bench took 35.1, 32.9 and 51.8 minutes at tt, ss and ff, with the same figures, and no run of the loop, model, detector-pump or logic benches stopped. The detector-pump bench at ff, -40 C took 336 s against 644 s, its reruns gone, and the whole `.ci/run` took 228 minutes of CPU and 2547 s of wall time against 287 minutes and 3697 s.

The loop figures moved little at tt and ff: settled error -3.11 against -3.17 ps at tt and -5.71 against -6.29 ps at ff, spur -38.7 against -38.5 dBc at tt and -32.3 against -32.4 dBc at ff, and ref_loss read 0 stalls at every corner, at ff for the first time. The model agreement moved from 19.9 to 21.5 % at tt and from 5.7 to 5.0 % at ff. At ss the transistor loop's g rose from 0.183 to 0.213, so model_error went from 64.4 to 87.3 %, and the select margin fell from 16.57 to 15.13 %. The next entry gives the cause of the change at ss.

## Closed loop: the loop gain at ss follows the step
At 50 steps a ring cycle the main run at ss settles with g = 0.213 against 0.183 at 2.5 ps (loop bench at ss on commit a17781c against the CI run on commit c9b5687, schematic), while tt moved from 0.144 to 0.138 and ff from 0.143 to 0.121. The model fit's ring already carries the ring's slowing with the step, but not the comparison's charge. The charge bench's deck at ss and vdd/2 shows where the step acts: at the bench's 2 ps limit a comparison near the zero carries 1.76 times the held current's charge per ps of skew, and at a 5 ps limit the up pulse at the pump's switch gates does not reach 0.8 vdd in one of the comparisons, so the bench stops before its figures (`benches/charge.py` with pfdcp.MAX_STEP set to 5 ps, mid level only). The later latch's short pulses, which "Detector: the later pulse is cut short near the zero" describes, span only a few time points at 5 ps, so the charge of a comparison near the zero is likely to follow the step. The charge per ps at 5 ps was not measured. Not fixed: the detector's pulse gain is open work (pending rows bandwidth and model_agreement), and the loop runs keep their 50 steps a cycle because the CPU budget needs them.

## Model bench: a start that gave up passed lock_time
With C_ctrl entered as 10 pF, the gain calibration failed at every N and the logic set cal_fail at about 2.56 µs. The cold start stopped waiting there and printed that span as a lower bound of its lock time, so lock_time read 2.56 µs and passed (model bench at tt, schematic fit, on a patched copy). A start that raises cal_fail now runs to the end of its 2000-period window, so it prints 9.2 µs and the row fails, as it did in the CI run on commit 9794a39.

## Detector-pump bench: a fine rerun finds no operating point
In the same CI run, one seed at tt, -40 C (seed 11) stopped in the 1 ps rerun of its high-vctrl transient, whose initial time point found no operating point ("timestep too small", initial timepoint), so static_phase has no figure at tt, -40 C in that run. It is the first such stop in this bench and came with the rebuilt detector. Fixed with the bounded model of "Closed loop: the iterate that runs off": in the CI run on commit 20dc013 no run of the bench stopped, and static_phase at tt, -40 C reads 8.68 ps.

## Closed loop: behavioural settling run no faster
A settling run with a behavioural ring and dividers (B-source stages and XSPICE counters) around the transistor detector and pump took as long as the transistor run: half the devices, but 8.5 iterations a time point against 3.7, from the switched multiplexer and the digital bridges. A smooth multiplexer stopped in "timestep too small". It was dropped, and its stand-ins were removed from the project.

## Closed loop: the reference-stops-high run stops at ff
At ff, -40 C, the run whose reference stops high stops in "timestep too small" about 4 ns after the stop, at the first select window that finds the reference still high, after singular-matrix warnings at internal nodes of the detector's flip-flops. Tried on that run: 10 Gohm on every node, 1 aF on every node, both together (through once with the reduced flip-flops, stopped in another try), gmin of 1e-10, a pivot tolerance of 1e-18, reltol of 3e-4, the Sparse solver in place of KLU, a 1 ps step (not finished), a 1 kOhm reference source and the extracted flip-flops. None carries it. The bench prints the figures of the runs that ran, so that only the rows that take a failed run go without a figure.

At 2.5 ps throughout and without step corners, with the reference stopping two periods after the restart, the run still stops at ff. In the loop bench at ff on commit f58ab4c (schematic) it stopped in "timestep too small" at 32.74 ns, 15.7 ns after the stop, while the same deck with vctrl started 20 uV lower ran through its 37.2 ns. The stop is the NaN solution of the 5 ps entry, which a 2.5 ps step makes rarer but does not rule out. Fixed with the bounded model of "Closed loop: the iterate that runs off": at 5 ps the run went through its 37.2 ns at ff, and clk_out kept running after the stop (loop bench at ff on commit a17781c, schematic).

## gm/ID tool test: a wall-clock limit on a fixed sweep
The test that compares the drawn delay cell with the tool's choice stopped the tool after 180 s of wall time. A run in a fresh clone took 176 s of CPU on an idle machine and was stopped, although nothing was wrong with it. The tool's run is bounded by its fixed sweep counts, so the test now waits for it to finish and has no time limit of its own.

## Detector: kit flip-flops replaced
The detector's kit flip-flops took 49 ps from RESETN to QN, so up and down overlapped for 77 ps, and with their extracted parasitics they were the largest part of a loop run and the source of most of its singular-matrix warnings. The detector is now built on pulse-set latches of its own with an nMOS reset (88 devices in place of 156), which overlap for 17.8 ps at tt and 24.1 to 25.0 ps at ss. Its latches need a starting point for the operating point at ff, so every deck that takes an operating point sets them to reset with .nodeset.

## Pump: 8 uA steps too coarse
Pump steps of 8 uA moved g by 0.056 a code, so no code came within 0.09 ± 20 %. The pump is now one up and one down source with binary trim legs in the down source's bias, 6 + 2 × code uA, and a balance amplifier that holds the dummy branch at vctrl by trimming the up source, so the sources' own threshold mismatch drops out (51 devices in place of 179).

## Detector: fb edge before the select window at ss
With the first latches of the rebuilt detector, a 22-period run at ss converged to within 0.1 ps and then drifted away by about 1.5 ps a period, while the ring edge at the detector sat 1.2 ps before sel opened. An fb edge that comes before the window is taken when the window opens, so the detector saw the ring late and pumped up. The set pulses were made twice as long and both inputs were given two matched inverters of delay. A second 22-period check at ss still drifted, but more slowly, and the whole CI run then locked at ss with a settled error of +9.7 ps. The window's place is the select counter's, which is open work (select margin).

## Settled error: measure against spur formula at tt
At tt the settled error fell to -0.35 ps after the fb trim, and the measured spur (-61.5 dBc) lay 4.5 dB below what 20 log10(f_out x error) gives (-57.1 dBc), outside the 3 dB of the project's agreement row; at ss and ff the two agree within 0.7 dB. The row was not on the pending list before the CI run, so that run's verdict was SIGNOFF FAIL. The cause is not analysed yet, and the row is listed as missed.

## Detector: fb trim set at one corner
The 0.85 fF capacitor on the detector's fbi node set the nominal zero of the detector and pump at tt, and the zero then reached -6.8 ps at ss and +4.4 ps at ff. It also pulled the detector's own paths apart (ref-to-up 39.9 ps against fb-to-dn 46.4 ps at tt in the leaf deck, 0.8 ps allowed) and widened the up pulse at equal edges to 34.2 ps at ss. What it covered was the pump's switch charge, described in the next entry. The capacitor is removed.

## Pump: switch charge follows the timing of up against upb
Each steering switch is a transmission gate whose halves take up and upb. Gate charge coupled into sp or sn goes to vctrl or to vdum depending on which half switches first, so with 8-fin switches a 1 ps lag of upb behind up moved about 44 aC a comparison into vctrl, 7 ps at 6 uA. The detector's pass-gate and inverter complements never cross exactly together, and they cost 26 to 30 aC a pulse. The switches now have 4 fins in the nMOS half and 5 in the pMOS half (about 17 aC for the same lag), and a 3+3 cross pair holds each complement pair together. With 2-fin pairs the nominal zero was +1.8 to +2.2 ps at vctrl = 0.2 V at every corner, and with 4-fin pairs it reached -2.3 ps at ss and vdd - 0.2 V in a single-comparison run of the bench's deck. The 3-fin pairs keep it nearest to zero over the three corners.

## Pump: 4-fin pMOS halves short of headroom
With 4 fins in both halves, the up/down difference at code 15 and vdd - 0.2 V was -3.18 % at ff, 125 C and -2.34 % at ss, 125 C (-1.62 % and -1.16 % with 8 fins), because near vdd - 0.2 V the pMOS half carries the current alone. Five fins in the pMOS halves give -2.33 % and -1.75 %, and six fins moved the nominal zero at vdd - 0.2 V by a further -0.2 to -0.4 ps. The 20-seed spread at code 15 there is 7.5 % at ff, 125 C, against 5.1 % with 8 fins, and neither meets 4 %. At code 0 it is unchanged.

## Pump: output conductance took the balance offset at vdd - 0.2 V
With junction geometry on every device (commit 23d6383) row pump_match read 7.68, 6.82 and 9.69 % at tt, ss and ff at 125 C, at code 15 and vdd - 0.2 V, and 3.35 to 3.82 % at -40 C (pump bench, signoff sim, schematic). Taken apart one device at a time at tt, 125 C, the balance amplifier's devices carried 1.49 % of the 1.72 % sigma and the switches 0.83 %. The amplifier holds vdum at vctrl plus its offset, and the up source, under a 5-fin pMOS half that dropped about 0.13 V at 51 uA, had too little headroom to hold its current against that offset. The sources were cascoded, the pMOS up halves and nMOS down halves widened, the amplifier's devices doubled and the trim device enlarged so that vadj sits near vbp (Pump match attempts, attempt 1).

## Pump: switch-event charge against the balance offset
`benches/offset_charge.py` (`make offset-charge`) drives one 20 ps up pulse, one down pulse and both together at code 0 with vctrl held, and moves an offset source in series with the amplifier's vctrl inputs to 0 and plus or minus the offset sigma that one-device shifts give. On the netlists of commit 23d6383 at tt it read 18.2 to 20.1 aC a sigma for a comparison (up 7.1 to 7.9 aC, down 11.1 to 12.2 aC), from 4.0 mV of offset sigma on an effective 4.5 to 5.0 fF, against the plan's 1.6 aC. The cascodes took the source drains off the switched nodes, but the switch halves widened for headroom at code 15 and the cascodes' own drains took their place, so the effective capacitance fell only to 3.8 to 4.4 fF, and with 2.9 mV of offset sigma the charge is 11.1 to 12.7 aC (offset charge deck, tt, commit a836cf3). Not fixed. A pMOS-only up switch gave 0.26 fF at vctrl 0.2 V, because the pMOS then runs saturated and holds spc still, but its 20 ps pulse carried 33 aC instead of about 120 aC, since it turns on only near the bottom of upb's swing, so both halves of every switch were kept. Swapping the amplifier's inputs every reference period, the other fix of the plan, needs a clock in the pump and is not built.

## Pump: balance loop rang with cascoded sources
With the sources cascoded, vdum has almost no DC conductance, so the balance loop (amplifier into Cadj, then the trim device into vdum) holds two near-integrators. A 20 mV step of vctrl at ss, 125 C, code 0 overshot from -20 to +9.5 mV and rang with Cadj = 1 pF, while the pump before the change overshot to +1.3 mV. A 100 k resistor in series with Cadj overshot to +12.7 mV and 300 k oscillated. Cadj = 4 pF slows the crossover and overshoots to about +2 mV at ss, 125 C, but +8 mV at ff, -40 C, code 0 (step runs on the pump and its bias alone, outside the project's benches).

## Pump: cascoded down source lost current
The down cascode holds the source's drain 0.07 to 0.15 V over vss, where the 20 nm source gives up to 20 % less current than at the 0.34 V it saw before (DIBL), so code 0 fell from 5.94 to 4.73 uA at tt and code 15 from 36.4 to 32.2 uA. A vcn diode of 1 fin gave too little margin at code 0 and too much at code 15 (0.61 V, which left the cascode in triode at vdd/2). The vcn diode has 4 fins fed with the whole down current, and Nn_src, Nn_copy and Np_base were enlarged to 105, 105 and 23 fins, which restores 5.90 and 36.2 uA (leaf deck, tt).

## Pump: wider switch halves spread the nominal zero over vctrl
With the switches' pMOS up halves at 10 fins and nMOS down halves at 8 fins, the detector-pump zero at tt read 3.36 / 2.47 / -1.30 ps at vctrl 0.2 V, vdd/2 and vdd - 0.2 V, against 3.42 / 1.17 / -0.25 ps before (pfdcp_nominal bench, signoff sim on commits a836cf3 and 23d6383, schematic). The worst zero held, but its spread over vctrl grew by 1 ps. The wider halves move more gate and channel charge at each edge, and at code 0 the offset charge deck's comparison at zero skew moved from about +80 to +150 aC. Not fixed.

## Pump bench: operating point at ss, -40 C
With the cascoded pump, the held decks of seeds 3, 4 and 5 at ss, -40 C stopped with "Transient op failed, timestep too small" after gmin and source stepping failed, at code 0 and vdd/2 and at code 15. Every node of the pump then has only cascoded or switched paths near vdum, and a shunt of 1 pS on every node still failed at code 15. The held deck sets rshunt = 1e10, which lets source stepping converge and moves a held current of at least 2 uA by under 0.1 nA.

The offset charge deck at ff, -40 C, code 0 and vctrl 0.2 V still stopped on its operating point without mismatch, with the same shunt, so the cascoded pump's operating point at -40 C is fragile. The detector-pump, model and loop benches were not run at the cold corners with this pump. Not fixed.

## Pump bench: a long hold read a mismatch that a pulse does not see
The first pump bench took the up and down currents as the fit's slope runs do, with vctrl floating on the pump's own capacitance and the slope taken from 0.3 to 1.1 ns after the switch. At code 15 vctrl moved by about 60 mV in that time and took the headroom at the rails, so the nominal difference read -22.8 % at ff, 125 C and vdd - 0.2 V. With vctrl held by a source and the same window, ff, -40 C still read 10.3 % over 20 seeds at code 0, against 3.0 % in the pump's leaf deck, which takes the current over the first 0.28 ns of a 0.4 ns pulse. The balance amplifier keeps the dummy branch at vctrl only while both currents flow through it, so over a long hold its output moves, and the up source moves with it. A comparison's pulses last tens of ps. Fix: the bench holds vctrl with a source and takes the current from 0.1 to 0.38 ns after the switch, and ff, -40 C then reads 3.5 % and code 0 there 3.0 to 3.3 % (`signoff sim signoff/mdll.toml pump --corner ff` on commit 898f13f, schematic). A 2 ps step limit gave the same figures within 0.05 % at twice the CPU of 10 ps.

## Detector: zero moves with vctrl through the multiplexer
The multiplexer's out_p rises only when its ring_n input has fallen far enough, and ring_n falls through the delay cell's starved footer. At tt its delay from ring_p grows from 11.9 to 14.2 ps as vctrl falls from vdd - 0.2 V to 0.2 V, while its delay from ref_p stays at 11.35 ps and the detector's fb input, which sees only ring_p, moves by 0.5 ps. About 2 ps of the nominal zero's movement over vctrl comes from this. Tried on the detector's ref and fb inputs, always matched: 3+1 and 1+3 fins, an nMOS stack of up to four devices, a diode-connected nMOS under the input nMOS and Schmitt-trigger inputs. The first two took under 0.3 ps off the movement. The last two took 0.4 to 1.0 ps off at tt, but at ss they lost the linear relation of charge to skew and the zero reached -2.7 ps or worse. Not fixed.

The detector now compares the edges as they leave two replicas of the multiplexer, one held on the reference and one on the ring, each loaded as mux_p/mux_n and followed by a d2s stage (guide "Detector inputs"). The loop's settled error went from -1.84 to -0.90 ps at tt and from +5.67 to -0.20 ps at ss, and the spur from -42.7 to -48.9 dBc at tt and from -33.4 to -58.1 dBc at ss (CI run on commit 2e20157 before; loop bench on commit 1bcf1f4 at tt and 2839b3a at ss after, schematic, with d2s added to the configuration's cell lists). ff was not run, and neither was the detector-pump bench with the replicas.

## Detector: the later pulse is cut short near the zero
A comparison within about 5 ps of the zero carries 1.28 to 1.51 times the held trim-0 current's charge per ps of skew at tt, 1.55 to 1.76 at ss and 1.30 to 1.45 at ff (charge bench, `make charge`, schematic, vctrl 0.2 V, vdd/2 and vdd - 0.2 V). The gain calibration's sel-wide pulses carry the held current, so the trim that it picks for g = 0.09 gives g of about 0.16 in MDLL mode, and the model bench at tt reads 6.85 to 6.90 MHz at vdd/2.

The charge bench takes the detector and the pump apart. In the whole deck each ps of up-minus-down width at the pump's switch gates carries 0.92 to 1.10 times the held current. The pump alone gives 0.97 to 1.08 when it is driven by ideal trapezoids of the widths and edges that the detector gave, and the detector's own gate waveforms replayed into it give the whole deck's charge within 1.3 %. Single up and down pulses of 20, 30, 60 and 130 ps add 0.95 to 1.02 times the held current per ps of width (1.09 to 1.11 from the 20 to the 30 ps down pulse at ss, vdd/2 and vdd - 0.2 V). The detector's width difference, however, moves 1.36 to 1.60 ps per ps of skew near the zero and 0.96 to 1.06 ps per ps at 20 to 40 ps. The excess is the detector's.

The pulse of the latch that is set second is cut short, because the reset follows it within a few gate delays and its nodes have not settled when the reset begins. At tt and vdd/2, with the reference 39 ps late, the later ref_q had reached 0.61 to 0.65 V, up_n was still at 75 mV and up_d at 80 mV, while every node of the earlier latch sat at its rail. The later latch's nodes return from part way, so its pulse ends 2 to 4 ps before the earlier one's (tt). Far from the zero this is a fixed offset, but across the zero the earlier pulse changes sides, and the difference between the widths changes by 4 to 6 ps more than the skew. At ff the later ref_q or fb_q reaches only 0.53 V against 0.64 V for the earlier one (vdd 0.735 V), so most of what is left after faster stages lies in the latches themselves.

Not fixed. Larger devices in the up_n and dn_n gates, the pass gates, the complement inverters and the reset nMOS took the charge per ps down to 1.03 to 1.14 of the held current, but the sizes that did so also moved the near and far windows (near from -12.5 to +17.5 ps at tt, with far set again below -12.5 ps on the fb-early side, against -21.3 to +21.3 ps), and the model's detector fit stops on them. Keeping the reset gate's pMOS at 8 fins holds far near -30 and +32.5 ps at tt, but the pulses become shorter and the charge per ps at vdd/2 rises to 1.21 to 1.31 again. A longer reset lets every node settle (1.07 at tt, vdd/2 through two more inverters before the reset nMOS), but the later pulse is then 35 ps wide at tt, beyond the 25 ps of overlap that the detector may have at ss. The detector is unchanged, and the sizes tried are recorded in the pulse gain attempts.

## Temperature ramp: trim not followed after lock
In the logic bench, a part locked at -40 C and warmed to 125 C keeps its trim, while the ring's gain falls with temperature at an almost constant vctrl (0.35 to 0.39 V). g falls below 0.05 between about 67 C and 76 C and reaches about 0.04 at 125 C, yet vmon never trips, so nothing recalibrates. The case fails and stays in the bench as a listed miss. A pump current that rises with temperature as the ring's gain falls, or a retrim while locked, would hold g. Note that the model holds one pump table, fitted at 25 C, so the pump's own change with temperature is not in this case.

## Settled error against the nominal zero of the detector and pump
The loop's settled error and the nominal zero of the detector-pump bench at the same corner should agree within 1 ps, and in the CI run of this build they did not. The settled error was -3.2 ps at tt, +1.3 ps at ss and -6.4 ps at ff, where the bench's nominal zeros at vdd/2 were +0.85, -0.49 and +1.37 ps (the loop locks near vdd/2 at every corner). The two differ by about 4 ps at tt, 2 ps at ss and 8 ps at ff. The bench drives the detector's fb input from replica delay cells and a window of its own, while in the loop the select counter's window and the ring's own loads are in place, and the settled error is taken from clk_out. Which of these makes the difference has not been run apart yet.

With the detector behind the replicas the settled error is -0.90 ps at tt and -0.20 ps at ss (see "Detector: zero moves with vctrl through the multiplexer"). The detector-pump bench has not been run with the replicas, so the agreement is not known.

## Detector: near window closed on the early side at ff
The model's detector run at ff (schematic, pfd with the bias and pump, 21 comparisons from -50 to +50 ps) showed near high only for fb 0 to +12.5 ps late, and far beyond 12.5 ps either side. At ss near stayed high out to +50 ps late and far never rose. At ff the loop settles at or just below zero skew, so near was not high for 64 periods in a row, and in the model bench no cold start at ff raised lock within 9.2 us.

The window was the difference of two long delays that scale apart. Near was the level of the node arrived, which a 1-fin pMOS charged into 3 fF from the first edge, taken by a latch that stayed open for the whole reset pulse and closed as rst fell. The capacitor follows cscale and the reset pulse follows the gates. The nMOS stack of arrived also charged its middle node when up_n fell first, which moved the window towards fb late. Because the latch drove the near output itself and could not swing it within the pulse, a comparison near either end also kept the previous result.

The capacitor, arrived and pending are replaced by a delay line of gates. The node first rises on the earlier of up_n and dn_n through two nMOS stacks in opposite order, so both inputs see the same load and delay, and near and far are each taken by a master-slave pair. The master follows its tap (two stages after first for near, four for far) until rst_n falls, one gate after rst rises, and c3, rst_n delayed by two gates, keeps it shut until the slave has closed. A buffer keeps the slave's gate coupling off the held master node, and the slave, open while rst is high, settles within the rest of the reset pulse. rst carries the same devices as before, and up_n and dn_n one more 1-fin nMOS gate each. The detector has 132 devices in place of 104.

The window is a gate delay, so it still scales with the corner, by about 2.1 times from ff at -40 C to ss at 125 C. A delay from replica ring stages would follow the ring period instead, but it needs the band code and vctrl at the detector (seven more ports and a cell with its bank), and the model holds one window for every N. The model's detector deck now steps by 2.5 ps out to 60 ps. With 1 ps steps in that deck, the ends of every near window lie within 1.2 ps of each other at tt, ss and ff at both temperature ends, and those of every far window within 1 ps except at ss, 125 C, as the table below gives. There rst rises about 1.5 ps sooner when the reference edge comes second, because up_n drives the pMOS next to rst in the reset gate's stack, and a comparison within about 2 ps of an end can still follow the previous result, because the held master node is not regenerated. A single fb-early comparison after a near one therefore needs about 51 ps to raise far, against 45.5 ps for fb late, while the model's deck, whose skews rise from -60 ps, reads far beyond -46.2 and +46.2 ps. In the model bench (schematic) every cold start now locks, within 1.956 to 1.980 us at tt, 1.920 to 1.936 us at ss and 1.984 to 1.988 us at ff. The nominal zero of the detector and pump (pfdcp_nominal bench, schematic) moves by at most 0.08 ps at tt, ss and ff. The up and down pulses at equal edges are up to 0.5 ps shorter, and the paths from ref and fb to up and dn 0.4 to 0.65 ps longer on both sides alike (leaf deck at tt, ss and ff).

| Corner | Near, fb early / late | Far, fb early / late |
|---|---|---|
| tt, 25 C | -21.5 / +20.5 ps | -30.5 / +30.5 ps |
| tt, -40 C / 125 C | -19.5 / +19.5 ps, -23.5 / +22.5 ps | -28.5 / +27.5 ps, -33.5 / +32.5 ps |
| ss, 125 C / -40 C | -31.5 / +30.5 ps, -26.5 / +25.5 ps | about -51 / +45.5 ps, -37.5 / +37.5 ps |
| ff, -40 C / 125 C | -15.7 / +14.5 ps, -17.6 / +17.6 ps | -22.4 / +21.4 ps, -26.5 / +25.5 ps |

The table comes from the model's detector deck with the schematic pfd, bias and pump, skews rising in 1 ps steps near the ends, at each corner's supply. The far end at ss, 125 C for fb early was taken from single comparisons after a near one.

## Model agreement: release, lock bands and far comparisons
In the CI run on commit 3ba2cba, model_agreement read 22.5 % at tt, 64.2 % at ss and 58.8 % at ff. The loop's waveforms (schematic, main runs) gave five causes, none of them a saturation of the detector: the ring's edge lay inside sel in every period, 17 to 27 ps after sel rose at tt and ff.

- At ff the ring's Nth edge came 110 to 121 ps before the reference edge in the first four periods, later than the select counter's release, which lets msel fall 0.35 ring period after that edge. The ring restarted from the release, 21 to 34 ps before the reference, and that part of the error was carried into the next period, so the error grew before it settled. The model had a release of 0.65 ring period set by hand and took every restart as exact.
- The band law missed the unmeasured bands that the loop uses by up to 1.4 % (band 3 at ss), which put the model's lock point several mV from the core's and its first error at −19.5 ps against −65.3 ps at ss. The ramps' ring, with a tap buffer on every tap, also ran 0.1 % slower than the core's.
- The core's ring edge after an injected edge comes 8 to 9 ps earlier than a full ring period, which moves the lock point by about 0.2 % of frequency.
- The supply's rise at the start lifts vctrl by 0.3 to 1.0 mV above its preset, and ngspice's step limit slows the ring by 0.07 % at 2.5 ps and 0.31 % at 5 ps against 1 ps (tt, band 14).
- A comparison carries the pulse gain only within about 5 ps of the zero. Farther out each ps carries 1.06 to 1.14 times the held current, and at ff the loop moved vctrl by 12 to 13 µV per ps of error where the model gave 17.

The fit now runs the lock band of every N, a select run (ring, select counter and reference buffer) for the release, the select skew, both leads and the ring's period with the core's loads, two short ring runs for the step slowing, and two more comparisons in each pulse-gain run for the far gain. `model.compare` starts the model from vctrl at the first reference edge and moves its ring to the run's step limit. From the saved runs of that CI run the figure is 19.3 % at tt, 86.8 % at ss and 6.2 % at ff. At tt the core's comparisons carry 5 to 50 % more charge per ps than the comparison deck at the same trim, and at ss about 50 % more. The pfd, bias and pump alone, driven with the core's own detector inputs, give the deck's charge, so the extra charge is taken from vctrl by something else in the core during the down pulse. Not fixed: no block run covers it yet.

## Model fit: the local run had no select counter flip-flop
`make model` stopped in its select run with "unknown subckt" for the select counter's flip-flop, because the fit built its local cell netlist from a list of blocks without tspc_dff. Under signoff the fit takes the bench's netlist, which holds every cell, so only the local run failed. The fit's block list now holds tspc_dff, and the local fit at tt ran to its end (5.3 minutes of ngspice CPU).

## Model: a count window lost ring edges
After the logic's mode-change repairs, the logic bench's reference_loss_low case ended its relock in cal_fail at tt, because the acquisition check counted 1004 where the ring made 1024. The model moves the ring's phase to each event's time and then sets it to the event's phase exactly. A step that stopped a rounding error short of an event on a whole cycle (the Nth edge, where the select counter's origin restarts) left that cycle uncounted, so a 64-period count could read up to about 20 low. The model now counts the cycles between the step's end and the event's phase when it lands on it. A model test forces every step to stop 2e-12 cycles short and requires the free ring's 64-period count to equal its frequency times the window within one (646 against 689 before the fix), and the case passed against the model fitted at tt.

## Model bench: a start without lock voided the lock time
With the jitter estimate taken at the trim that the logic chose at N = 16, the model bench stopped with an error when that cold start did not lock. In the CI run on commit 6e4f2ab the fault `fault_control_cap` (C_ctrl entered as 10 pF) then gave lock_time no figure at any corner, because a bench that exits with an error gives no figures, so the fault could not turn its row. The bench now prints every lock time and bandwidth, says that the estimate has no trim, and leaves jitter_ps unprinted, so only the jitter row goes without a figure and fails, while lock_time fails on its own figure.

## Ring: junction capacitance
Once every device carried its junction geometry, band 0's centre at ss fell from 5.20 GHz to 4.261 GHz, under the specification's 4.68 GHz. The cell's own drain junctions and the open band bank's switch junctions added about 0.67 fF to a node of 4.07 fF at tt, and the gm/ID tool could not see it, because it added cjdt to cdd, which already holds it, and loaded its nodes with a fixed 1 fF for the bank. The tool now counts cdd alone for the drains and loads each node with the open bank's series load. With its target raised to 7.4 GHz for the five-stage ring at tt, it chose a lighter starve and a larger cell (10 and 9 inverter fins, pairs of 4 and 4, a 16-fin footer and a 3-fin bypass). The bank unit grew from 0.21 to 0.31 fF, so band 63 stays under 2.88 GHz at ff. A first bank with fewer switch fins (5 on b5) met the row but made band 32 5.4 % faster than band 31 at ss, so every switch now has about the same R_on C (2.3 to 4.2 ps at tt).

| Row | tt before / after | ss before / after | ff before / after |
|---|---|---|---|
| range_low | 1.239 / 1.215 GHz | 0.776 / 0.757 GHz | 2.043 / 2.026 GHz |
| range_high | 7.333 / 8.579 GHz | 4.960 / 5.868 GHz | 10.49 / 12.13 GHz |
| band_overlap | 92.1 / 91.4 % | 87.8 / 83.5 % | 96.0 / 95.3 % |
| band_center_low | 1.568 / 1.580 GHz | 0.961 / 0.958 GHz | 2.656 / 2.713 GHz |
| band_center_high | 6.086 / 7.437 GHz | 4.261 / 5.216 GHz | 8.624 / 10.49 GHz |
| drift_tracking | 44.5 / 46.9 % | 43.2 / 47.1 % | 29.2 / 21.3 % |
| gain_spread | 3.70 / 4.89 | 2.79 / 3.63 | 5.24 / 6.68 |

Before is the ring bench on commit 23d6383, after is the ring bench on commit b405e4b, both by `signoff sim signoff/mdll.toml ring` at each corner on the schematic netlists. gain_spread was already missed and grew, because the lighter starve leaves less gain near vdd - 0.2 V. A ring bench run took 15.4 (ss), 17.5 (tt) and 21.4 (ff) minutes of ngspice CPU with three runs sharing the machine, and the earlier cell took 13.9 minutes at ss.

## Junctions: every row before and after
With junction geometry on every device, the resized ring and bank and the cascoded pump, the whole signoff run moved every row that the ring's speed, the detector's delays or the pump's nodes touch. The select margin fell at every corner, the nominal zero of the detector and pump nearly doubled, and the settled error at ss moved from +1.5 to +5.7 ps. No run has yet taken these three apart, so their causes are not known. The likely ones are the select margin's earlier cause (fixed gates in the select path against a lead that scales with the period) and the multiplexer's vctrl-dependent ring path. The cascoded pump found no operating point at -40 C with vctrl held in some seeds of the detector-pump bench, with or without the detector latches' nodeset, so static_phase had no figure at tt and ss, -40 C. The first iteration from the nodeset ends in NaN on every node in those seeds. A run whose operating point fails now goes again with 1 Gohm from every node in place of 10 Gohm, then also without the nodeset, then also from gmin stepping, and the idle pump's current is taken with the same shunt. Leaving out the nodeset should move no figure, because pfd_en keeps the latches in reset for the first 0.1 ns, though no run has compared the two on one seed.

| Row | tt before / after | ss before / after | ff before / after |
|---|---|---|---|
| range_low | 1.277 / 1.215 GHz | 0.797 / 0.757 GHz | 2.117 / 2.026 GHz |
| range_high | 9.005 / 8.579 GHz | 6.086 / 5.868 GHz | 12.81 / 12.13 GHz |
| band_overlap | 92.5 / 91.4 % | 85.8 / 83.5 % | 96.0 / 95.3 % |
| band_center_low | 1.619 / 1.580 GHz | 0.988 / 0.958 GHz | 2.757 / 2.713 GHz |
| band_center_high | 7.423 / 7.437 GHz | 5.202 / 5.216 GHz | 10.45 / 10.49 GHz |
| drift_tracking | 44.8 / 46.9 % | 49.6 / 47.1 % | 30.0 / 21.3 % |
| gain_spread | 3.72 / 4.89 | 2.79 / 3.63 | 5.26 / 6.68 |
| bandwidth | 0.62 to 6.76 / 0.92 to 6.49 MHz | 1.87 to 7.25 / 1.74 to 10.31 MHz | 0.26 to 6.61 / 0.27 to 7.98 MHz |
| lock_time | 1.95 to 2.00 / 1.95 to 1.97 µs | 1.93 to 1.96 / 1.92 to 1.98 µs | 2.00 to 2.01 / 1.97 to 2.00 µs |
| jitter (estimate) | 0.31 / 0.54 ps | 0.42 / 0.45 ps | 0.24 / 0.66 ps |
| lock_corners, edge_count, ref_loss | 1, 0, 0 / 1, 0, 0 | 1, 0, 0 / 1, 0, 0 | 1, 0, 0 / 1, 0, 0 |
| sel_margin | 20.38 / 16.99 % | 15.13 / 10.96 % | 20.06 / 19.94 % |
| spur | -38.7 / -42.7 dBc | -43.5 / -33.4 dBc | -32.3 / -33.7 dBc |
| settled_error | -3.11 / -1.84 ps | +1.46 / +5.67 ps | -5.71 / -5.47 ps |
| spur_agreement | 0.58 / 0.01 dB | 1.17 / 0.46 dB | 0.48 / 0.52 dB |
| power | 0.520 / 0.688 mW | | |
| model_agreement | 21.5 / 20.6 % | 87.3 / 24.5 % | 5.0 / 20.6 % |
| static_phase, -40 / 125 C | 8.7, 6.3 / 12.86, 9.29 ps | 10.5, 8.2 / 17.20, 10.33 ps | 6.6, 4.8 / 9.24, 7.44 ps |
| pfdcp_nominal | 1.32 / 2.34 ps | 2.21 / 4.02 ps | 1.50 / 2.55 ps |
| pump_match, -40 / 125 C | 0.70, 3.03 / 0.70, 3.03 % | 1.11, 2.63 / 1.11, 2.63 % | 1.61, 3.79 / 1.61, 3.79 % |
| logic_bench, lock_flag, logic_reset | 1, 0, 0 / 1, 0, 0 | | |

Before is the CI run on commit 20dc013 (pump_match: the pump bench on commit a836cf3), after is the CI run on commit 2e20157 in a fresh clone with an empty HOME (SIGNOFF OPEN, 1803 s of wall time and 180 minutes of CPU on 8 cores), all on schematic netlists; jitter is an estimate from the ISF and .noise through the model, and the bandwidth, lock time and jitter figures come from the model fitted at each corner. The static_phase figures at tt and ss, -40 C come from `signoff sim signoff/mdll.toml pfdcp --at temp=-40` with the operating point tries of commit 1a44cc8, because the CI run's stopped. The pump's noise is now the largest term of the jitter estimate at tt and ff (0.47 and 0.63 ps of 0.54 and 0.66 ps). The power rose by 0.17 mW, most likely with the larger cell and bank, though no run has split it by block. The short12 deck at tt on commit 23d6383 took 365 s of CPU with junctions and 447 s with the geometry stripped, side by side, so the junctions cost no simulation time.

## Model agreement: the pump starts the loop run unsettled
The transistor loop's first comparisons move vctrl by more per ps of error than any block run: 19.6 µV/ps in the first period at tt (error −91.3 ps) against 7.7 to 11.9 µV/ps from the fifth period on. The earlier entry "Model agreement: release, lock bands and far comparisons" found the detector, bias and pump alone short of the loop's step and suspected the core's other loads on vctrl. Replays of the saved main run at tt (CI run on commit cfd3182, schematic) take the parts apart. Each drives the pfd and the pump at trim 3 with the loop's own ref_clk, out_n and sel, with vctrl free on C_ctrl.

| Replay, first period at tt | vctrl step | against the loop's |
|---|---|---|
| pfd, bias and pump, started from their operating point | −1.069 mV | −1.690 mV |
| the same with the multiplexer, the ring's four cells and the select counter's replica half ring (driven from the loop's out_p, out_n, reference and msel, banks at band 14) and vmon on vctrl | −1.051 mV | −1.690 mV |
| pfd, bias and pump started from rest, as the loop run starts (uic, supply ramp, vctrl preset) | −1.659 mV | −1.690 mV |

From rest, the replay gives the loop's steps within 1.8 % in the first three periods (−1.659, −1.247 and −0.746 mV against −1.690, −1.252 and −0.756 mV). The pump's dummy node vdum then lies 207, 133 and 62 mV below vctrl at the comparisons, because the balance amplifier, with 4 pF on vadj, has not settled in the 12 ns before the first comparison. The loads move the step by under 2 %, which agrees with the fit's comparison deck with and without them. The extra charge in the loop's first periods is therefore an artefact of the run's start, and the model, fitted from operating points, cannot follow it.

Not fixed. The loop deck should start the pump's balance from its operating point (vdum and vadj given with vctrl) or begin its comparisons once the balance has settled, and the row should then be taken again. Started from the loop's vctrl at its fifth period, where vdum has nearly settled, the model fitted at tt with the core's loads still gives g = 0.109 against 0.094 on transistors, so a part of the miss remains after the start. The replay scripts were run from a scratch folder and are not part of the project.

## Ring ISF: kicks carried half their charge
The fit's jitter estimate gave the free ring at tt κ = 5.06e-9 s^0.5 and, with its 0.239 mW, a figure of merit of about -172 dB, 7 dB beyond the -165 dB that a ring oscillator can reach (Abidi, "Phase Noise and Jitter in CMOS Ring Oscillators", IEEE Journal of Solid-State Circuits, 2006). The ring-noise bench, which drives a seeded white current into tap2 of the free ring, measured 2.007 times the κ that tap2's ISF predicted for that current. The ISF deck's kicks were triangles 2 ps wide whose peak was the charge over the width, so each carried 0.1 fC while the shifts were divided by 0.2 fC, and every ISF and κ came out half their size. The estimate also took tap2's ISF for all eight cell outputs and left out the multiplexer, whose outputs have 1.3 to 1.8 times the ISF of the later nodes. Each kick now carries the charge that it is counted with (0.1 fC, checked by a test), and the fit kicks all ten ring nodes at ten phases each and sums every node's own ISF with the `.noise` of its own stage and band bank. At tt κ went from 5.06e-9 to 1.36e-8 s^0.5 (model fit on commit f741ea3), the free ring's L(1 MHz) from -93.8 to -85.3 dBc/Hz and its figure of merit to -163.6 dB with 0.239 mW, within the bound. The model bench's jitter estimate at tt went from 0.54 ps (CI run on commit 2e20157) to 0.68 ps (estimate from the ISF and .noise). `.noise` itself was not low: against 4kT·γ·gm of the same devices it implies γ = 1.0 to 1.8 where the ISF weighs it. Ten phases a node still leave about 15 % of error in one node's ISF, so the ring-noise check at tap2 missed 10 % on commit fd40571 (1.164), and κ moved by up to 10 % between phase sets; twenty phases a node would take about 110 s of ISF CPU at tt.

## Ring ISF at ss: a period that drifts through the kicked run
With the ISF taken at every ring node, the kicked run at ss lasts about 220 ring periods, and the model bench at ss stopped with "the kicks do not move the ring's edges" (shifts of 254 fs rms against a standard error of 71 fs, `signoff sim signoff/mdll.toml model --corner ss` on commit 3a1f78d, schematic). The run's mean period moved from 249.9 ps in its first tenth to 250.1 ps in its last, which a fit with one period for the whole run leaves in its scatter. The fit of the edges now carries a period that drifts straight in time, and the same run gives 2.22 ps/fC rms with the kicks well resolved. The model bench at ss then ran through on commit 556e896. tests/test_model_sources.py holds a kicked ring whose period lengthens by 0.2 ps over 90 periods, which the fit with one period misses.

## Pulse reach at ff: lines with no knee stopped the fit
With the core's loads on vctrl and the loop's 5 ps step, the fit's comparisons at ff gave near and far lines that meet 79 ps on the late side of the zero at vdd - 0.2 V and almost never at 0.2 V, and the fit stopped there, so the model bench at ff had no figure. The far slope is measured from the inner far comparison out, so the reach is now taken to that comparison wherever the lines meet beyond it (9.7 and 15.1 ps at ff), and the log says so. The model bench at ff ran through on commit 3a1f78d (`signoff sim`, schematic), and tests/test_model.py holds the three cases.

## Lock-count fault no longer caught after the calibration charge was fitted
Once the model's calibration pulse carries its fitted 0.76 of Icp T/2, the logic chooses trim 5 at tt, and the model's loop runs at g of about 0.19. The logic bench's reference_step case then tracks its eight 50 ps steps inside the near window, lock never falls, and fault_lock_count, which showed only on that relock, passed through the CI run on commit 556e896 uncaught. The cause is the loop's g above 0.14 (row bandwidth): the calibration reads about half the loop's g because a comparison carries 1.2 to 2.0 times the held current's charge per ps. Not fixed; the fault and the case are listed as open until the trim lands g within 0.05 to 0.14.

## Gain calibration: pulse three quarters of half a ring period
A calibration pulse is as wide as sel, and the gain calibration takes it as Icp T/2. sel was t1b and ws through a NAND gate, so it opened when tap1 fell and closed when tap1 rose. The fit's select run read 0.761 of T/2 at tt, 0.753 at ss and 0.774 at ff (commit 07990be, schematic, N = 16), so the logic read about three quarters of the gain that the loop has at the same trim. At ss, t1b rose 22 ps after a fell, because tap1's fall crosses vdd/2 18 ps after the tap1b rise, and the 1-fin gate then turned sel on 11 ps slower than it turned it off. The same late opening left the ring edge 4 ps ahead of sel at ss.

sel is now held by a small latch that is set on the tap1b rise (a pMOS pulse of a and its delayed complement) and cleared on the tap1 rise (an nMOS pulse from t1b through one inverter and rd4), and ws still gates its output. The keeper's pull-down is cut off while a is low, because a 4-fin set lost to a plain 1-fin keeper at ss. The select run now reads 1.028 at tt (model bench, commit bf13097), 1.021 at ss and 1.027 at ff (the fit's select deck alone at each corner's N = 16 lock band, same commit), and the ring edge comes 14.6 ps after sel opens at ss, against 4 ps before it. The extra load on a delays msel's rise by 0.2 to 1 % of a ring period (select skew +0.025 against +0.015 at tt, +0.085 against +0.083 at ss, +0.002 against -0.005 at ff).

## Detector-pump bench: a faster ring than the loop's
The bench that sets static_phase and pfdcp_nominal drove the detector from delay-cell replicas with no band bank, opened msel and sel through 2-fin inverters and loaded ref_clk with a 2-fin stand-in for vmon. Its ring edges were therefore those of a ring much faster than the loop's, and its nominal zero (2.34, 4.02 and 2.55 ps at tt, ss and ff) did not follow the loop's settled error (-1.84, +5.67 and -5.47 ps, both from the CI run on commit 2e20157). The comparison deck now takes the core's nodes (`pfdcp.CoreNodes`): cell2 ahead of cell3, the band bank at the lock band on every ring node and on the multiplexer's outputs, one tap buffer on each node that the core taps, the core's wire on each node, cell2's input on tap1, msel and mselb from drivers of the select counter's size, sel from tap1's buffer through the select counter's gate and driver, and vmon on ref_clk. ref_p and ref_n already carried the core's loads. The lock band is found by the loop bench's own preset search at each vctrl level and temperature, and pfdcp_nominal now takes the corner's temperature and both ends. The attempts at pfdcp_nominal give the figures of each step.

With these loads the zero grew to 12 to 14 ps at 0.2 V (commit f044887), because the ring path of the multiplexer follows ring_n's starved fall while its reference path does not. In the bench of commit a3d84fc (one band, sel a fixed window) at tt, vdd/2, the multiplexer took ring_p to out_p in 40.1 ps and ref_p in 30.3 ps, and the crossings of out_p and out_n in 29.6 and 24.6 ps, while the detector balanced with ring_p 0.45 ps before ref_p. The bench also reports the zero at the crossing of the multiplexer's outputs and at the crossing of cell1's outputs, where a delay cell sees the edges. At tt, vdd/2 these read 7.27 and 8.58 ps against 9.49 ps at out_p alone (commit bf123bd). The bench still does not give the loop's settled error. In the saved main run of the CI run on commit 2e20157 at ss, sel opens 9.3 ps after out_n rises, so the detector takes the fb edge when the window opens and the settled error follows the select counter's window (row sel_margin), which no comparison deck without the counter can show. At ff sel opens 23.2 ps before out_n, and out_n rises 1.3 ps before ref_p, against 0.7 ps after it at the bench's zero. Note that a positive zero (the ring's edge at the multiplexer output after the injected edge) shortens the injected period, so by the two definitions it goes with a negative settled error. The entry "Settled error against the nominal zero of the detector and pump" above compares them with like signs.

## Detector-pump bench: no down pulse at ss, 0.2 V
With sel made from tap1 as in the select counter, a comparison at ss, 125 C, 0.2 V gave one up pulse and no down pulse (commit 8c7a670). The banks sat on the band that locks at vdd/2, so at 0.2 V the cells ran about 40 % slower than a ring at 4 GHz. tap1 fell 76 ps after ring_p, sel opened 24 ps after the reference edge and stayed open for 34 ps, and the second comparison's fb edge came before it. A loop locked at 0.2 V runs its ring at 4 GHz on a faster band, so the bench now puts the banks, at each vctrl level, on the band that the preset search finds there.

## Detector on the replicas: sel closes before the fb edge is taken
With the detector on the replicas of the multiplexer (pfd_inputs), the detector-pump bench stopped at tt, ss and ff on a comparison at 0.2 V that gave an up pulse and no down pulse, after which up stayed high (commit 49a0e4c, which carries the replicas and d2s in the bench's cells). The replicas put fb_d 51.8 ps behind ring_p at tt, vdd/2, while sel, made as in the select counter, still closes on tap1's rise after the injected edge. At tt, vdd/2 sel closed 24.7 ps after fb_d in a comparison 5 ps early, and the detector took the edge, but 14.5 ps after it in a comparison 5 ps late, and the detector took none, because its sel gate on fb lies behind its input. At ss, 125 C, 0.2 V fb_d came 18.5 ps before sel closed. The core's select counter closes sel the same way. The loop bench with the replicas locked at tt and ss, where the settled error lies within 1 ps of zero (entry "Detector: zero moves with vctrl through the multiplexer"), so the margin is short only for ring edges late at the detector's inputs. Started where fb_d and ref_d rise together (commit 5d8f207), the bench's comparison 5 ps late still gave no down pulse at 0.2 V at tt, 25 C and at ss, 125 C, so at 0.2 V the detector takes no fb edge that reaches its input 5 ps or more after ref_d. sel must stay open until the later replica output has passed the detector's sel gate, and it now does (entry "Select counter: sel timed for the ring edge, not for fb_d"). With sel made from cell2's outputs in place of tap1's, one stage later (a deck edit for this run alone, not committed), every comparison at tt, 25 C gave both pulses, and the zero read +7.00, +7.76 and +3.50 ps at 0.2 V, vdd/2 and vdd - 0.2 V.

## Comparison deck: sel closed before a late ring edge behind the replicas
With the detector on the replicas, the model fit's pulse deck at tt, 0.2 V gave 5 up and 4 down pulses for 5 comparisons, so the loop bench printed no model_error_pct (loop bench at tt, commit 1bcf1f4, schematic). The deck centres sel on ring_p, but the detector now sees the ring edge about 30 ps later, behind the ring replica and its d2s stage, so the fb latch of the comparison 5 ps late was not set before sel closed. The deck's timing run now measures ring_p to fb_d (31.8 ps at tt, vdd/2, band 0) and moves sel by it, and msel stays where it was. The comparison 5 ps late then gives its down pulse, and the model fit at ss ran through (loop bench at ss, commit 2839b3a).

## Loop runs: ring errors between unlike edges after the detector moved
At ss the loop bench read model_agreement 133.7 % with g within 1.1 % of the model's (loop bench at ss, commit 2839b3a, schematic). The loop runs took e[k] as out_n against ref_p at the multiplexer's inputs, which were the detector's inputs until it moved behind the replicas. That pair has unlike edges and now settles at -5.9 ps, while the model settles at its own detector zero (+0.26 ps). e[k] is now taken at the detector's inputs, fb_d against ref_d, and the final errors then agree (-0.32 ps on transistors, +0.26 ps in the model), but model_agreement still read 131.7 % with g within 3.2 % at ss and 137.3 % with g 36.7 % apart at tt (loop bench at ss and tt, commit 68998d0, schematic), so the offset was not the cause of the shape term. The transistor settling starts 58.9 ps early at the detector's inputs. The model's select window and detector are fitted at the multiplexer's inputs, without the replicas' 30 ps, so the model may clip the first comparisons differently; this has not been run apart. Not fixed.

## Replicas: mismatch against the main multiplexer
The error that the replicas leave at the multiplexer output is 3.67 ps at 3 sigma over 20 seeds, against 0.8 ps in the static budget (replicas deck at tt, band 32, vdd/2, commit 1bcf1f4, schematic). The three injmux instances carry 3.16 ps of it and the two d2s stages 2.10 ps. In the main multiplexer the ring path's input devices lead (0.46 and 0.30 ps a sigma), because they turn on as out_p falls slowly through cell4's starved footer, and the ring replica repeats them with their own mismatch. In the d2s stages the input devices Np2 and Nn1 (0.20 to 0.29 ps a sigma each) and the 4-fin nMOS pair (0.09 to 0.21 ps) lead, because they switch on the replicas' slow, band-loaded outputs. Not fixed. Larger input devices lower the sigma only as the square root of their fins, and the multiplexer's ring inputs load cell4, whose outputs set the fastest band at ss. The guide "Detector inputs" gives each leading device's share.

## Spur agreement at ss with a settled error near zero
With the detector on the replicas, the settled error at ss is -0.20 ps, for which 20 log10(f_out × error) gives -61.8 dBc, while the measured first sideband is -58.1 dBc, 3.67 dB apart against at most 3 dB (loop bench at ss, commit 2839b3a, schematic). -58.1 dBc is the sideband of a 0.31 ps sawtooth, so about 0.1 ps of the output's periodic error is not the injected period's. Not run apart yet.

## Select counter: sel timed for the ring edge, not for fb_d
sel opened on the tap1b rise and closed on the tap1 rise, timed for the ring edge at the multiplexer's input. Behind the replicas the detector takes fb_d 47.9 to 58.7 ps after that edge (ff to ss, vdd/2, the tt detector-pump deck run with each corner's models, lock band and level), so sel closed only 15 to 25 ps after fb_d and the detector lost late fb edges (entry "Detector on the replicas: sel closes before the fb edge is taken"). sel is now made in a cell of its own, sc_sel (tap buffers, latch, gate with ws, delay and driver), which the detector-pump deck with the core's nodes instantiates on tap1 and cell1_n as the core does on tap1 and tap1b. Six 1-fin inverters after the gate delay sel's opening by 37.4, 56.7 and 25.8 ps at tt, ss and ff (model fit's select deck). The first of them pulls up through two stacked pMOS, so sel opens about 4 ps later than it closes and keeps its width of half a ring period. The chain hangs after the gate, so no tap carries a new device, and the model fit's select deck reads the same msel figures as before within 1e-7 of a ring period.

A chain of ten inverters (about 56 ps at tt) was tried first. It opened sel 14.5 ps after fb_d at ss, vdd/2 (the tt deck run with the ss models, band and level, not committed), because a gate chain grows 1.5 times from tt to ss, while the replicas' path grows only from 51.8 to 58.7 ps, since the lock band offsets the corner. Six stages leave margin on both sides at every corner and temperature:

| Corner, temperature | sel opens ahead of fb_d | sel closes after fb_d | Calibration pulse over Icp T/2, before / after |
|---|---|---|---|
| tt, 25 C | 41.1 to 55.3 ps | 69.9 to 85.4 ps | 1.028 / 1.014 |
| tt, -40 C | 45.3 to 58.9 ps | 65.4 to 82.0 ps | |
| tt, 125 C | 36.0 to 53.3 ps | 74.2 to 89.3 ps | |
| ss, 125 C | 9.9 to 34.0 ps | 100.4 to 112.5 ps | 1.021 / 0.996 |
| ss, -40 C | 22.9 to 37.0 ps | 88.3 to 102.8 ps | |
| ff, -40 C | 58.2 to 73.4 ps | 51.3 to 69.3 ps | 1.028 / 1.018 |
| ff, 125 C | 53.4 to 67.2 ps | 58.2 to 75.4 ps | |

The sel columns span both comparisons of the pair around the zero at 0.2 V, vdd/2 and vdd - 0.2 V, from the decks of the pfdcp_nominal bench on commit b87c499 (schematic) run again with sel saved. Every comparison gave one up and one down pulse. At vdd - 0.2 V at ss, 125 C and at tt, 125 C one comparison also showed a sel pulse of 11 to 13 ps about 150 ps before its window. It starts one chain delay after the deck's ws rises, so the latch was still open from the driven edge one ring period earlier. The deck's ws is a fixed window 187.5 ps ahead of each compared edge, while the core's ws rises after tap2, one stage after the tap1 rise that closes the latch. The pulse held no fb_d edge. The core was not run. The calibration pulse is the model fit's select deck (`select_timing` in the fit) run on its own at band 14, 4 and 35 and vctrl 0.350, 0.348 and 0.369 V, before and after the change.

## Model fit: select run without the detector's replicas at ff
In the CI run on commit bf0823a the model bench at ff stopped with "the reference edge of window 0 is outside it". The fit's select deck still loaded out_n with a tap buffer, while the core now carries the ring replica of the multiplexer on out_n and out_p, so its ring ran at 244.6 ps against the 249.5 ps of the ring table's deck at band 35 and 0.369 V. Over 16 periods the Nth edge came about 90 ps ahead of the reference, and the select counter's release closed the window 150 ps after it opened, before the reference arrived. The select deck now instantiates pfd_inputs on ref_p, ref_n, out_p and out_n as the core does. The same run at ff, -40 C then reads a ring period of 249.4 ps, msel 0.244 ring periods ahead of the ring edge and a calibration pulse of 1.020 of Icp T/2 (select deck alone on commit 8be3431, schematic).

## Model agreement after the detector moved behind the replicas
With the detector on the replicas, model_agreement read 132.2 % at tt and 124.7 % at ss (CI run on commit bf0823a), against 26.2 and 25.0 % before. The loop runs take e[k] at the detector's inputs, and the final errors of model and transistors agree, but the transistor settling starts about 59 ps early. The model's select window and detector are fitted without the replicas' 48 to 59 ps, which is the likely cause. It has not been run apart, and a change to the model would be the fifth attempt at the row. Once the fit's select deck carried the replicas (commit 8be3431, made for the ff stop above), the row read 28.0, 9.4 and 40.6 % at tt, ss and ff in the CI run on commit fa190b5, so the select deck's ring without the replicas' load was the main part of the cause. What remains at tt and ff is the gain term: g on transistors 1.3 and 1.4 times the model's.

## Detector-pump bench: the reference path's first edge from the operating point
The bench's nominal zero at vdd/2 read +6.27 ps at out_p (tt, 25 C) while the loop's settled error in the same CI run read -1.25 ps (commit bf0823a). To take the parts apart, the loop bench's main deck at tt from that CI run was run again with the multiplexer's outputs saved, and the bench's vdd/2 deck from the same run with the replicas' outputs saved. At the detector's inputs the two agree within 1 ps: the loop settles with fb_d 1.37 ps after ref_d, and the bench's line through its two comparisons reaches zero charge with fb_d 2.38 ps after ref_d. The gap lay in the bench's path from out_p to the detector's inputs, which differed between its two comparisons. The reference replica's output crossed 28.46 ps after ref_p in the first comparison and 25.15 ps in the second, and ref_d rose 47.40 and 43.10 ps after ref_p, while the loop reads 43.13 ps at every period. ref_p and ref_n had the same edges in both comparisons to 0.1 ps, and the same deck at a 0.5 ps step limit and reltol 1e-4 gave 28.50 and 25.19 ps, so neither the input nor the step made it. With one more reference pulse early in the run, the first comparison read 25.18 ps: the first comparison was the reference path's first edge from the operating point, so the line through the pair mixed two path delays. Fixed in the bench: with the core's nodes, a short reference pulse now runs at the start while the detector is held in reset, and the detector is enabled at 0.4 ns, after that pulse's ref_d has fallen. The zero at vdd/2 then reads +3.82 ps at tt, 25 C (`signoff sim signoff/mdll.toml pfdcp_nominal --corner tt`, schematic; the Nominal zero attempts give every level and corner).

About 2 ps of the gap to the loop remains. In the bench, cell4's out_p falls 6.9 ps after its out_n rises against 2.6 ps in the loop, because the bench drives cell2 from inverters rather than from cell1, and the multiplexer's ring path reads 41.2 ps against 38.5 ps. The detector's zero at its inputs differs by about 1 ps. Neither has been mended.

## Spur agreement at ff: the output buffer at a 5 ps step
At ff the spur at clk_out and 20 log10(f_out × settled error) were 3.02 dB apart (CI run on commit bf0823a: -47.93 against -50.94 dBc at a settled error of -0.71 ps). The mean pattern of clk_out's 16 periods over the settled reference periods held a period 0.88 ps long halfway through the reference period, and periods 0.27 and 0.32 ps long just before the injected one. The ring's own nodes do not have them. At tap4 (out_p), tap1, tap2 and tap3 every period but the injected one lies within 0.25 ps of the others. The output buffer's delay from out_p to clk_out fell from 24.5 to 23.1 ps through each half reference period and jumped back at each reference rise and fall, where the reference source's corners set time points. The buffer's last stages switch in about 15 ps, and the loop runs step at 5 ps. A deck of the output buffer alone at ff, -40 C was driven by a 3.996 GHz sine through two inverters, so that the edges drift across the time grid. At a 5 ps step limit it read a buffer delay of 23.63 to 24.90 ps and clk_out periods of 249.86 to 250.61 ps for a 250.25 ps input. At 1 ps it read 23.06 ps and 250.25 ps throughout (deck not committed). Edge times taken from the area under each edge, in place of a straight line between samples, moved the mid-period step by less than 0.05 ps, so the buffer's computed waveform itself moves with the grid.

The buffer's real delay is fixed, so the loop bench now takes the spur and the settled error at the buffer's input (tap4, the ring's out_p), and prints clk_out's figures beside them. On the waveforms of the CI run on commit bf0823a, tap4 reads -1.29, -1.66 and -1.54 ps and -46.05, -43.00 and -45.96 dBc at tt, ss and ff, 0.28, 0.57 and 1.74 dB from the formula. clk_out read -1.25, -1.50 and -0.71 ps and -46.17, -43.79 and -47.93 dBc. A step of 1 ps in the loop runs would cost about 2.5 times their CPU.

## Detector-pump bench: seeds' zeros reached by extrapolation
In the CI run on commit fa190b5, the 20 seeds' zeros at tt, -40 C, vdd/2 spread from +0.8 to +17.1 ps around a nominal zero of +4.9 ps. Each seed's zero came from one pair of comparisons 10 ps apart around the nominal zero, so a zero 12 ps away was reached only by extending the line through the pair. The nominal runs already took the pair again around a zero outside it, and now each seed does the same. The same bench at tt, -40 C (`signoff sim signoff/mdll.toml pfdcp --corner tt --at temp=-40`, commit 6e77595, schematic) took seven seeds' pairs again: seed 4 moved from +17.1 to +22.1 ps and seed 9 from +16.1 to +18.7 ps at vdd/2, and the row reads 23.97 ps there against 20.47 ps before. Why a few seeds sit so far out at -40 C has not been taken apart.

## Sensitivity at -40 C: the operating-point try moves the zero
The sensitivity sweep at tt, -40 C read a root-sum-square of 19.3 ps against a 20-seed sigma of 4.6 ps (sweep on commit 0c1df56, schematic). Its shifts were bimodal. The 229 decks that found no operating point on their first try and ran with 1 Gohm from every node read the zero a median 1.24 ps later than the unshifted deck, which ran with 10 Gohm. The decks that ran on their first try read a median 0.00 ps. So the shunt, not the shifted device, set most of the -40 C shifts. The bench's seeds at -40 C take the same tries, so their spread holds the same offset. Not fixed. Every -40 C comparison would have to run on one try, or the shunt's part of the zero would have to be found and removed. The seeds' CI figures at -40 C hold the offset until then.

## Align step: the detector enabled on the edge that restarts the ring
The sequencer raises compare, and with it pfd_en, on the reference edge that ends align and restarts the ring, a flip-flop's delay after ref_clk. The loop bench raised pfd_en a whole period later, 100 ps after a falling edge, so it never met that edge. With pfd_en and the end of align driven from the kit's DFFASRHQNx1 and NOR2x1 on the core's ref_clk, the loop ran away at tt, ss and ff (`signoff sim signoff/mdll.toml loop` on commit 4d503ad, schematic): lock_corners, edge_count, sel_margin and held_comparison missed at every corner, with 49, 11 and 68 periods that did not count N edges, and at ff clk_out ran at 4.748 GHz at the end of the main run. The kit's extracted cells gave the same at every corner, and stop_high stalled at tt.

Short runs of the same deck from the align step at tt, band 14, trim 3 and 0.352 V took the fault apart (decks not committed, schematic netlists on the circuit of commit 4d503ad, the kit's extracted cells). Times are after the restart edge's source starts.

| Run | pfd_en | align falls | Count leaves reset, first ck | First periods |
|---|---|---|---|---|
| pfd_en from the flip-flop, align from a source | 120 ps (ref_d 109 ps) | 61 ps | 86 ps, 159 ps | up held 3.85 ns, vctrl +49, +46 and +41 mV a period, 16, 18 and 17 edges |
| align from the flip-flop, pfd_en at mid-period | 2011 ps | 120 ps | 144 ps, 158 ps | locked, 16 edges every period |
| Both from the flip-flop | 119 ps | 128 ps | 152 ps, 159 ps | windows one ring period late, up held 3.99 ns, 16, 17 and 17 edges |

Two races lost to the logic's delay. In the first, pfd_en released the detector's reset while ref_d's set pulse was still on, inside the select window of the align step, which closes 194 ps after the edge. The restarted ring's first fb_d edge came at 359 ps, outside it, so the reference latch stayed set until the next period and the Nth ring edge left the window. In the second, align released the select counter 7 ps ahead of the ring's first ck edge, and the toggle missed that edge, so every later window bracketed the 17th ring edge after the restart. With the old deck's align, 50 ps after the edge, the count left reset in time.

Two changes mend them. The detector takes pfd_en through a latch that is open only while sel is low, so the reset is released between windows: at the restart that is when the align step's window closes, and the first comparison is on the next reference edge. The select counter is held in reset while align is high and ref_clk is low, so the restart edge on ref_clk releases the count whatever the logic's delay, as long as align falls within half a reference period. The same short runs on the mended circuit then lock with 16 edges every period at tt, ss and ff (schematic). The count leaves reset 69, 68 and 70 ps ahead of the first ck edge, and the detector leaves reset 142, 196 and 109 ps after ref_d.

In the same short runs the extracted flip-flop took 2.5 times the CPU a period at ss (35.1 s against 13.9 s in a five-period run with sources in its place, and 24.3 s against 18.8 s in a three-period run with its clock held low), so the loop deck takes the kit's schematics of the cells from the library's CDL, with the junction rule and 0.15 fF on each inner net, as the project's leaves are simulated. They cost 19 % at ss and 5 % at tt against sources, and put pfd_en 24 ps earlier at tt and 35 ps at ss, ahead of ref_d. A first form of the enable latch, clocked inverters with a NAND of pfd_en, made the fit's detector deck find no operating point at ss, -40 C. The static form now in the detector finds it at every corner and temperature end. The six devices still change which -40 C detector-pump decks find their operating point on the first try, an artifact of the bench (see "Sensitivity at -40 C" above). At tt, -40 C the nominal runs at 0.2 V and vdd/2 took the 1 Gohm try and read 3.97 and 6.07 ps against 3.27 and 4.94 ps, while at ss, -40 C the run at vdd - 0.2 V found it on the first try (1.34 against 3.56 ps), and at ff, -40 C the one at 0.2 V (3.00 against 3.46 ps). Every zero at 25 and 125 C moved by 0.01 ps or less (`signoff sim signoff/mdll.toml pfdcp_nominal` at tt, ss and ff, schematic).

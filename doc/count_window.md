# Count window on transistors

The cycle counter counts ring periods on tap3 while cnt_en is high, and the logic reads its ten bits one reference period after each window. Band search and gain calibration run with injection off, so each count must follow the ring's free-running frequency. The select counter keeps running in those steps, because the detector and the calibration pulses use its ungated sel, and it gates msel with inj_en retimed on a ring tap. Without that gate the multiplexer injected the reference every N ring edges during band search, and every band above 3.9 GHz counted exactly 32 (design review DR3).

This run checks the fix on transistors. It runs the whole core through one 64-period count window with inj_en low and compares the count with the free-running ring.

## The run

The deck is the loop runs' deck of the whole core (the ring, select counter, cycle counter and core levels over the leaf netlists, with the same sources, source resistances and wire loads) with these differences:

- The cycle counter is the real one with its ten count bits, not the idle copy that the loop runs use.
- inj_en, align and pfd_en stay low throughout.
- pre is high, as during band search, so vctrl sits at vpre = vdd/2 from the bias generator's divider.
- cnt_rst_n and cnt_en follow the logic's count window on ref_clk.

The band is the one that the loop's preset chooses for N = 16 at vctrl = vdd/2, and the trim is held at trim_preset's reset value, 3. The deck takes the loop runs' step limit, 50 steps a ring cycle (5 ps at N = 16), with the bounded model, and a run that stops in "timestep too small" is run again with a charge tolerance of 3e-17 C, as the loop runs are. The results below were made with the kit's model itself, at 50 steps a ring cycle and 2.5 ps through the start and around every reference edge, with a stopped run made again at 2.5 ps throughout. They have not been made again with the bounded model. The CPU of a stopped run includes the stopped try.

Reference edges are numbered from the first one at 1 ns, 4 ns apart. Each control change follows the reference source's rising edge by 100 ps, which stands for the reference buffer and the logic's flip-flop.

| Signal | Edge | What happens |
|---|---|---|
| cnt_rst_n | 2 to 3 | Low for one period, clearing the counter |
| cnt_en | 3 to 67 | High for 64 periods, 256 ns |
| count0 … count9 | 68 | Read on the rise of ref_clk, as the logic reads them |
| count0 … count9 | end | Read again at the end of the run, 0.2 ns after edge 69 |

The run meets its limit when:

- the count agrees within one count with the ring alone at the same band and vctrl times 256 ns, modulo 1024, because the counter wraps,
- msel stays below vdd/2 from the clear to the read, and
- the count does not change between the two reads.

The ring alone is the free-running ring deck of the loop's preset (the ring with every tap loaded by one tap buffer, at a 1 ps step). One count is 1/1024 of the frequency at 4 GHz, so the limit asks the ring in the core to run within about 0.1 % of the ring alone.

The run also saves the figures needed to find the cause of a miss. The gated clock's rising edges inside the window must equal the count, or the ripple counter has lost or gained an edge. The ring's frequency in the run, from its tap3 edges inside the window, times 256 ns must equal the count within one, or the enable's retiming or the window's edges are at fault. The ring's frequency in the run against the ring alone gives the rest, and the ring alone run again at the window run's own step limit separates the time step from the core's loading.

## Running it

Run `make count-window` from the project's root. It runs the window at tt, ss and ff, each in its own folder `build/count_window/CORNER/`, and rewrites the results table below from each folder's `result.json`. A corner that fails or leaves no result still gets a row, and the make target then fails. Each corner takes 26 to 42 minutes of CPU, so the target is not part of `make check` or CI. `make -j2 count-window` runs two corners at a time.

To try the deck on a short window, run `python3 benches/count_window.py --corner tt --periods 4 --out build/count_window/tt_short`. The option `--step` sets the largest time step in ps, for a check of the step's effect on the count.

## Results

| Corner | Band | Ring alone (GHz) | Expected | Count | Difference | Gated clock edges | Ring in the run (GHz) | Highest msel (mV) | CPU (min) | State | Run |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 14 | 3.9865 | 1020.54 | 1018 | -2.54 | 1018 | 3.9793 | 6.3 | 29.0 | missed: count 1018 against 1020.536 expected, off by -2.536 | `build/count_window/tt/window/run.sp`, tt, schematic, 5.0 ps step limit, commit 4559970-dirty |
| ss | 3 | 4.0176 | 4.52 | 2 | -2.52 | 1026 | 4.0086 | 6.3 | 25.9 | missed: count 2 against 4.516 expected, off by -2.516 | `build/count_window/ss/window/run.sp`, ss, schematic, 5.0 ps step limit, commit 4559970-dirty |
| ff | 35 | 4.0230 | 5.88 | 7 | +1.11 | 1031 | 4.0249 | 7.0 | 42.0 | missed: count 7 against 5.885 expected, off by +1.115 | `build/count_window/ff/window/run_fine.sp`, ff, schematic, 2.5 ps step limit, commit 933f2a1 |

## Findings

msel stayed below 7.0 mV from the clear to the read at every corner, while the ungated sel opened 65 or 66 windows in the same span. The select counter therefore ran through the window, and inj_en kept its windows away from the multiplexer, as DR3 requires.

The count still misses the limit at every corner, by -2.54 at tt, -2.52 at ss and +1.11 at ff. The counter and its window are not the cause:

- The count equals the gated clock's rising edges in every run, so the ripple counter neither lost nor gained an edge. At ss and ff it wrapped (1026 and 1031 edges read as 2 and 7), and the comparison followed the wrap.
- The count agrees within one with the ring's own frequency in the run, from its tap3 edges, times 256 ns: 1018 against 1018.71 at tt, 1026 against 1026.19 at ss and 1031 against 1030.37 at ff. The enable's retiming and the window's edges therefore hold the window at 64 reference periods.
- The count held between the read and the end of each run.
- vctrl stayed within 0.21 mV of vdd/2 through the window at every corner, and its mean within 0.01 mV, which moves the count by about 0.02.

The misses come from the ring's frequency in the run, which differs from the ring alone for two reasons. Both lie in the decks, not in the circuit.

| Effect | tt | ss | ff | Runs (schematic) |
|---|---|---|---|---|
| Ring alone at the window run's step limit, against 1 ps | -0.31 % at 5 ps | -0.35 % at 5 ps | -0.07 % at 2.5 ps | The preset's ring deck at each corner's band, run again at that limit (`ring_step_ghz` of each run) |
| Ring in the core against the ring alone at the same step | +0.12 % at 1 ps, +0.11 % at 2.5 ps | +0.10 % at 1 ps | +0.11 % at 2.5 ps | Four-period windows at 1 ps (`--periods 4 --step 1`, tt and ss), the 64-period tt window at 2.5 ps and the ff window |

The ring deck takes every step at its limit, so its frequency follows the limit. The preset's ring deck at tt, band 14, run for 6 ns with only its step limit changed (schematic), gave 3.9864, 3.9848, 3.9837 and 3.9741 GHz at 1, 2, 2.5 and 5 ps, and `.options trtol=1` did not change the 5 ps figure. The loop's limit of 50 steps a ring cycle, with 2.5 ps only around the reference edges, therefore slows the ring in the window run by about 0.3 % against the ring alone at 1 ps, about 3 counts.

The ring alone loads each tap with a 2+2-fin inverter that drives 0.5 fF of wire, while in the core each tap buffer drives the gates behind it. A tap buffer whose output switches more slowly couples less of its output swing back into the tap during the tap's own edge, so the ring in the core runs about 0.11 % faster, about one count. The same ring deck at tt, band 14, 1 ps, run for 10 ns with 5 fF on every tap buffer's output, ran 0.40 % faster than with 0.5 fF, and toggling the reference at the multiplexer's unselected inputs changed it by less than 0.001 % (schematic).

At tt, the window at a 2.5 ps step limit throughout (`--step 2.5`, deck `build/count_window/tt_step2.5/window/run.sp`, schematic) counted 1021 against 1020.54, a difference of +0.46, within the limit. It took 42.8 minutes of CPU and is not part of the make target. The ff run reached the same step only because its 5 ps try stopped in "timestep too small" at 1.6 ns (node ref_in), and it still missed by +1.11, because the loading effect alone is about one count.

A limit of one count asks two decks to agree within 0.1 %, while their tap loads differ by about that much. You can meet it reliably only by comparing with a ring alone whose tap buffers drive the core's loads and that runs at the window run's own step limit, or by running the window at 1 ps throughout (72 s of CPU a period at tt in the four-period run, some 83 minutes a window, over the 30-minute budget of a run). Neither effect is a fault of the circuit, because the step limit is numerical and the core's own tap loads are the ones that the logic's counts see.

The tt and ss runs were made from this script before its first commit, so their commit reads 4559970-dirty. The script that ran them is the one of commit 933f2a1, apart from the table's layout.

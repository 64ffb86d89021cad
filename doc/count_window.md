# Count window on transistors

The cycle counter counts ring periods on tap3 while cnt_en is high, and the logic reads its ten bits one reference period after each window. Band search and gain calibration run with injection off, so each count must follow the ring's free-running frequency. The select counter keeps running in those steps, because the detector and the calibration pulses use its ungated sel, and it gates msel with inj_en retimed on a ring tap. Without that gate the multiplexer injected the reference every N ring edges during band search, and every band above 3.9 GHz counted exactly 32 (design review DR3).

This run checks the fix on transistors. It runs the whole core through one 64-period count window with inj_en low and compares the count with the free-running ring.

## The run

The deck is the loop runs' deck of the whole core (the ring, select counter, cycle counter and core levels over the leaf netlists, with the same sources, source resistances and wire loads) with these differences:

- The cycle counter is the real one with its ten count bits, not the idle copy that the loop runs use.
- inj_en, align and pfd_en stay low throughout.
- pre is high, as during band search, so vctrl sits at vpre = vdd/2 from the bias generator's divider.
- cnt_rst_n and cnt_en follow the logic's count window on ref_clk.

The band is the one that the loop's preset chooses for N = 16 at vctrl = vdd/2, and the trim is held at trim_preset's reset value, 3. The time step is limited to 50 steps a ring cycle (5 ps at N = 16), and to 2.5 ps through the start and around every reference edge, as in the loop runs.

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

Run `make count-window` from the project's root. It runs the window at tt, ss and ff, each in its own folder `build/count_window/CORNER/`, and rewrites the results table below from each folder's `result.json`. A corner that fails or leaves no result still gets a row, and the make target then fails. Each corner takes about 25 to 40 minutes of CPU, so the target is not part of `make check` or CI. `make -j2 count-window` runs two corners at a time.

To try the deck on a short window, run `python3 benches/count_window.py --corner tt --periods 4 --out build/count_window/tt_short`. The option `--step` sets the largest time step in ps, for a check of the step's effect on the count.

## Results

## Findings

# Edge-by-edge loop model

The loop model follows the MDLL one reference period at a time, edge by edge, with the ring, the select counter, the injection multiplexer, the detector, the pump and C_ctrl as the schematic has them. Every number in it comes from block runs of the schematic netlists at one corner, made in the same bench invocation that uses the model. The model carries the cold start, the calibration and the long runs that the transistor loop cannot afford, and the logic's cocotb testbench closes its loops around it. It is written in Python with numpy alone (package `model/`).

## Normal operation

### Ring and select counter

The ring's phase φ is counted in ring cycles at the multiplexer's ring input, from the select counter's origin. It advances at the free-running frequency of the band in use,

    dφ/dt = f(band, vctrl, temperature),

which is integrated exactly between events, with vctrl moving linearly while a pump current flows. The frequency comes from the ring table of the corner (see Fitted parameters). sel is high from φ = N − 1/4 to 1/4 cycle past the next origin, shifted by the select skew. With injection off, the origin is the Nth ring edge (φ = N), so the counter wraps every N cycles.

With inj_en high, msel rises with sel and the ring is held once its Nth edge has passed. The next rising reference edge passes the multiplexer and becomes the origin, so the ring's phase error is cleared every reference period. A reference edge that is already high when msel rises passes at once, and one that has not come 0.65 ring period after msel rises is replaced by the self-timed release. The Nth edge that the ring makes on its own still reaches the detector's fb input, at

    t_fb[k] = t_origin[k−1] + (time for φ to reach N),

and its distance from the reference edge is the error that the detector sees,

    e[k] = t_fb[k] − t_ref[k].

A positive e means that the ring is late.

### Detector and pump

The detector has a latch for each input. The reference edge sets the up latch, and the fb edge sets the down latch when sel is high and pfd_en is high. Both latches reset an overlap time after the later of the two edges, where the fb edge is counted late by the detector offset. The pump then moves vctrl by

    ΔV = (I_up(trim, vctrl) × t_up − I_dn(trim, vctrl) × t_dn) / C_ctrl,

with t_up = overlap + max(0, e − offset) and t_dn = overlap + max(0, offset − e). Leakage of the idle pump flows all the time. With the near and far thresholds of the fitted detector, each comparison sets near when e lies inside the near window and far when it lies beyond the far window. Both flags stay low while pfd_en is low. cal_up and cal_dn switch the pump on for the whole sel window, half a ring period, once in the reference period in which they are set.

### Loop gain

Nothing in the model states the loop gain. It follows from the pieces above: the charge of a comparison changes vctrl by Icp·e/C_ctrl, which changes the ring period by −T·Kn·Icp·e/C_ctrl, where Kn = (1/f) df/dvctrl is the relative gain. The next Nth edge comes N ring periods after the injected edge, so

    e[k+1] = (1 − g) e[k],   g = Kn·Icp / (C_ctrl·f_ref).

The tests run the model and compare the g of its settling with this product.

### Counter, monitor and the other controls

| Control | What the model does |
|---|---|
| band, nsel | choose the ring's frequency table row and N = 12 + 2·nsel |
| trim | chooses the pump currents of the fitted table |
| inj_en | lets msel open and the reference edge replace the Nth ring edge |
| align | stops the ring at this period's falling reference edge and restarts it, with the counter's origin, at the next rising one |
| pfd_en | lets the detector's latches set, from the next reference edge on |
| cal_up, cal_dn | one pump pulse as wide as sel in this period |
| cnt_en, cnt_rst_n | the cycle counter counts rising ring edges while enabled, modulo 1024, and is cleared while cnt_rst_n is low |
| pre | holds vctrl at vpre |
| bias_en | the pump sources only work while it is high |

Controls take effect at the reference edge that starts their period. The detector sees that edge with the controls that stood before it, because the logic's outputs change only after its clock edge.

| Observed | Meaning |
|---|---|
| near, far | the detector's flags after the comparison of this period |
| count | the cycle count at the end of the period |
| vlow, vhigh | vctrl against the monitor's fitted trip points at the end of the period |
| div_times | the counter's origins in this period, in seconds from its start |
| error, vctrl, frequency | truth for the testbench: e of this period's comparison (nan if none), vctrl and the ring frequency at the end |

## Special cases

When `reference=False` is passed, no reference edge arrives. msel still opens, so the ring is held until the self-timed release, and the detector's down latch, once set by an fb edge, is never reset, so the pump pulls vctrl down for the rest of the time (the watchdog in the logic must stop this). An `error_offset` moves one reference edge. Because the ring restarts from every injected edge, e[k] moves by this period's offset less the previous one's. An edge that comes before the period's start is handled by taking the last quarter of the previous period again. `Loop.set_temperature` interpolates the ring period linearly between the ring tables fitted at other temperatures, and refuses a parameter set with one table.

## Fitted parameters

`model.fit.fit_corner` runs these decks at one corner, two ngspice runs at a time, each one thread, and prints the CPU that each run took. Inside a signoff bench it includes `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. Outside, it takes the kit's corner header and the netlists in build/netlists.

| Parameter | Deck | How it is found |
|---|---|---|
| ring frequency table | one run per band (codes 0, 1, 2, 4, 8, 16, 21, 32, 42 and 63) | the ring with every tap loaded as in the core, vctrl ramped from 0.11 V to vdd − 0.11 V and back over 64 ring periods; the period at each vctrl point (0.15 V to vdd − 0.15 V in 25 mV steps) is the mean of the rising and the falling ramp, which cancels the lag of the ring behind vctrl |
| ring law | from the table | period = a + a weight for each band bit + q·band², fitted at each vctrl point, and a monotone cubic between the vctrl points; the rms and worst residual are printed |
| C_ctrl | control_capacitance | impedance of the idle pump's vctrl node at 100 MHz |
| pump currents | pump_up, pump_down | with pre holding vctrl at 0.2 V, vdd/2 or vdd − 0.2 V, pre is released and up (or down) held on; the slope of vctrl from 0.3 to 1.1 ns after the switch, times C_ctrl, at trims 0, 5, 10 and 15 |
| leakage | leak_200, leak_350, leak_500 | the idle pump's current into vctrl held at each level (the static-phase bench's own deck) |
| overlap, offset, near and far | detector | 21 comparisons from −50 to +50 ps through the detector and pump; offset from the difference of the up and down widths, overlap from their sum, and each flag's thresholds where it changes |
| vpre | vpre | operating point of the bias generator with the pump |
| vlow and vhigh trip points | vmon | vctrl ramped through each trip point over 12 clocked reference periods |
| ISF | isf | 20 charge kicks of 0.2 fC into tap2 at phases spread over the cycle, four ring periods apart; each kick's shift of the following ring edges over its charge |
| noise currents | cell_noise, pump_noise, reference_noise | `.noise` of cell 2 with its inputs and outputs held at their levels just before each kick, of the pump and bias into a held vctrl with up and down both on, and of the reference buffer's first stage at its switching point with its 50 Ω source |

The ring fitted at other temperatures (the `temperatures` argument) uses bands 0, 16, 32 and 63 and the law a + b·band + q·band².

## Random jitter estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the random jitter is an estimate from the ISF and `.noise`, never from a noise simulation. The white noise current of each kick's bias point, weighted by the ISF's square, gives the ring's white accumulated jitter, σ²(τ) = κ²·τ, with the ring's eight nodes counted alike. Each node's flicker is weighted by the ISF itself and turns into a slow frequency error. The pump's noise current is on for the overlap of every comparison and moves vctrl. The reference buffer's voltage noise from 10 kHz to 10 GHz over its slew gives the jitter of each reference edge.

Each source is passed through the sampled loop of the model (`model/noise.py`). Within a reference period the output's edges are the injected edge and N − 1 ring edges that carry the reference edge's error, the ring's accumulated noise and the loop's period error. Across periods the period error follows d[k+1] = (1 − g)·d[k] − (g/T_ref)·e[k]. The spectrum of the edge times, averaged over the N edges of a period, is integrated from 10 kHz to 125 MHz. The tests hold this to the textbook answers: a ring with white noise alone and no loop keeps the mean of its accumulated variance, κ²·T·(N − 1)/2, and the reference's jitter passes to every edge.

## Bandwidth

The bandwidth is that of the sampled phase-error transfer g·z⁻¹ / (1 − (1 − g)·z⁻¹) at f_ref = 250 MHz, whose −3 dB point is

    cos(2π f₋₃ T_ref) = (1 + (1 − g)² − 2g²) / (2(1 − g)),

so g = 0.05, 0.09 and 0.14 give 2.0, 3.8 and 6.0 MHz. g itself is taken from the model's own settling: the ring tables are scaled by one factor, as a drift would move them, so that the band chosen reaches N·f_ref exactly at the vctrl in question, and the model settles after a 2 mV step of vctrl from the align step. The model bench does this for each N, with the band and trim that the logic chose at lock, at vctrl = 0.2 V, vdd/2 and vdd − 0.2 V.

## Agreement with the transistor loop

The loop bench fits the model at its corner and starts it from the main run's preset state: N = 16, the preset band and trim, vctrl 10 mV off the lock point and the align step, with pfd_en one period after inj_en. Both settling responses are taken relative to their own final values. model_error_pct is the larger of the difference of their fitted g, as a share of the model's, and the largest difference of e[k] over the first 40 periods, as a share of the transistor loop's first error.

## Using the model

| Command | What it does |
|---|---|
| `PYTHONPATH=. python3 -m model.fit tt` | runs the block decks at tt into build/fit/tt and writes parameters.json there |
| `PYTHONPATH=. python3 -m model.compare tt SAVED build/compare/tt [PARAMETERS]` | agreement with a saved loop bench folder (command.log and main/run.raw), fitting again unless a parameters file is given |
| `signoff sim signoff/mdll.toml model --corner tt` | the model bench: fit, jitter estimate, the logic's cold starts, bandwidths |
| `PYTHONPATH=. python3 -m pytest -q tests/test_model.py tests/test_model_noise.py` | the model's own tests, without ngspice |

In Python you build a loop from a parameter file and step it with the logic's outputs:

```python
from model.loop import Controls, Loop
from model.parameters import Parameters

loop = Loop(Parameters.load("build/fit/tt/parameters.json"), seed=0, vctrl=0.35)
observed = loop.period(Controls(band=16, trim=2, nsel=2, inj_en=True, align=False, pfd_en=True, cal_up=False,
                                cal_dn=False, cnt_en=False, cnt_rst_n=True, pre=False, bias_en=True))
```

`model.parameters.nominal()` gives a hand-set set like tt for unit tests and for the logic testbench's own tests. Note that it is never used for a printed figure.

# Edge-by-edge loop model

The loop model follows the MDLL one reference period at a time, edge by edge, with the ring, the select counter, the injection multiplexer, the detector, the pump and C_ctrl as the schematic has them. Every number in it comes from block runs of the schematic netlists at one corner, made in the same bench invocation that uses the model. The model carries the cold start, the calibration and the long runs that the transistor loop cannot afford, and the logic's cocotb testbench closes its loops around it. It is written in Python with numpy alone (package `model/`).

## Normal operation

### Ring and select counter

The ring's phase φ is counted in ring cycles at the multiplexer's ring input, from the select counter's origin. It advances at the free-running frequency of the band in use,

    dφ/dt = f(band, vctrl, temperature),

which is integrated exactly between events, with vctrl moving linearly while a pump current flows. The frequency comes from the ring table of the corner (see Fitted parameters). sel is high from φ = N − 1/4 to 1/4 cycle past the next origin, shifted by the select skew s. With injection off, the origin is the Nth ring edge (φ = N), so the counter wraps every N cycles.

With inj_en high, msel rises with sel and the ring is held once its Nth edge has passed. The next rising reference edge passes the multiplexer and becomes the origin, so the ring's phase error is cleared every reference period. A reference edge that is already high when msel rises passes at once, and one that has not come a time r·T after msel rises (r, the release, is about 0.63) is replaced by the self-timed release. The ring's next edge leaves the multiplexer a lead λ earlier than a full ring period after the edge that restarts it, so the count restarts at

    φ = λ·f,   λ = λ_inj after a reference edge or the align restart, λ_rel after a release.

The Nth edge that the ring makes on its own still reaches the detector's fb input, at

    t_fb[k] = t_origin[k−1] + (time for φ to reach N),

and its distance from the reference edge is the error that the detector sees,

    e[k] = t_fb[k] − t_ref[k].

A positive e means that the ring is late. Because of λ_inj, N ring periods at lock last the reference period plus λ_inj plus the settled error.

The release comes (r − 1/4 + s)·T after the ring's Nth edge, about 0.35 T (88 ps at 4 GHz). A ring that runs so fast that its Nth edge comes earlier than that before the reference edge is restarted by the release and not by the reference edge. The ring then restarts (t_ref − t_release) + (λ_rel − λ_inj) earlier than the reference edge would have restarted it, and that part of the error is carried into the next period instead of being cleared. Started 10 mV off its lock point at ff, the loop spends its first four periods this way, and its error first grows from −110 to −121 ps before it settles.

### Detector and pump

The detector has a latch for each input. The reference edge sets the up latch, and the fb edge sets the down latch when sel is high and pfd_en is high. Both latches reset an overlap time after the second one is set. The detector's offset is taken as a delay of one latch, so that the down latch sets at t_fb − offset against the up latch at t_ref. The pump then moves vctrl by

    ΔV = (p·(I_up·t_up − I_dn·t_dn) + (p_far − p)·I·max(0, |e − offset| − ρ)·sign(e − offset)) / C_ctrl,

with t_up = overlap + max(0, e − offset), t_dn = overlap + max(0, offset − e), I_up = I_up(trim, vctrl), I_dn = I_dn(trim, vctrl), and I the current of the latch that is set alone. The pulse gain p is the charge per ps of skew that comparisons with real edges give near the zero, over the current of the pump held on. It is about 1.4 at tt, because the detector cuts short the pulse of the latch that is set second (design failures), not because the pump carries more in a short pulse. Farther out each further ps carries the far gain p_far, 0.95 to 1.1, so a comparison of 50 ps carries about a quarter less than p would give. The pulse reach ρ is the skew from the zero at which the two straight lines of charge against skew meet, so the model gives the measured charge both near the zero and far from it. p, p_far and ρ are fitted at three levels of vctrl and interpolated between them. In the model the latch that is set alone switches from p to p_far once it has been alone for ρ. Leakage of the idle pump flows all the time. With the near and far thresholds of the fitted detector, each comparison sets near when e lies inside the near window and far when it lies beyond the far window. Both flags stay low while pfd_en is low. cal_up and cal_dn switch the pump on once in the reference period in which they are set, from the moment sel opens, for c·T/2, where c is the fitted calibration charge. sel opens on the tap1b rise and closes on the tap1 rise, so c lies near 1. A calibration pulse carries the held current, because the pulse gain is measured on comparisons only.

### Loop gain

Nothing in the model states the loop gain. It follows from the pieces above: the charge of a comparison changes vctrl by p·Icp·e/C_ctrl, which changes the ring period by −T·Kn·p·Icp·e/C_ctrl, where Kn = (1/f) df/dvctrl is the relative gain. The next Nth edge comes N ring periods after the injected edge, so

    e[k+1] = (1 − g) e[k],   g = Kn·p·Icp / (C_ctrl·f_ref).

This holds within the pulse reach ρ of the zero, which is where the bandwidth is taken. An error beyond ρ decays at first with p_far in place of p. The tests run the model and compare the g of its settling with this product.

### Counter, monitor and the other controls

| Control | What the model does |
|---|---|
| band, nsel | choose the ring's frequency table row and N = 12 + 2·nsel |
| trim | chooses the pump currents of the fitted table |
| inj_en | lets msel open and the reference edge replace the Nth ring edge |
| align | stops the ring at this period's falling reference edge and restarts it, with the counter's origin, at the next rising one |
| pfd_en | lets the detector's latches set, from the next reference edge on |
| cal_up, cal_dn | one pump pulse in this period from sel's opening, carrying c·Icp·T/2 |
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

When `reference=False` is passed, no reference edge arrives. msel still opens, so the ring is held until the self-timed release, and the detector's down latch, once set by an fb edge, is never reset, so the pump pulls vctrl down for the rest of the time (the watchdog in the logic must stop this). An `error_offset` moves one reference edge. Because the ring restarts from every injected edge, e[k] moves by this period's offset less the previous one's. An edge that comes before the period's start is handled by taking the last quarter of the previous period again. `Loop.set_temperature` moves the ring to another temperature (see Fitted parameters) and refuses a parameter set with one ring table.

## Fitted parameters

`model.fit.fit_corner` runs these decks at one corner, two ngspice runs at a time (one with MODEL_FIT_PARALLEL=1), each one thread, and prints the CPU that each run took and the total. Inside a signoff bench it includes `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. Outside, it takes the kit's corner header and the netlists in build/netlists.

| Parameter | Deck | How it is found |
|---|---|---|
| ring frequency table | ring_probe and ring_probe63, then one run per band: the end bands 0 and 63, then the band nearest N·250 MHz at vdd/2 for N = 16, 12, 18 and 14 in turn, sought with the bands run so far (straight in band code between the ends for the first), until every N has its own band run | the ring with every tap loaded as in the core, vctrl ramped from 0.11 V to vdd − 0.11 V and back over 64 ring periods at a step limit of 1/78 of the period at vdd/2; the period at each vctrl point (0.15 V to vdd − 0.15 V in 25 mV steps) is the mean of the rising and the falling ramp |
| ring law | from the table | period = a + b·band + q·band² (a weight for each band bit in place of b·band when more than eight bands are run), fitted at each vctrl point, plus the law's residual at the measured bands, straight in band code between them, and a monotone cubic between the vctrl points; a measured band is taken as measured, and the rms and worst residual of the law alone are printed |
| step slowing | ring_step50, ring_step100 | the ring at the N = 16 band and lock point, held for 3 ns at step limits of 1/50 and 1/100 of its period; the relative change of frequency per (step/T)², so that the table can be moved to a loop run's step limit |
| core scale | select, with the ring table and step slowing | the free-running ring period between the injected and the released window of the select run, whose ring carries the select counter, the tap buffers and the detector's input as in the core; every ring table is scaled so that it gives that period at the select run's band, vctrl and 2.5 ps step. The ramps' ring, with a tap buffer on every tap, runs about 0.1 % slower at every corner |
| select skew, release, injection and release leads | select | the reference buffer, ring and select counter at N = 16 with vctrl held 40 ps a period fast, the align step on the reference's first falling edge at 0.3 ns, one injected window, one that the reference misses, and one with inj_en low; the skew from msel rising against the Nth out_n edge, the release from msel falling against its rise, and each lead as the ring period less the time from ref_p (or msel falling) to the next out_n edge |
| calibration charge c | select | sel's width at vdd/2 in the window with inj_en low, over half the free ring's period before it. The fit stops when that window, its sel fall or the ring edges before it are missing, and a fitted file without c does not load |
| C_ctrl | control_capacitance | impedance of the idle pump's vctrl node at 100 MHz |
| pump currents | pump_up, pump_down | from the operating point with pre holding vctrl at 0.2 V, vdd/2 or vdd − 0.2 V, pre is released at 0.2 ns and up (or down) held on at 0.4 ns, at a step limit of 10 ps; the slope of vctrl from 0.3 to 1.1 ns after the switch, times C_ctrl, at trims 0, 5, 10 and 15 |
| pulse gain and far gain | pulse/timing, pulse/pulse_200_5ps and the other levels | the static-phase bench's nominal comparison deck (reference buffer, mux and delay-cell replicas, trim 0) with the core's loads on vctrl (`pfdcp.CoreLoads`: the replicas, the ring's cell2, the select counter's six replica stages and vmon, with no source on any control gate), comparisons 0.8 ns apart at 0.2 V, vdd/2 and vdd − 0.2 V, 5 ps either side of the zero and 40 and 20 ps early, after a first comparison at 40 ps early that is left out; the net charge per ps of skew between each pair over the held trim-0 current, at the main loop run's step limit (5 ps). vdd/2 is run again at 2.5 ps, and both are logged |
| pulse reach | the same runs | the near pair and the far pair each give a straight line of net charge against skew. The reach is the distance from the near line's zero back to the skew where the two lines meet. Where they meet beyond the inner far comparison, on the late side or never, the reach is the distance to that comparison |
| leakage | leak_200, leak_350, leak_500 | the idle pump's current into vctrl held at each level (the static-phase bench's own deck) |
| overlap, offset, near and far | detector, detector_1, detector_2 | 13 comparisons from −60 to +60 ps in 10 ps steps, 0.4 ns apart, through the detector and pump; offset from the difference of the up and down widths, overlap from their sum; then each step in which a flag changes is halved, down to 2.5 ps, each new skew led by the one 2.5 ps before it and each run by a −60 ps comparison, as in a sweep in 2.5 ps steps; each flag's thresholds where it changes |
| vpre | vpre | operating point of the bias generator with the pump |
| vlow and vhigh trip points | vmon | vctrl ramped through each trip point over 10 clocked reference periods, at a step limit of 5 ps, or of 3.3 ps and then 2.5 ps where a run stops in "timestep too small" |
| ISF | isf | charge kicks of 0.2 fC into each of the ten ring nodes (both outputs of the multiplexer and of every cell), ten phases a node spread over the cycle and staggered between nodes, two ring periods apart, one node at all its phases before the next with a spare period between nodes; each kick's shift of the following ring edges over its charge, from one ring period and one intercept for each span between kicks. The fit stops when the shifts are not larger than five standard errors of that fit, as when the kicks miss the ring |
| noise currents | mux_noise, cell1_noise to cell4_noise, pump_noise, reference_noise | `.noise` into each ring node from the stage that drives it and its band bank, with the stage's inputs and outputs held at their levels just before each of that node's kicks (the multiplexer on the ring, its reference inputs low), of the pump and bias into a held vctrl with up and down both on, and of the reference buffer's first stage at its switching point with its 50 Ω source |

With the `temperatures` argument the ring is also run at those temperatures, at bands 0, 16, 32 and 63 with the law a + b·band + q·band². The model keeps the corner's table and scales it by the ratio of the other table to it, taken at those four bands and straight between them, so the corner's measured bands keep their shape at every temperature. Between tables the ratio is interpolated linearly in temperature.

The pump currents, C_ctrl, the detector's offset, overlap and windows, the pulse gains, far gains and reach, the leakage and the vmon trip points are fitted again at each of those temperatures, by the same functions and decks as at the corner. Each temperature runs from a copy of the corner's header with its `.temp` line changed, in a folder of its own (`end_-40c`, `end_125c`), and the fit prints the ngspice CPU of each temperature, blocks and ring. A temperature equal to the corner's own is fitted once. The parameters file keeps these figures in `ends`, one entry a temperature, and a file whose ring tables reach a temperature away from the corner must hold an entry with every one of these figures there, or it is refused. The loop takes each figure at its temperature straight between the fitted temperatures, held at the nearest one beyond them. A window side that never flagged at one temperature (`None`) takes the value of the nearer temperature.

## Run time of the fit

The fit runs in the model, loop and logic benches at their corners and again in two faults, about 15 times in a whole signoff run, so each block run is sized to what the fit takes from it. The table gives the ngspice CPU of each group of runs, with the number of runs in parentheses, from `signoff sim signoff/mdll.toml model --corner C` on the schematic netlists. The runs before the cut were made on commit efa3c8d, those after it on commit bff77b4 (tt, ss) and d2edb13 (ff, the same fit). MODEL_FIT_PARALLEL was 2 at tt and ff and 1 at ss. Note that the CPU of one run varies by a few percent with the load of the machine.

| Runs | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| ring probes | 1.7 s (1) | 3.2 s (2) | 1.7 s (1) | 3.0 s (2) | 2.1 s (1) | 3.6 s (2) |
| ring ramps | 148.1 s (14) | 71.7 s (7) | 134.0 s (13) | 59.1 s (6) | 148.2 s (14) | 77.7 s (7) |
| pump_up, pump_down | 21.5 s | 5.3 s | 22.0 s | 4.9 s | 24.4 s | 5.9 s |
| detector | 31.3 s (1) | 22.4 s (3) | 31.2 s (1) | 22.2 s (3) | 31.1 s (1) | 24.0 s (3) |
| pulse (timing and three comparison runs) | 23.8 s | 18.1 s | 18.2 s | 17.5 s | 35.4 s | 36.4 s |
| vmon | 9.3 s | 7.8 s | 8.0 s | 7.9 s | 15.1 s | 11.9 s (2) |
| select | 44.7 s | 33.5 s | 45.7 s | 37.4 s | 45.8 s | 35.9 s |
| ring_step50, ring_step100 | 4.8 s | 3.6 s | 4.6 s | 3.7 s | 5.4 s | 4.1 s |
| isf | 19.2 s | 18.7 s | 18.2 s | 18.5 s | 20.5 s | 19.8 s |
| capacitance, leakage, vpre and noise (8) | 1.3 s | 1.4 s | 1.3 s | 1.6 s | 1.2 s | 1.4 s |
| whole fit | 5.10 min | 3.09 min | 4.75 min | 2.93 min | 5.49 min | 3.68 min |

In these runs, made with the kit's model itself, the pulse runs at ff stopped in "timestep too small" at 2 ps and were run again at 1 ps, and the vmon run stopped at 5 ps and ran again at 3.3 ps, where it ran at 2.5 ps before with the same trip points. With the bounded model no run of the fit stopped at any corner in the CI run on commit 20dc013, where the fit took 3.7 to 5.1 minutes of CPU at a corner under the load of the whole run. Before the cut the stopped vmon run printed no CPU, though the whole fit counts it. The same select deck took 31.6 s at ss in the run on commit 2c050ff, so its 37.4 s here comes from the load.

The logic bench fits at tt with the ring at −40 and 125 °C as well (`signoff sim signoff/mdll.toml logic`, MODEL_FIT_PARALLEL=1, on commit efa3c8d before the cut and 2c050ff after it, whose fit at tt runs the same decks as bff77b4). Its fit took 6.32 minutes of ngspice CPU before the cut and 4.52 after, of which the probe and the four ramps at each other temperature take 86 s in both. The whole bench took 492 s of CPU before and 385 s after, and its cases gave the same results: eleven of twelve pass, and temperature_ramp misses with 8 of 22 probes of g outside 0.05 to 0.14 (9 before). With the blocks fitted at both ends as well, the logic bench's fit took 10.14 minutes of ngspice CPU and the whole bench 785 s (`signoff sim signoff/mdll.toml logic --corner tt -j 2` on commit ad85577), against 9.2 minutes for the whole bench in the CI run on commit cfd3182.

These runs were cut:

- The corner's ring table holds the end bands and the lock bands alone. The cold starts and bandwidths take the ring at the lock bands from their own rows, and the band law only places the bands that the band search passes. At vdd/2 the table from these six or seven bands lies within 0.45 % of the table from thirteen or fourteen bands at tt, 1.1 % at ss and 0.7 % at ff. Each lock band is sought with the bands run so far, so one run can land next to a lock band (band 13 at tt, 36 at ff).
- The detector sweep takes 13 comparisons in 10 ps steps and halves the steps in which a flag changes, 31 comparisons in all where 49 were run. Offset and overlap come from the even sweep alone, which moves them by at most 0.13 ps. A flag near its threshold depends on the comparison before it: a run that began with the new skews missed far at −47.5 ps at ss, and one that led them with −60 ps missed near at −15 ps at ff, so every new skew follows its neighbour as in a 2.5 ps sweep.
- The pump runs start from their operating point and switch at 0.4 ns in place of 1.2 ns, at a step limit of 10 ps in place of 2 ps. The currents agree within 0.04 %.
- The select run starts with the reference high, so the align step comes at 0.4 ns in place of 3.1 ns, and it ends 0.5 ns after the released window's Nth edge in place of 0.8 ns. Its figures agree within 0.0005 ring periods and 0.05 ps.
- The step runs last 3 ns in place of 4 ns.

These changes were run and left out, because a figure moved or nothing was gained:

| Change | Result |
|---|---|
| ramps at 1/50 of the period in place of 1/78 (7.4 s a ramp in place of 10.3 s) | frequency at vdd/2 0.2 % lower and gain 0.6 % lower, which moved the lock bands for N = 12, 14 and 18 by one code at ff and the injection lead by 1.1 ps at tt |
| ramps of 28 periods each way in place of 32, held two periods at each end in place of three | gain at 0.2 V 10 % lower at ff |
| detector at a step limit of 5 or 10 ps, vmon at 10 ps | timestep too small at tt |
| pulse comparisons at 3 ps | 21.6 s at ss against 18.2 s, and every run at ff fell back to 1 ps (52.8 s) |
| ISF kicks three ring periods apart in place of four | 1 to 4 s less, ring_kappa moved by up to 4.6 % (ss) |
| KLU and device bypass in the select run | no change in CPU |

The fit therefore takes 2.9 to 3.7 minutes of ngspice CPU, not the 2 minutes that the whole run's budget leaves it. Most of what remains belongs to runs whose figures move when they are cut further: the select run (32 to 37 s at the 2.5 ps step that the loop runs need), the ramps of the lock bands (about 10 s each), the pulse runs (17 to 37 s), the detector (22 to 24 s) and the ISF (18 to 20 s).

`python3 -m model.compare_fits BEFORE AFTER --logs BEFORE_LOG AFTER_LOG` compares two parameter files of one corner, and the figures that two model bench logs printed, and lists each figure before and after with its tolerance. It exits with 1 when a figure lies outside. For the fits above it gives the following, with the largest difference of each group.

| Figures | Tolerance | tt | ss | ff |
|---|---|---|---|---|
| lock band for N = 12 to 18 | same | pass | pass | pass |
| ring frequency at the lock bands, vdd/2 | 0.3 % | pass, 0.02 % | pass, 0.03 % | pass, 0.00 % |
| relative gain at the lock bands, vdd/2 | 5 % | pass, 0.09 % | pass, 0.18 % | pass, 0.26 % |
| pump currents, 4 trims at 3 levels each way | 2 % | pass, 0.02 % | pass, 0.02 % | pass, 0.03 % |
| C_ctrl | 1 % | pass, 0 | pass, 0 | pass, 0 |
| leakage at 3 levels | 20 % or 5 pA | pass, 0 | pass, 0 | pass, 0 |
| overlap, offset | 1.5 ps | pass, 0.06 ps | pass, 0.13 ps | pass, 0.06 ps |
| near and far windows | 1.5 ps | pass, 0 | pass, 0 | pass, 0 |
| pulse and far gains | 3 % | pass, 0 | pass, 0 | pass, 0 |
| vpre | 2 mV | pass, 0 | pass, 0 | pass, 0 |
| vmon trip points | 3 mV | pass, 0 | pass, 0 | pass, 0 |
| select skew, release | 0.02 ring periods | pass, 0 | pass, 0.0005 | pass, 0 |
| injection and release leads | 1 ps | pass, 0 | pass, 0.05 ps | pass, 0 |
| ring_kappa, reference jitter | 10 % | pass, 0 | pass, 0.7 % | pass, 0.02 % |
| band and trim of each cold start | same | FAIL at N = 14 and 16 | pass | pass |
| lock_time_us | 0.1 µs | pass, 0.012 µs | pass, 0.004 µs | pass, 0.016 µs |
| bandwidth_mhz | 5 % | FAIL at N = 14 and 16, up to 23 % | pass, 1.1 % | pass, 2.2 % |
| bandwidth at the band and trim chosen before | 5 % | pass, 1.5 % | pass, 1.1 % | pass, 2.2 % |
| jitter_ps (estimate) | 10 % | pass, 0 | pass, 0.4 % | pass, 0.08 % |

At tt the logic chose trim 2 at N = 14 (3 before) and trim 3 at N = 16 (2 before) in the same bands, so the printed bandwidths moved by about a fifth. At the trims chosen before, both fits give the same bandwidths within 1.5 %. The gain calibration counts ring cycles in windows whose phase follows the band search, so one count, and with it the trim, can change for a change of the model far below these tolerances. With only band 32's row of the tt fit of efa3c8d made 0.1 % slower, the cold start at N = 14 also chooses trim 2. The smaller table moves the ring at the bands that the search passes by up to 0.45 % at tt, so expect a trim to move at some corner whenever the ring table changes, and compare the bandwidths at the band and trim chosen before.

## Random jitter estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the random jitter is an estimate from the ISF and `.noise`, never from a noise simulation. The white noise current of each kick's bias point, weighted by the square of that node's own ISF, gives the ring's white accumulated jitter, σ²(τ) = κ²·τ, summed over the ten ring nodes as independent sources. Each node's flicker is weighted by its ISF itself and turns into a slow frequency error. The two outputs of a stage share its footer, so their noise is partly correlated, which this sum leaves out. The pump's noise current is on for the overlap of every comparison and moves vctrl. The reference buffer's voltage noise from 10 kHz to 10 GHz over its slew gives the jitter of each reference edge.

Each source is passed through the sampled loop of the model (`model/noise.py`). Within a reference period the output's edges are the injected edge and N − 1 ring edges that carry the reference edge's error, the ring's accumulated noise and the loop's period error. Across periods the relative period error d follows

    d[k+1] = d[k] − (g/T_ref)·e[k] − (Kn/C_ctrl)·q[k],

where q is the pump's noise charge. Because e[k] holds T_ref·d[k], a period error alone decays as (1 − g)^k, the same loop as in Loop gain. The spectrum of the edge times, averaged over the N edges of a period, is integrated from 10 kHz to 125 MHz. The model bench takes the estimate at N = 16 with the band and trim that the logic chose in its cold start at N = 16, at the vctrl where that band locks, and it fails when that start does not lock. The terms that enter it are computed in `model/sources.py` from the arrays of the block runs:

| Term | Formula |
|---|---|
| κ², white accumulated jitter per second | sum over the nodes of ½ · cycle mean of h² · S_white, with S_white one-sided and the cycle mean taken by the trapezoid rule over the kicks' phases |
| flicker of the ring's relative frequency, S_y(f) = c/f | c = sum over the nodes of (cycle mean of h · √F)², with S_i(f) = F/f one-sided |
| pump charge per period | S_white · t_on / 2, and the flicker current held over the overlap t_on, sampled once a period |
| reference jitter | √(∫ S_v df from 10 kHz to 10 GHz) / slew |
| white and flicker parts of a .noise spectrum | S(f) = white + flicker/f, least squares relative to S from 1 kHz to 1 GHz |

The mean of h, not of h², enters the flicker term, because a slow current moves every edge of a cycle by its ISF-weighted mean.

The tests hold each step to a known answer:

| Test | Known answer |
|---|---|
| `test_isf_of_known_kicks`, `test_kicks_that_miss_the_ring_fail` | edges moved by h(φ)·q at each kick give h back at each phase, and kicks that move nothing stop the fit |
| `test_kappa_of_a_flat_spectrum`, `test_kappa_against_white_current_in_time` | eight nodes of a flat spectrum give κ² = 4·h²·S, which a simulation in time of white current through the ISF matches within 4 % |
| `test_kappa_sums_each_node_with_its_own_noise`, `test_cycle_mean_weighs_uneven_phases`, `test_kicks_carry_their_charge` | each node adds its own h²·S in either order, unevenly spread phases still give the cycle mean, and each kick of the deck carries 0.2 fC |
| `test_flicker_takes_the_mean_of_the_isf`, `test_flicker_level_holds_the_variance_of_its_band` | eight nodes give 8·(mean h)²·F, none from a bare sine, and c·ln(f₂/f₁) of variance in a band |
| `test_pump_white_charge_against_current_in_time`, `test_pump_flicker_holds_the_variance_of_its_band` | S·t_on/2 against a simulation in time, and t_on²·F·ln(f₂/f₁) |
| `test_reference_jitter_from_a_flat_voltage`, `test_white_and_flicker_split` | √(S·(10 GHz − 10 kHz))/slew, and both parts of white + flicker/f back |
| `test_edge_spectrum_matches_the_recurrence_in_time` | each source's spectrum against the recurrence above run in time with white noise (seed 1, 32768 periods, g = 0.1), within 15 % in each of five bands. With (1 − g)·d[k] in place of d[k], the lowest band of the ring and pump sources moves by 40 % or more |
| `test_injected_ring_holds_the_mean_of_its_accumulated_variance`, `test_reference_jitter_passes_to_every_edge` | with no loop, κ²·T·(N − 1)/2 over all offsets, and the reference's jitter at every edge |

## Bandwidth

The bandwidth is that of the sampled phase-error transfer g·z⁻¹ / (1 − (1 − g)·z⁻¹) at f_ref = 250 MHz, whose −3 dB point is

    cos(2π f₋₃ T_ref) = (1 + (1 − g)² − 2g²) / (2(1 − g)),

so g = 0.05, 0.09 and 0.14 give 2.0, 3.8 and 6.0 MHz. g itself is taken from the model's own settling: the ring tables are scaled by one factor, as a drift would move them, so that the loop locks exactly at the vctrl in question (N ring periods there last T_ref + λ_inj + offset), and the model settles after a 0.5 mV step of vctrl either side from the align step. The step keeps the errors within ρ of the zero, about 4 ps at tt, so that g is the small-signal gain with the pulse gain p. The model bench fits the corner with both temperature ends (−40 and 125 °C) and does this for each N, with the band and trim that the logic chose at lock at the corner's own temperature, at the corner's temperature and at each end. At each temperature the points lie 5 mV inside each fitted trip point, and at the lock vctrl of that band there, whose ring, pump and detector figures are taken at that temperature. Where the lock vctrl lies outside that temperature's trip points, the logic would relock there, so the bench prints that and keeps the two points inside the trips. Each `bandwidth_mhz` line follows a line that gives N, the temperature, the point, the band and the trim.

The tests in `tests/test_model_temperature.py` check the temperature ends and the bandwidth's points:

| Test | Known answer |
|---|---|
| `test_block_figures_follow_the_temperature_straight_between_the_fits` | a pump scaled by 0.6 at −40 °C and 1.2 at 125 °C (and the reverse, with the ends listed in either order) gives the corner's figures at 25 °C, the halfway values at −7.5 and 75 °C, and each end's figures at and beyond it, for the pump, C_ctrl, offset and trips |
| `test_loop_takes_the_pump_at_its_temperature` | with the pump at 1.5 times at 125 °C and 0.6 times at −40 °C, the model's g is 1.5 and 0.6 times the corner's within 5 % |
| `test_a_file_with_temperature_ends_must_hold_every_figure`, `test_a_fitted_file_needs_the_ends_pulse_gains` | an end without a pump table, a trip, the reach or the leakage, a missing or extra end, a garbled table, or a fitted end without pulse gains is refused |
| `test_lock_vctrl_at_each_temperature`, `test_bandwidth_points_inside_the_trips` | the lock vctrl moves down where the ring is faster and up where it is slower and meets N·f_ref there, with an end's own offset; the points lie 5 mV inside each trip, with the lock vctrl only where it lies within them |

## Agreement with the transistor loop

The loop bench fits the model at its corner and starts it from the main run's preset state: N = 16, the preset band and trim, vctrl 10 mV off the lock point and the align step, with pfd_en one period after inj_en. Both settling responses are taken relative to their own final values. model_error_pct is the larger of the difference of their fitted g, as a share of the model's, and the largest difference of e[k] over the first 40 periods, as a share of the transistor loop's first error.

Two properties of the transistor run itself enter the comparison, and `model.compare` takes both from the run's waveforms:

| Property | Size | What the model is given |
|---|---|---|
| vctrl lifted by the supply's rise at the start, through the pump's coupling | +0.3 mV at ss, +0.6 mV at tt, +1.0 mV at ff, about 5 to 10 ps of the first error | `start_vctrl`: vctrl at the first reference edge, in place of the preset |
| the ring slowed by the run's step limit | a 50th of the ring period (5 ps at N = 16); 0.2 % of frequency, 8 ps of the first error, against 2.5 ps | `run_step`: the longest step of the run, to which `at_step` moves the ring table with the fitted step slowing |

The loop bench calls `model_response` with both, read from its main run.

## Results

Every figure below comes from the model fitted to block runs of the schematic netlists (no block is drawn), with transistors in ngspice. The fits were run outside signoff with `python3 -m model.fit CORNER`, which takes the kit's corner header and build/netlists. Random jitter is an estimate from the ISF and `.noise`, as above.

| Fitted at the corner | tt | ss | ff |
|---|---|---|---|
| C_ctrl | 1.004 pF | 1.204 pF | 0.804 pF |
| pump up at vdd/2, trim law | 6.22 µA + 2.01 µA × trim | 6.23 µA + 1.96 µA × trim | 7.24 µA + 2.28 µA × trim |
| pulse gain at 0.2 V, vdd/2, vdd − 0.2 V | 1.26, 1.27, 1.29 | 1.34, 1.54, 1.41 | 0.93, 1.39, 1.43 |
| detector overlap, offset | 17.9 ps, −6.8 ps | 22.0 ps, −11.0 ps | 13.6 ps, −3.9 ps |
| near window | −17.5 to +17.5 ps | −27.5 to +42.5 ps | −7.5 to +7.5 ps |
| far beyond | −37.5 ps, +22.5 ps | never | −17.5 ps, +12.5 ps |
| vmon trip points | 0.197 V, 0.497 V | 0.190 V, 0.476 V | 0.211 V, 0.525 V |
| ring law residual, rms and worst | 0.25 %, 0.91 % | 0.33 %, 1.19 % | 0.17 %, 0.59 % |
| ISF at tap2, rms | 1.06 ps/fC | 1.38 ps/fC | 0.62 ps/fC |
| random jitter at N = 16, estimate | 0.324 ps | 0.371 ps | 0.257 ps |
| ngspice CPU of the fit | 3.08 min | 3.01 min | 3.61 min |

These fits were made with the detector's first near and far circuit, whose far flag never rose at ss for edges up to 50 ps apart. The rebuilt detector's windows, from a delay line of gates, are given in the design failures. At ff the vmon run stops in "timestep too small" at a 5 ps step and is run again at 2.5 ps, and three of the pulse-gain runs are run again at 1 ps, which is why that fit takes the most CPU. The jitter estimate lies far below the specification's 4 ps at every corner. Its largest terms are the ring's white noise and the reference buffer, and at ff the pump. Note that it counts the eight ring nodes as independent sources, so a footer's noise, which reaches both outputs of its cell through the node src, enters only through each output's own noise current, and the multiplexer's noise is left out.

The model bench ran at tt with the logic testbench's runner (cold starts in Icarus against the tt fit). The same cold starts and bandwidths were taken at ss and ff against the fits above. Every N locked in about 2 µs, with the band and trim that the transistor loop bench presets at each corner for N = 16. The bandwidth at vdd/2 lies inside 2 to 6 MHz at tt, and reaches 5.9 to 6.7 MHz at ss and ff. The logic trims the pump from calibration pulses, which carry the held current, while the comparisons carry the pulse gain of 1.4 to 1.5 there. At the trip points the loop gain falls with the oscillator gain, and the bandwidth misses 2 MHz at every corner, as the gain_spread row of the ring bench predicts.

| Corner | N | band, trim at lock | lock time | bandwidth at 0.2 V | at vdd/2 | at vdd − 0.2 V |
|---|---|---|---|---|---|---|
| tt | 12 | 25, 3 | 1.968 µs | 0.59 MHz | 5.72 MHz | 1.49 MHz |
| tt | 14 | 19, 3 | 1.956 µs | 0.57 MHz | 5.68 MHz | 1.47 MHz |
| tt | 16 | 14, 2 | 1.968 µs | 0.53 MHz | 4.64 MHz | 1.21 MHz |
| tt | 18 | 10, 2 | 1.996 µs | 0.54 MHz | 4.62 MHz | 1.20 MHz |
| ss | 12 | 10, 5 | 1.948 µs | 1.83 MHz | 6.22 MHz | 1.92 MHz |
| ss | 14 | 6, 5 | 1.952 µs | 1.82 MHz | 6.12 MHz | 1.88 MHz |
| ss | 16 | 3, 5 | 1.944 µs | 1.80 MHz | 5.95 MHz | 1.83 MHz |
| ss | 18 | 1, 6 | 1.936 µs | 2.00 MHz | 6.72 MHz | 2.02 MHz |
| ff | 12 | 55, 1 | 2.032 µs | 0.08 MHz | 6.29 MHz | 1.23 MHz |
| ff | 14 | 44, 1 | 2.028 µs | 0.08 MHz | 6.42 MHz | 1.24 MHz |
| ff | 16 | 36, 1 | 2.004 µs | 0.09 MHz | 6.47 MHz | 1.24 MHz |
| ff | 18 | 29, 1 | 2.008 µs | 0.10 MHz | 6.58 MHz | 1.25 MHz |

The model bench was run again at tt (`signoff sim signoff/mdll.toml model --corner tt`, schematic netlists of this build) with the fit as it now stands, one ngspice run at a time. The fit took 4.84 minutes of ngspice CPU, against 3.05 in the CI run on 3ba2cba, for the lock bands, the select run and the two step runs. Every N locked in 1.956 to 1.992 µs with the same bands and trims as in the table above. The bandwidth at vdd/2 is 6.42, 6.47, 5.26 and 5.29 MHz for N = 12, 14, 16 and 18 (g 0.149, 0.150, 0.124, 0.124), and 0.60 to 1.20 MHz at the trip points. The random jitter estimate at N = 16 is 0.316 ps.

The model bench was run once more at tt on commit e045579 (`signoff sim signoff/mdll.toml model --corner tt`, schematic netlists of this build, two ngspice runs at a time), with the noise terms in `model/sources.py`, the fitted pulse reach and the jitter estimate at the cold start's band and trim. The fit took 5.06 minutes of ngspice CPU. The fitted reach is 15.3, 9.4 and 8.7 ps at 0.2 V, vdd/2 and vdd − 0.2 V, against the 5 ps that was set by hand before, with pulse gains of 1.28, 1.51 and 1.36 and far gains of 1.06, 1.06 and 1.05. Every N locked in 1.956 to 1.988 µs with the bands and trims of the table above. The bandwidth at vdd/2 is 6.73, 6.79, 5.51 and 5.54 MHz for N = 12, 14, 16 and 18, and 0.61 to 1.52 MHz at the trip points. The ISF's shifts were 197 fs rms against a standard error of 3.6 fs from the scatter of the edges. With band 14 and trim 2 of the cold start at N = 16, at 0.351 V (g = 0.128), the random jitter estimate is 0.313 ps, of which the reference takes 0.197 ps, the ring's white noise 0.219 ps, its flicker 0.002 ps and the pump 0.106 ps.

The model bench was run at tt on commit 189b1fb (`signoff sim signoff/mdll.toml model --corner tt -j 2`, schematic netlists of this build, two ngspice runs at a time), with the ring, pump and detector fitted at −40 and 125 °C as well as at 25 °C. Every N locked in 1.952 to 1.972 µs with trim 3, in bands 25, 19, 14 and 11. The lock vctrl lay inside the trip points at every temperature, so each N has nine points. The table gives the bandwidth and g at each, all with the trim chosen at 25 °C. 29 of the 36 values lie outside 2 to 6 MHz. At the lock vctrl g stays within 0.118 to 0.157 at every temperature, above 0.14 at 25 and −40 °C, because the calibration pulses carry the held current while the comparisons near vdd/2 carry 1.5 to 1.7 times its charge per ps of skew. Next to the trip points the loop gain collapses when cold: 5 mV inside vlow it falls from g = 0.097 at 125 °C to 0.028 at 25 °C and 0.006 at −40 °C.

| N | Temperature | 5 mV inside vlow (0.202 V) | at the lock vctrl | 5 mV inside vhigh (0.492 V) |
|---|---|---|---|---|
| 12 | 25 °C | 1.15 MHz (g 0.029) | 0.352 V: 6.33 MHz (g 0.147) | 1.00 MHz (g 0.025) |
| 12 | −40 °C | 0.25 MHz (g 0.006) | 0.339 V: 6.67 MHz (g 0.154) | 0.81 MHz (g 0.020) |
| 12 | 125 °C | 4.07 MHz (g 0.097) | 0.365 V: 5.73 MHz (g 0.134) | 1.33 MHz (g 0.033) |
| 14 | 25 °C | 1.13 MHz (g 0.028) | 0.351 V: 6.44 MHz (g 0.149) | 1.01 MHz (g 0.025) |
| 14 | −40 °C | 0.25 MHz (g 0.006) | 0.339 V: 6.76 MHz (g 0.156) | 0.82 MHz (g 0.020) |
| 14 | 125 °C | 4.05 MHz (g 0.097) | 0.364 V: 5.87 MHz (g 0.137) | 1.34 MHz (g 0.033) |
| 16 | 25 °C | 1.13 MHz (g 0.028) | 0.346 V: 6.81 MHz (g 0.157) | 1.00 MHz (g 0.025) |
| 16 | −40 °C | 0.25 MHz (g 0.006) | 0.335 V: 6.71 MHz (g 0.155) | 0.81 MHz (g 0.020) |
| 16 | 125 °C | 4.03 MHz (g 0.096) | 0.357 V: 6.34 MHz (g 0.147) | 1.33 MHz (g 0.033) |
| 18 | 25 °C | 1.13 MHz (g 0.028) | 0.355 V: 6.22 MHz (g 0.144) | 0.99 MHz (g 0.025) |
| 18 | −40 °C | 0.26 MHz (g 0.006) | 0.341 V: 6.64 MHz (g 0.153) | 0.81 MHz (g 0.020) |
| 18 | 125 °C | 4.00 MHz (g 0.096) | 0.376 V: 5.02 MHz (g 0.118) | 1.32 MHz (g 0.033) |

The block figures of that fit at each temperature are below. The vmon run samples its ramp once a reference period, 7 mV apart, so its trip points resolve only to that step, and they moved by less than it. The random jitter estimate at N = 16 (band 14, trim 3, 0.346 V, g = 0.156) is 0.540 ps, of which the pump takes 0.473 ps.

| Figure | −40 °C | 25 °C | 125 °C |
|---|---|---|---|
| pump up at vdd/2 | 4.31 µA + 1.52 µA × trim | 5.86 µA + 2.03 µA × trim | 8.94 µA + 2.88 µA × trim |
| C_ctrl | 1.007 pF | 1.007 pF | 1.007 pF |
| pulse gain at 0.2 V, vdd/2, vdd − 0.2 V | 1.30, 1.54, 1.37 | 1.41, 1.56, 1.39 | 1.54, 1.66, 1.53 |
| pulse reach at 0.2 V, vdd/2, vdd − 0.2 V | 15.4, 11.0, 9.2 ps | 10.1, 9.5, 7.8 ps | 8.4, 7.2, 5.3 ps |
| near window | −23.8 to 23.8 ps | −26.3 to 23.8 ps | −28.7 to 26.2 ps |
| offset, overlap | −0.30 ps, 19.5 ps | −0.15 ps, 20.6 ps | +0.32 ps, 21.1 ps |
| vlow, vhigh trip points | 0.1974 V, 0.4974 V | 0.1974 V, 0.4974 V | 0.1974 V, 0.4974 V |

The fit took 11.12 minutes of ngspice CPU, against 4.8 minutes without the temperature ends: 3.49 minutes for −40 °C (2.33 for the blocks, 1.16 for the ring) and 2.24 minutes for 125 °C (1.16 and 1.08). The whole bench took 677 s of CPU and 499 s of wall time.

With C_ctrl entered as 10 pF in cp.sch, the capacitance run reads 10.0 pF, and at N = 16, band 14, trim 2 and tt the bandwidth falls from 4.64 to 0.45 MHz at vdd/2. The logic was not run against the faulty fit.

The agreement below was computed from the main runs of the CI run on commit 3ba2cba at each corner (schematic, transistors), saved with their logs, with `python3 -m model.compare`. The model is that run's own model-bench fit at the corner, with the runs that the fit has since gained (lock bands, step slowing, select run, far gain) made with the same cell netlists and corner headers.

| Added to the fit | tt | ss | ff |
|---|---|---|---|
| lock bands run (N = 12, 14, 16, 18) | 25, 19, 14, 10 | 10, 6, 3 (1 is in the table) | 55, 44, 35, 29 |
| step slowing, per (step/T)² | −8.1 | −9.0 | −7.7 |
| msel rises before the ring edge, release | 0.254 T, 0.632 T | 0.228 T, 0.642 T | 0.268 T, 0.623 T |
| injection lead, release lead | 8.8 ps, 12.3 ps | 7.9 ps, 13.1 ps | 9.1 ps, 11.7 ps |
| core scale of the ring tables | 1.00109 | 1.00110 | 1.00091 |
| pulse gain at 0.2 V, vdd/2, vdd − 0.2 V | 1.27, 1.44, 1.31 | 1.48, 1.67, 1.45 | 1.34, 1.39, 1.30 |
| far gain at the same levels | 1.09, 1.11, 1.10 | 1.14, 1.13, 1.11 | 1.07, 1.08, 1.06 |
| ngspice CPU of these runs, the pulse runs included | 2.2 min | 1.8 min | 2.2 min |

| Corner | g, transistors | g, model | largest e[k] difference | model_error_pct |
|---|---|---|---|---|
| tt | 0.143 | 0.120 | 18.9 % | 19.3 |
| ss | 0.205 | 0.110 | 36.4 % | 86.8 |
| ff | 0.143 | 0.139 | 6.2 % | 6.2 |

The same model without the far gain (the pulse gain for every skew) gives 11.5 at tt, 36.3 at ss and 30.2 at ff. With the preset vctrl and no step limit, as the loop bench passes them now, it gives 24.4, 87.9 and 32.0. The model as it stood at that run gives 22.3, 64.4 and 59.0 against the same saved runs (the loop bench printed 22.5, 64.2 and 58.8 with its own fits).

At ff the model now follows the first periods: the release restarts the ring before the reference edge in the first four periods, as on transistors, and the errors of the two lie within 10 ps from the first period on (−106.4, −117.6, −115.9, −101.2 and −75.0 ps against −110.0, −121.3, −121.0, −108.7 and −84.7 ps). The model's ring lies within 0.04 % of the core's at the same vctrl in all three runs, and the first errors agree within 4 ps.

At tt and ss the transistor loop moves vctrl by more per ps of error than the block runs do. The comparison deck at the loop's trim (trim 3 at tt, 5 at ss) gives 13 to 14 µV/ps at tt and 14 to 15 µV/ps at ss for skews of 20 to 60 ps, and 16 to 22 µV/ps within 5 ps of the zero, as the far and pulse gains have it. The loop moves vctrl by 19 to 21 µV/ps in its first four periods at tt (errors of 50 to 90 ps), by about 14 µV/ps in the next five, and by 15 to 17 µV/ps after that. At ss it moves by 22 µV per ps of the detector's pulse-width difference between its first and ninth periods, and the width difference then changes 1.4 times as fast as the error, so the loop settles faster than any fitted gain gives and then creeps over its last 10 ps for 30 periods. To find where the extra charge enters, the pfd, bias and pump alone were driven with the loop's own ref_clk, out_n and sel waveforms (ideal sources, 5.5 ns before the comparison, from an operating point), with vctrl on the pump's own capacitor:

| Run, period | Error | vctrl step in the loop | vctrl step of the pfd, bias and pump alone |
|---|---|---|---|
| tt, 2 | −71.2 ps | −1.278 mV | −0.860 mV |
| tt, 6 | −41.8 ps | −0.448 mV | −0.496 mV |
| ss, 4 | −34.3 ps | −0.815 mV | −0.413 mV |
| ss, 8 | −17.6 ps | −0.299 mV | −0.158 mV |
| ss, 12 | −13.0 ps | −0.063 mV | −0.068 mV |

The pulse widths are the loop's, and where the loop carries more, the extra charge leaves vctrl in the first 25 to 50 ps of the down pulse. The core's other loads on vctrl are not the cause: the fit's comparison deck now carries them, and they move a comparison's charge by about 2 %. The loop run starts the pump from rest, and its balance amplifier has not settled by the first comparisons, which carries the extra charge (design failures, "Model agreement: the pump starts the loop run unsettled").

The fit's comparison deck with the core's loads, at the main run's 5 ps step, gives these figures (`python3 -m model.fit` at each corner on this build, schematic, one run of each). The agreement is taken against the saved main runs of the CI run on commit cfd3182 with `python3 -m model.compare`, before with that run's own model-bench fit and after with the fit here.

| Figure | tt | ss |
|---|---|---|
| pulse gain at 0.2 V, vdd/2, vdd − 0.2 V | 1.45, 1.41, 1.20 | 1.74, 2.00, 1.64 |
| far gain at the same levels | 1.06, 0.94, 1.07 | 1.16, 1.06, 1.07 |
| pulse reach at the same levels | 7.3, 13.4, 16.8 ps | 9.5, 6.9, 7.0 ps |
| pulse gain, far gain and reach at vdd/2 and 2.5 ps | 1.48, 1.05, 9.2 ps | 1.92, 1.09, 7.0 ps |
| calibration charge c (sel high, ring period) | 0.761 (94.0 of 247.2 ps) | 0.753 (93.1 of 247.1 ps) |
| g, transistors / model before / model after | 0.089 / 0.112 / 0.100 | 0.090 / 0.119 / 0.110 |
| largest e[k] difference before / after | 12.3 / 15.0 % | 22.3 / 23.6 % |
| model_error_pct before / after | 20.6 / 15.0 | 24.5 / 23.6 |
| pulse runs, select run, whole fit (ngspice CPU) | 62.3 s, 58.5 s, 5.80 min | 45.6 s, 67.0 s, 5.22 min |

At ff, at the 5 ps step, the near and far lines give no knee on the early side at two levels. At 0.2 V they are almost parallel (0.99 and 0.99) and meet 6.4e5 ps early, and at vdd − 0.2 V the zero lies about 5 ps early of the near pair's middle and the lines meet 79 ps on the late side. The far slope is measured from the inner far comparison out, so the reach is now taken as the distance to that comparison wherever the lines meet beyond it, on the late side or never, and the fit logs it (9.7 and 15.1 ps there at ff). Earlier the fit stopped at vdd − 0.2 V and had no figure at ff. At tt the pulse runs took 62.3 s of CPU while two replay runs shared the machine, against 36.5 s for the earlier deck (four comparisons 0.4 ns apart at 2 ps, no loads); side by side on a shared machine, the loads took a five-comparison run at vdd/2 from 9.4 to 10.3 s at 2.5 ps and from 5.0 to 9.5 s at 5 ps, and the rest comes from the longer spacing, the dropped first comparison and the run at 2.5 ps. No run has measured the deck alone on a quiet machine. The select run's window with injection off adds about 10 s.

### Agreement within the pulse reach

model_agreement now fits g to each response over the periods from which it stays within the fitted pulse reach (at the run's last vctrl) of its own final value, at least eight of them, and the shape term takes the whole settling from the same final values. The first errors lie far beyond the reach, where the far gain rules, so a g fitted over the whole settling could not tell two small-signal gains 34 % apart (the test on two synthetic settlings gives 25 and 34 % with the new fit, under 12 % with the old). Against the saved main runs of the CI run on commit cfd3182, with fits of the blocks from the model bench (`signoff sim`, schematic, ff on commit 3a1f78d and ss on commit 556e896, the same fit but for the ISF), the figures are:

| Corner | g within the reach, transistors / model | periods from | largest e[k] difference | model_error_pct |
|---|---|---|---|---|
| ss | 0.159 / 0.183 (13.2 %) | 18 / 17 | 25.0 % | 25.0 |
| ff | 0.169 / 0.152 (11.1 %) | 20 / 19 | 21.6 % | 21.6 |

The small-signal g now agrees within about 13 %, and the shape term sets the figure. It carries the first four periods, in which the transistor loop's pump has not settled (design failures, "Model agreement: the pump starts the loop run unsettled"). The figure at tt and the figures of the loop bench itself come from the CI run, which the pending list names.

## Using the model

| Command | What it does |
|---|---|
| `PYTHONPATH=. python3 -m model.fit tt` | runs the block decks at tt into build/fit/tt and writes parameters.json there |
| `PYTHONPATH=. python3 -m model.compare tt SAVED build/compare/tt [PARAMETERS]` | agreement with a saved loop bench folder (command.log and main/run.raw), fitting again unless a parameters file is given |
| `signoff sim signoff/mdll.toml model --corner tt` | the model bench: fit, jitter estimate, the logic's cold starts, bandwidths |
| `PYTHONPATH=. python3 -m model.compare_fits OLD.json NEW.json --logs OLD.log NEW.log` | two fits of one corner figure by figure against the fit's tolerances |
| `PYTHONPATH=. python3 -m pytest -q tests/test_model.py tests/test_model_noise.py tests/test_model_sources.py` | the model's own tests, without ngspice |

In Python you build a loop from a parameter file and step it with the logic's outputs:

```python
from model.loop import Controls, Loop
from model.parameters import Parameters

loop = Loop(Parameters.load("build/fit/tt/parameters.json"), seed=0, vctrl=0.35)
observed = loop.period(Controls(band=16, trim=2, nsel=2, inj_en=True, align=False, pfd_en=True, cal_up=False,
                                cal_dn=False, cnt_en=False, cnt_rst_n=True, pre=False, bias_en=True))
```

`model.parameters.nominal()` gives a hand-set set like tt for unit tests and for the logic testbench's own tests. Note that it is never used for a printed figure.

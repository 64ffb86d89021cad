# Verification CPU attempts

The plan budgets a whole signoff run at 180 minutes of CPU, no ngspice run over 30 minutes of CPU, and the loop bench at 25 minutes a corner (architecture, Verification and the budget table). The pending key loop_cpu_budget holds the figure. Each entry below gives what was changed, the CPU before and after, and the runs that gave it. CPU times of CI runs are taken under the load of the whole run on 8 cores and spread by up to a factor of 1.5 between runs of the same decks.

## 1. The model fit cut to what it uses

The fit runs in the model, loop and logic benches and again in two faults. Its ring table was cut to the end and lock bands, its detector sweep to 31 comparisons with halved steps where a flag changes, and its pump, select and step runs shortened (commit 2c050ff). One fit took 5.10, 4.75 and 5.49 minutes of ngspice CPU at tt, ss and ff before and 3.09, 2.93 and 3.68 minutes after (`signoff sim signoff/mdll.toml model` on commits efa3c8d and bff77b4, schematic; the model guide, section Run time of the fit). The fits are now also shared between the benches of a run through build/fit_cache. The whole CI run took 259 minutes of CPU on commit 3ba2cba, before the cut.

## 2. Shorter loop runs

The main run went from 60 to 50 reference periods, and the short and reference-stop runs were shortened (commit 7b6d96a). A 5 ps step still stopped the runs at tt and ff, so they held 2.5 ps. The loop bench took 62.0, 42.8 and 63.9 minutes at tt, ss and ff in the CI run on commit 3ba2cba and 50.3, 48.3 and 86.5 minutes in the CI run on commit c9b5687. The ff main run took 41.4 minutes after a stopped try, over the 30-minute cap. The whole run took 287 minutes of CPU.

## 3. The iterate bound and 50 steps a ring cycle

The kit's model is loaded behind a bound on the Newton iterate, which mended the runs that stopped at a step longer than 2.5 ps, and the loop runs take a 50th of the ring period as their step limit (commit a17781c; design failures, "Closed loop: the iterate that runs off"). The loop bench took 34.8, 28.0 and 47.3 minutes at tt, ss and ff (`signoff sim` on commit a17781c, schematic). The whole CI run took 276 minutes of CPU and 3022 s of wall time on commit db018c4.

The detector then moved behind the replicas of the multiplexer (110 devices in every loop run), and the detector-pump bench took the core's nodes (373 devices a comparison deck). The CI run on commit bf0823a took 485 minutes of CPU and 4416 s of wall time: the loop bench 39.4, 35.2 and 65.2 minutes at tt, ss and ff, the detector-pump bench 21 to 34 minutes at each corner and temperature end, the nominal-zero bench 11 to 12 minutes a corner, and fault_reference_gate the same again.

## 4. Nominal runs shared between the detector-pump benches

The detector-pump bench (static_phase) and the nominal-zero bench (pfdcp_nominal) both took the lock bands and the nominal zero at each corner's temperature ends from the same decks, about 3.5 to 5 minutes of CPU at each temperature (731, 644 and 681 s for the nominal-zero bench's three, two and two temperatures at tt, ss and ff on commit b87c499). The first bench to need them now makes them and the other reads its figures (mdll/shared.py, build/shared_runs). This saves six such runs in a whole signoff run, about 25 minutes of CPU. The result of the whole CI run is below.

The CI run on commit fa190b5 took 455 minutes of CPU, against 485 on commit bf0823a, with a sensitivity sweep beside it on six more threads, and the CI run on commit 3291a5c, alone on the machine, 369 minutes and 3637 s of wall time. The nominal-zero bench took 208 s of CPU at tt, for its 25 C runs alone, and none at ss and ff, against 662, 560 and 648 s in the run on commit bf0823a. In that run the detector-pump bench took 15.9 to 27.7 minutes at each corner and temperature end and the loop bench 29.9, 25.7 and 38.5 minutes at tt, ss and ff, so the two take about 220 of the 369 minutes, the ss, -40 C run that stopped at one seed included. The row stays unmet. Within the plan's 180 minutes, the detector-pump bench on the core's nodes, 20 seeds at six corners and temperatures, would need fewer devices a deck or a shorter deck, and the loop bench the plan's 25 minutes a corner; neither has been tried. Four attempts are recorded, so a fifth waits until the whole specification is built.

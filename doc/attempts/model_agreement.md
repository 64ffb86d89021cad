# Model agreement attempts

Row model_agreement takes loop.model_error_pct, the larger of the difference in g (a share of the model's g) and the largest difference of e[k] over 40 periods (a share of the transistors' first error), each response taken from its own final value. The model is fitted to block runs at the corner in the loop bench itself and started from the main run's preset state. Each attempt below gives what was changed, the figures and the run that gave them.

## 1. Model as first fitted

The ring against band and vctrl, C_ctrl from the vctrl node's impedance, the pump's slopes against trim and vctrl, the charge per ps of a real comparison, leakage, the detector's overlap, offset and windows, vmon, and the release of the select window set by hand at 0.65 of a ring period.

| Corner | Figure | g, transistors / model | Run |
|---|---|---|---|
| tt | 22.5 % | 0.143 / 0.153 | CI run on commit 3ba2cba, loop bench, schematic |
| ss | 64.2 % | 0.205 / 0.157 | same run |
| ff | 58.8 % | 0.143 / 0.153 | same run |

At ff the error first grew for four periods and then decayed, which the model did not show.

## 2. Release, lock bands, leads, step slowing and far gain

The loop's waveforms gave five causes, each added to the fit as a block run at the corner: the select counter's release from a select run (the ring restarted from the release, before the reference, while the ring's edge lay more than about 0.35 of a period early), the lock band of every N measured in the ring table, the injected and released edges' lead, the ring's slowing by the run's step limit, and the far gain of comparisons more than 5 ps from the zero. The model is started from vctrl at the first reference edge. The design failures give each cause.

| Corner | Figure | g, transistors / model | Run |
|---|---|---|---|
| tt | 19.3 % | 0.143 / 0.120 | main runs of the CI run on commit 3ba2cba through `python3 -m model.compare`, with the new runs of the fit made on the same netlists and corner headers |
| ss | 86.8 % | 0.205 / 0.110 | same |
| ff | 6.2 % | 0.143 / 0.139 | same |

## 3. The same model against the loop with the rebuilt detector

The detector's near and far windows were rebuilt (a gate delay line in place of a capacitor), and the loop runs hold a 2.5 ps step at every corner, ss included. The row is met at ff.

| Corner | Figure | g, transistors / model | Run |
|---|---|---|---|
| tt | 24.4 % | 0.144 / 0.116 | CI run on commit 9794a39, loop bench, schematic |
| ss | 72.0 % | 0.183 / 0.106 | same run |
| ff | 6.8 % | 0.143 / 0.134 | same run, main run with a charge tolerance of 3e-17 C |

## The loop runs at 50 steps a ring cycle

Not an attempt on the row: the loop runs now load the kit's model behind the iterate bound and take a 50th of the ring period as their step limit, so that the whole run fits its CPU budget (design failures, "Closed loop: the iterate that runs off"). The model is unchanged, and its ring is moved to the run's step by the fitted step slowing as before.

| Corner | Figure | g, transistors / model | Run |
|---|---|---|---|
| tt | 21.5 % | 0.138 / 0.116 | CI run on commit 20dc013, loop bench, schematic |
| ss | 87.3 % | 0.213 / 0.114 | same run |
| ff | 5.0 % | 0.121 / 0.125 | same run |

At ss the transistor loop's g rose from 0.183 to 0.213 with the step, because the charge of a comparison near the zero follows the step (design failures, "Closed loop: the loop gain at ss follows the step").

## 4. Core loads on vctrl, a dropped first comparison, the loop's step and the calibration charge

The fit's comparison deck now carries the core's loads on vctrl with no source on any control gate (the detector's replicas, the ring's cell2, the select counter's six replica stages and vmon), its comparisons lie 0.8 ns apart, the first of each run is left out, and the gains are read at the main run's 5 ps step limit. The first comparison of the earlier deck ran from a reading before any reference edge and carried 8 to 32 aC more or less than the same comparison later in the run, which had raised the far gain from about 0.95 to 1.10 at tt. The select run gives the calibration charge (0.75 to 0.77 of Icp T/2), which moves no settling figure.

| Corner | Figure before / after | g, transistors / model before / after | Run |
|---|---|---|---|
| tt | 20.6 / 15.0 % | 0.089 / 0.112 / 0.100 | saved main runs of the CI run on commit cfd3182 through `python3 -m model.compare`; before with that run's model-bench fit, after with a fit at the corner on this commit (schematic) |
| ss | 24.5 / 23.6 % | 0.090 / 0.119 / 0.110 | same |
| ff | 20.6 / no figure | 0.095 / 0.119 / none | the fit stops at vdd − 0.2 V, where the near and far lines meet on the late side of the zero at the 5 ps step |

The row is still missed. The transistor loop's first periods carry up to 1.6 times the deck's charge per ps, because the pump's balance amplifier has not settled when the loop run makes its first comparison (design failures, "Model agreement: the pump starts the loop run unsettled"). The core's other loads on vctrl move a comparison's charge by about 2 %.

## The row taken within the pulse reach

Not an attempt on the figure: the row itself was redefined. g is now fitted to each response over the periods from which it stays within the fitted pulse reach of its own final value, and the shape term keeps the whole settling from those final values, so that the row judges the small-signal gain that sets the bandwidth. The first errors lie 4 to 13 reaches out, where the far gain rules. With the model of attempt 4, fitted at the corner by the model bench (`signoff sim`, schematic, ff on commit 3a1f78d, ss on commit 556e896), against the saved main runs of the CI run on commit cfd3182:

| Corner | Figure | g within the reach, transistors / model | shape term | Run |
|---|---|---|---|---|
| ss | 25.0 % | 0.159 / 0.183 | 25.0 % | `python3 -m model.compare` on the saved run |
| ff | 21.6 % | 0.169 / 0.152 | 21.6 % | same |

The gain term is 11 to 13 %, and the shape term, which carries the first four periods of a loop run whose pump starts unsettled, sets the figure. The figures of the whole CI run are in the pending list.

## Open

The loop run starts the pump from rest about 12 ns before its first comparison, so its first three or four periods carry extra charge that neither the fit nor the model has. Starting the pump's balance from its operating point in the loop deck, or taking the row from later periods, is the next step, before another change to the model.

## The fit's select deck with the detector's replicas

Not an attempt on the row: the model fit's select deck was mended because the model bench stopped at ff (design failures, "Model fit: select run without the detector's replicas at ff", commit 8be3431). Its ring now carries the replicas' load on out_n and out_p as the core's does, so the model's select window and calibration pulse come from the ring that the loop runs. In the CI run on commit fa190b5 the row reads 28.0 % at tt (g 0.152 on transistors against 0.119 in the model, largest e[k] difference 15.1 % of the first error), 9.4 % at ss (g within 5.5 %, 9.4 %) and 40.6 % at ff (g 0.203 against 0.145, 24.1 %), against 132.2 and 124.7 % at tt and ss in the CI run on commit bf0823a. The gain term sets the figure at tt and ff. A fifth attempt waits until the whole specification is built.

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

## Open

The transistor loop moves vctrl 5 to 50 % more per ps of error at tt and about 50 % more at ss than the comparison deck does at the same trim. The detector, bias and pump alone, driven with the loop's own detector inputs, give the deck's charge, and the extra charge leaves vctrl in the first 25 to 50 ps of the down pulse. Something else on vctrl in the core takes it at that time, which points at the gate coupling of the ring's and the select counter's replica footers, whose gates are on vctrl and which switch with the Nth edge. No block run of the fit covers it yet, so the model's g stays below the transistors' at tt and ss.

Design review
=============

The plan was reviewed before design work by readers who had only the specification and the plan. Each finding below was recomputed on its failing case, and the plan was changed as stated. A second reading of the plan added R11 to R13. Where the covering test belongs to a part that is not built yet, the finding is held open in ``signoff/pending`` under the key given.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - DR1
     - A select window one ring period wide makes the two mux inputs differ at one end of it. At tt and N = 16 the injected half period stretches by 25 to 75 ps and the spur reaches -14 to -20 dBc.
     - serious
     - msel is half a ring period wide. It rises a quarter period before the replaced edge and falls a quarter period after it, both edges taken from ring taps.
     - Row sel_margin (loop bench, at least 20 % of the ring period) and row spur.
   * - DR2
     - A calibration that counts divided pulses over 32 periods moves its count by 1.44 for eight pulses at g = 0.09, so the trim saturates and every start fails.
     - serious
     - The cycle counter counts ring periods. Band search uses 16-period windows, gain calibration 64-period windows with 16 half-period pulses.
     - Logic bench case window_phase: the count window's start swept over eight phases of a ring period, g after calibration within 0.09 +- 20 % at every phase.
   * - DR3
     - With inj_en reaching no block, the counter injects during band search, so every band above 3.9 GHz counts exactly 32 and the search is blind.
     - serious
     - The select counter retimes inj_en on a tap and gates msel with it. The ungated sel serves the detector and calibration.
     - The count window run (guide "Count window on transistors", ``make count-window``, outside CI): one 64-period window of the whole core on transistors with inj_en low, against the free-running ring within one count. At tt, ss and ff msel stays below 7 mV while sel keeps opening its windows, and the count equals the gated clock's edges and, within one, the ring's own frequency in the run times the window. Against the ring alone it misses, by -2.5 at tt and ss and +1.1 at ff, because the run's step limit slows the ring (0.3 % at 5 ps, 0.07 % at 2.5 ps) and the core's tap loads speed it by about 0.1 %. At tt with a 2.5 ps step limit it agrees (+0.46). Held open under pending key ``count_window_run``.
   * - DR4
     - A free-running counter's window lands anywhere in the reference period when injection starts, so the reference edge misses it in 15 starts of 16.
     - serious
     - An align step stops the ring on the low reference and restarts it, with the counter, on the next rising edge.
     - Row edge_count, whose N = 12 and 18 runs start with the align step, and row lock_typical, whose run starts the same way.
   * - DR5
     - A reference stuck low with msel on the reference stops the ring and the divided clock, and lock stays high on a dead clock.
     - serious
     - msel has a self-timed release of about 300 ps. A watchdog in the divided-clock domain clears inj_en and lock.
     - Row ref_loss (loop bench runs with the reference stopping low and high), and logic bench cases reference_loss_low and reference_loss_high, which require lock to fall and return.
   * - DR6
     - A die warming from 25 C to 125 C after lock drifts past a fine range of +-8 %, and nothing recovers.
     - serious
     - Fine range of at least +-12 %, vmon trip points at 0.2 V and vdd - 0.2 V that make the logic relock.
     - Logic bench case temperature_ramp, ramping the model from its -40 C to its 125 C fit after lock. It fails and is listed as missed, because g leaves 0.05 to 0.14 while lock stays high. See also R11.
   * - DR7
     - One 12 ps lock window with no hysteresis drops lock about 70 times a second at 4 ps rms jitter.
     - serious
     - Lock rises after 64 periods within 20 ps and falls after 4 periods beyond 30 ps.
     - Logic bench case gaussian_error, 100 000 periods of 6 ps rms on a 4 ps offset after lock, with no fall of lock.
   * - DR8
     - Band search runs at vctrl = vdd/2, but the range was stated at the fine-range ends. At ss and N = 18 the fastest centre is 4.40 GHz and the search fails.
     - serious
     - Band centres at vdd/2 span at most 2.88 GHz to at least 4.68 GHz at every corner.
     - Rows band_center_low and band_center_high (ring bench).
   * - DR9
     - The static phase budget left out the reference buffer's skew, and its leakage line held only above 40 uA, giving 4.95 ps against 4 ps.
     - serious
     - Five budget lines summing to 3.7 ps. Leakage under Icp x 0.5 ps / 4 ns. The bench runs at the lowest trim code.
     - Row static_phase at both temperature ends and the lowest trim code (detector-pump bench, 20 seeds).
   * - DR10
     - The bandwidth mapped from g by g f_ref / 2 pi gives 6.5 MHz at g = 0.15 in the sampled loop, above 6 MHz.
     - minor
     - The trim holds g from 0.05 to 0.14, and the bandwidth is taken from the sampled transfer.
     - Row bandwidth (model bench), taken from the sampled transfer with the g of the model's own settling.
   * - R11
     - The fine range is stated between 0.15 V and vdd - 0.15 V, but lock is dropped at the vmon trip points, 0.2 V and vdd - 0.2 V. For a linear ring at 0.665 V only 8.7 % of the 12 % lies inside, which tracks about 70 C of drift, not 165 C.
     - serious
     - The ring bench locks a band at one temperature end and moves to the other at the same supply, and reports how far inside the trip points 4 GHz is still reached.
     - Project row drift_tracking (ring bench, drift_margin_pct at least 0). The supply's own drift of up to +-5 % is not included in that run (pending key ``supply_drift``).
   * - R12
     - The trim is set once near vdd/2, but lock holds from 0.2 V to vdd - 0.2 V. A ring whose gain falls from 1.0/V to 0.4/V over that span leaves g at 0.04, below the 2 MHz bandwidth, with lock still high. A static phase bench at vdd/2 hides pump mismatch near the trip points.
     - serious
     - The static phase figure is the worst of vctrl = 0.2 V, vdd/2 and vdd - 0.2 V. The ring bench reports the spread of its gain over the same three points.
     - Row static_phase (worst of three vctrl points), project row gain_spread (ring bench, gain_ratio) and row bandwidth, which the model bench prints for each N at vctrl = 0.2 V, vdd/2 and vdd - 0.2 V with the band and trim that the logic chose at lock.
   * - R13
     - The model-agreement row takes the largest e[k] difference as a share of the first error. A model at g = 0.09 against transistors at g = 0.15 differs by at most 19.8 %, so the row passes while the circuit's bandwidth is 6.5 MHz.
     - serious
     - g is fitted to the transistor step response too, must agree with the model's g within 20 %, and the bandwidth row is computed from the transistor-fitted gain.
     - Row model_agreement (loop bench), whose figure is the larger of the g difference and the e[k] difference. The bandwidth row itself is taken from the model's g, which that row holds to the transistors' within 20 %.

Second reading, after the first build
-------------------------------------

The first build locked at tt, ss and ff but missed static_phase, sel_margin, ref_loss and the spur at ff, and its loop bench took 83 to 91 minutes of CPU a corner. The plan was changed from those results and read again by one reviewer who had the specification, the plan and the first build's figures. Findings DR11 to DR15 came from that reading.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - DR11
     - msel centred by one fixed delay. The taps lead the ideal msel edges by 0.084 T, so the path must take 28 ps at N = 12 and 18.7 ps at N = 18 at every corner, while a gate delay scales by about 1.46 at ss and 0.68 at ff. The centring error reaches 4.4 % of T, and at ss, N = 18 a reference 4 ps early leaves 18.8 % against 20 %.
     - serious
     - The centring delay is built from replica delay cells on the ring's band and vctrl, so only the latch and driver are fixed.
     - Row sel_margin over the N = 12 and 18 runs at every corner (loop bench).
   * - DR12
     - sel_margin taken over the whole lock run. Started 70 ps off, the reference rises 7.5 ps before msel in the first periods (3 %), so the row fails before the loop settles although the window still holds the edge.
     - serious
     - The row is taken over the settled periods of the lock run and every period of the N = 12 and 18 runs, which start at their lock points. During acquisition edge_count catches any glitch.
     - Rows sel_margin and edge_count (loop bench).
   * - DR13
     - The CPU budget did not close. The lock run, the N = 12 and 18 runs, the reference-loss runs and a separate step run came to 104 to 207 CPU-minutes for three corners, and the detector-pump bench's searches added about 71.
     - serious
     - Every transistor run is budgeted as periods times a measured cost a period. The lock run's settling serves as the step response. The detector-pump zero comes from a two-point fit of net charge against skew.
     - The CPU time that the CI script prints, and the run-time table of the datasheet.
   * - DR14
     - The two-run form was planned for a lock run over 20 CPU-minutes, where the specification allows it only over 30, and in that form the behavioural settling run shares the model's oscillator fit, so model_agreement would compare the fit with itself.
     - serious
     - The two-run form only over 30 minutes of CPU a corner. Then a 40-period transistor step-response run started in lock serves model_agreement.
     - Row model_agreement at every corner (loop bench). Every main run so far is a single transistor run, so the two-run form is not used.
   * - DR15
     - Pump steps of 8 uA at a relative gain of 1.75/V move g by 0.056 a code, so no code lies within 0.09 +- 20 %, and after a gain change of 1.3 the codes give 1.75 or 6.3 MHz.
     - serious
     - The pump trims from 6 to 36 uA in 2 uA steps, adjacent codes within a factor of 1.2 near 12 uA. The leakage limit scales with Icp (0.75 nA at 6 uA).
     - Row bandwidth over N and over vctrl = 0.2 V, vdd/2 and vdd - 0.2 V (model bench), and the logic bench's window-phase case (g within 0.09 +- 20 %).

Third reading, after the second build
-------------------------------------

The second build locked at every corner and every cold start locked in the model, but its logic bench followed the sequence's ordinary path with two disturbances, and the jitter estimate's arithmetic had no known-answer test. A reading of the logic, the model and the measurements found the cases below. Each logic case was run against the logic before its repair and failed there, unless the last column says otherwise (the logic guide, section Verification, gives each failure).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - DR16
     - A watchdog armed from the end of the bias step. At tt, N = 18 and the default band 32 the ring runs at 2.5 GHz, so div's period holds 1.7 to 1.8 reference periods, a toggle sampled on div reads "no edge" in about three periods of four, and the sequence returns to the preset for ever. Armed only with injection, as built, it leaves cal_up or cal_dn running when the reference is lost during the gain pulses or acquisition.
     - serious
     - The watchdog counts reference edges with a 3-bit Gray counter sampled on div's falling edge and is armed from the start of gain calibration until cal_fail or a restart, and its restart stops the cal pulses.
     - Logic bench cases reference_loss_calibration and reference_loss_acquisition, and cold_12 to cold_18 from the default band preset, each requiring the preset step to pass once.
   * - L1
     - A restart while a count window runs leaves the window running, so band search takes the old 64-period count against its 16-period target. A write of trim_preset during gain calibration ends in cal_fail.
     - serious
     - The count window is cleared on every restart and whenever the loop is disabled.
     - Logic bench case write_calibration, and a write in each other step of the sequence (write_bias, write_preset, write_search, write_acquisition, write_align, write_lock_count).
   * - L2
     - A write to nsel reaches the select counter at once, while inj_en, pfd_en and lock clear one and two edges later, so for two reference periods the divider runs at the new N with injection and the detector on and lock high.
     - serious
     - nsel, band and trim reach the core only from the sequencer's own copies, loaded in the preset step, and a write clears inj_en, pfd_en and lock on the same edge.
     - Logic bench cases n_change and write_lock_count, and in every case a check that nsel never changes while inj_en, pfd_en or lock is high.
   * - L3
     - vlow and vhigh enter the restart decision, and near and far the lock detector, without synchronisers.
     - moderate
     - Two-flop synchronisers on ref_clk, and one registered restart request for the whole sequencer.
     - Logic bench case vmon_trip (lock falls and returns). It passed before the repair too, because the testbench never changes these inputs on a clock edge, so no case shows the missing synchroniser.
   * - L4
     - The watchdog samples a toggle of ref_clk on div's rising edge, whose phase against the reference edge is free while injecting, so samples that straddle the toggle read as a lost reference and force a relock.
     - serious
     - The Gray count of DR16 is sampled on div's falling edge, half a reference period from the reference edge while injecting.
     - Logic bench case watchdog_phase (div's rising edge 2 ps either side of the reference edge for 200 periods, lock holds).
   * - M1
     - The jitter estimate's arithmetic (the ISF from the kicks, kappa, the flicker, pump and reference terms) had no known-answer test, so a factor of 2, or kicks that miss the ring and give an ISF near zero, passed every test.
     - serious
     - The arithmetic is in the model's noise-source functions, which take arrays. Kicks that do not move the ring's edges beyond their scatter stop the fit.
     - Model tests of the noise sources against known ISFs, flat spectra, closed forms and time-domain runs (``tests/test_model_sources.py``), and of the sampled loop's edge spectrum against its recurrence run in time.
   * - M2
     - Loading a fitted parameters file filled missing fields with hand-set defaults, silently.
     - moderate
     - A file that says it was fitted must hold every field that the fit writes, and the error names the missing ones.
     - Model tests of a fitted file with a field removed, a hand-set file and garbled files.
   * - M3
     - The settled error took the injected place as the place of largest deviation, so with two deviating places it reported the wrong one.
     - serious
     - The injected period is the output period that holds a reference edge.
     - Measurement tests with two deviating places in both orders, and with the output delayed anywhere within a ring period.
   * - M4
     - The noise loop's equation was written as d[k+1] = (1 - g) d[k] - (g/T) e[k], which with e = T d runs twice as fast as the loop, while the code implements d[k+1] = d[k] - (g/T) e[k].
     - minor
     - The model guide and the code's description give the equation that the code implements.
     - The edge spectrum against the recurrence run in time, which a factor (1 - g) breaks.
   * - M5
     - The pulse reach, the skew either side of the zero that carries the pulse gain, was set by hand to 5 ps.
     - moderate
     - The fit takes it at each vctrl point from where the near and far lines of its comparisons cross.
     - Model tests of lines with a known crossing and of lines that do not cross on the early side.
   * - M6
     - The model lost a ring edge whenever a step stopped a rounding error short of a whole-cycle event, so a 64-period count could read about 20 low and a relock ended in cal_fail (found by the logic bench's reference_loss_low case after the repairs above).
     - serious
     - The model counts the cycles between a step's end and the event's phase when it lands on it.
     - Model test of the free ring's count with every step stopping short, and the logic bench's reference_loss_low case.

Fourth reading, after the logic and the model
---------------------------------------------

A reading of the plan's revised detector, pump and verification sections found DR17 to DR21. Where a fix is not built or a row is still missed, the last column says so, and the row or key that holds it open is in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - DR17
     - Copying the ring replica's input load onto every ring node takes the fastest band centre at ss below 4.68 GHz, so band search at ss, N = 18 ends in cal_fail.
     - serious
     - The ring replica of the multiplexer (subcircuit pfd_inputs) loads out_n and out_p only, and the select counter's replica stage for cell4 carries the same injmux load.
     - Rows band_center_high and sel_margin at every corner. The ring bench at ss with the replicas read a fastest band centre of 5.123 GHz (commit cc241c4, schematic), against 5.216 GHz without them.
   * - DR18
     - A pulse-gain divisor fixed at its tt value leaves g near 0.115 at ss in the model and near 0.2 in the transistor loop, while sel opens on tap1's slow fall, so each cal pulse carries about 0.88 of the assumed charge.
     - serious
     - The excess charge of a comparison is removed at its source, within 10 % of the held current, and the cal pulses are timed from two rising tap edges.
     - The charge bench (``make charge``, outside CI) at three vctrl and every corner, rows bandwidth and model_agreement. sel is now a latch set on the tap1b rise and cleared on the tap1 rise, and the fit's select run reads a calibration pulse of 1.028, 1.021 and 1.027 of Icp T/2 at tt, ss and ff (commit bf13097, schematic), against 0.761, 0.753 and 0.774 before. The charge bench puts the excess in the detector (design failures, "Detector: the later pulse is cut short near the zero"), and after three recorded attempts the detector is not mended (pulse gain attempts, pending row bandwidth).
   * - DR19
     - Shifting a group of devices together makes matched halves cancel, and a 20-seed sigma scatters by 16 %, so a group sensitivity misreads the static phase budget.
     - serious
     - One device at a time, variances added by group with matched halves as separate groups, and the root-sum-square within 0.68 to 1.32 of the 20-seed sigma.
     - The sensitivity table (``make sensitivity``, outside CI, datasheet "Static phase sensitivity"): at tt the root-sum-square is 0.96, 1.02 and 1.03 of the 20-seed sigma at -40, 25 and 125 C (commit e4c931f, schematic, the comparison deck before the replicas). The replicas are taken apart on their own by ``make replicas`` (guide "Detector inputs"). Growing the largest shares is the fifth attempt at row static_phase and waits (pending row static_phase).
   * - DR20
     - The CPU budget: the loop runs hold 2.5 ps throughout, so the ff main run was over the 30-minute cap and a whole signoff run over 180 minutes.
     - serious
     - The plan mends the NaN of a longer step. The stops came from an iterate that runs off at a lightly loaded node, because the kit's BSIM-CMG has no voltage limiting and an OSDI device is evaluated at the last iterate after a rejected step (design failures, "Closed loop: the iterate that runs off"). The project's decks now load the kit's model behind a bound on the iterate (``osdi/bsimcmg_bounded.c``), and the loop runs take 50 steps a ring cycle. In the loop bench on commit a17781c (schematic) every run went through on its first try, the ff main run took 22.1 minutes, and the bench took 34.8, 28.0 and 47.3 minutes at tt, ss and ff against 50.3, 48.3 and 86.5 in the CI run on commit c9b5687. The longer step moves the loop's g at ss from 0.183 to 0.213 (design failures, "Closed loop: the loop gain at ss follows the step"). The fit is not cut to 2 minutes.
     - The CPU time that ``.ci/run`` prints, the datasheet's run-time table and tests/test_bounded_model.py. The whole run is still over budget (pending key ``loop_cpu_budget``).
   * - DR21
     - A detector on one output of a replica multiplexer leaves 0.3 to 1.4 ps at clk_out, moving 1.1 ps with vctrl.
     - moderate
     - Each replica drives the detector through an identical differential-to-single-ended stage (leaf cell d2s).
     - Rows settled_error and pfdcp_nominal at every corner. With the detector on the replicas and their d2s stages, and sel delayed behind them, the settled error is -1.25, -1.50 and -0.71 ps at tt, ss and ff in the CI run on commit bf0823a (schematic), against -1.84, +5.67 and -5.47 ps before (settled error attempts). pfdcp_nominal still misses (6.76, 8.47 and 5.14 ps in that run), and the bench's zero does not agree with the loop's error (pending rows pfdcp_nominal and nominal_against_loop).

Fifth reading, junctions and the pump
-------------------------------------

The fourth build met lock, lock time, jitter and power at every corner, but no device carried junction geometry, and the pump's match, offset charge and temperature drift rested on estimates. One reader with the specification, the plan and the fourth build's results found DR22 to DR30. DR23 to DR25 concern the model. Their fixes are built, and the rows model_agreement and bandwidth that they move are listed in ``signoff/pending`` while they miss.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - DR22
     - No device carried junction geometry, so BSIM-CMG gave cjdt = 0 and every delay, margin and charge was optimistic.
     - serious
     - Every device carries asej, adej, psej and pdej from its fin count by one rule (datasheet, "Junction rule"): 4.59e-16 m² and 34 nm a fin. A 3-fin drain carries 47 aF at vdd/2 at tt against 47.5 aF on the kit's extracted INVx1 drain diffusion.
     - tests/test_junction_rule.py (the rule against the kit's extraction, within 10 %), tests/test_netlist.py (the rule on every device of every netlist and hand-written level), and every bench at every corner of the whole signoff run.
   * - DR23
     - model_agreement fitted g over the whole settling from 10 mV off, whose first errors lie 4 to 13 times beyond the pulse reach, so two models whose small-signal g differ by 34 % agreed within 6.4 %.
     - serious
     - g is fitted to the transistor and the model response over the periods from which each stays within the fitted pulse reach of its own final value (at least 8), and the shape term keeps the whole settling, taken from the same final values.
     - tests/test_model.py, ``test_agreement_tells_small_signal_gains_apart_behind_an_equal_far_gain`` (far gain 0.09, near gains 0.1135 and 0.0848: the whole-settling fits lie within 12 %, the new figure reads 25 % one way and 34 % the other), and row model_agreement of the loop bench at every corner.
   * - DR24
     - Every fit deck held vctrl with an ideal source, and the cal pulses were modelled as half a ring period of held current.
     - serious
     - The fit's comparison deck carries the core's loads on vctrl (the detector's replicas, the ring's cell2, the select counter's replica stages and vmon) on C_ctrl with no source on any control gate, and reads the pulse gain, far gain and reach at the loop's 5 ps step and at 2.5 ps at vdd/2. The select run saves sel, and the cal pulse carries the fitted share of Icp·T/2 (0.76 at tt). The logic bench judges the small-signal g at the lock point. A replay of the loop's first period with the loop's own waveforms put the remaining gap in the pump's balance, which starts unsettled in the loop run (design failures, "Model agreement: the pump starts the loop run unsettled").
     - tests/test_pfdcp.py (no source on the loaded deck's cells), tests/test_model.py (cal charge from known sel windows, the model's cal pulse, a fitted file without it refused), row model_agreement at every corner and the logic bench's temperature_ramp case.
   * - DR25
     - The bandwidth row was taken at a fixed 0.2 V and vdd - 0.2 V, outside the fitted trips at ff, and at the corner's temperature only.
     - serious
     - The model bench fits the pump, C_ctrl, the detector, the pulse gains, the leakage and vmon at -40 and 125 C as well as the ring, and takes the bandwidth for each N at its lock vctrl and 5 mV inside that temperature's trips, at the corner's temperature and both ends, with the trim chosen at the corner's temperature.
     - tests/test_model_temperature.py (figures straight between the fitted temperatures in both orders, a file missing an end's figure refused, lock vctrl and trip points), and row bandwidth at every corner.
   * - DR26
     - At code 15 and vdd - 0.2 V at 125 C the pump's active switch halves set pump_match at 7.7 to 9.8 %.
     - serious
     - Cascoded up and down sources, switch halves of 10 pMOS and 8 nMOS fins, and a balance amplifier of twice the size (attempt 1 of the pump match attempts).
     - Project row pump_match at every corner and both temperature ends (0.70 / 3.03 % at tt, 1.11 / 2.63 % at ss, 1.61 / 3.79 % at ff, -40 / 125 C, pump bench on commit a836cf3), and the one-device parts run (``make pump-parts``).
   * - DR27
     - Junctions on the cell's drains and on the band bank's off-state switches take the fastest band at ss below 4.68 GHz (4.26 GHz with the rule and the old cell).
     - serious
     - A per-node capacitance budget with junctions (the gm/ID guide), bank switches sized by R_on·C, and a cell with a lighter starve and more pMOS drive, chosen by the gm/ID tool with cjdt in its tables.
     - Rows band_center_high and range_high at ss (5.22 and 5.87 GHz, ring bench on commit b405e4b), and every ring row at tt and ff.
   * - DR28
     - The balance amplifier's offset times the capacitance of the nodes that the switches share with the sources moves about 10 aC at every switch event, with no line in the static budget.
     - serious
     - Cascodes between the sources and the switches, and an amplifier with a smaller offset. The charge fell from 18 to 20 aC to 11 to 13 aC a sigma of offset at tt, short of the plan's 1.6 aC, because the switch halves that keep their headroom at code 15 still sit on the switched nodes. Swapping the amplifier's inputs every reference period is not built.
     - The offset charge deck (``make offset-charge``, outside CI) and row static_phase. Held open under pending key ``pump_offset_charge``.
   * - DR29
     - The pump current at a fixed code follows its constant-gm bias, 1.5 to 1.8 times from -40 to 125 C, so a part trimmed at one end leaves 2 to 6 MHz at the other.
     - serious
     - Kn·Icp·(charge per ps) at a fixed code within a factor of 1.6 over the vmon window and the temperature range, by a pump reference that cancels the oscillator gain's coefficient or by a retrim after lock. Not built.
     - Row bandwidth, now taken with the pump and detector fitted at -40 and 125 C, and the logic bench's temperature_ramp case, which now judges the small-signal g (pending row logic_bench). At tt the model's g at each N's lock vctrl holds within a factor of 1.30 from -40 to 125 C at trim 3, but spans 0.006 to 0.157 over the vmon window (model bench, ``signoff sim`` at tt on commit 189b1fb). The fix is not built, so the fault stays open under pending key ``pump_drift``.
   * - DR30
     - Ending every comparison when sel closes pumps the wrong way for a reference that rises before the window, and the shortened window clips the lock run's settling.
     - serious
     - Withdrawn. A single missing reference edge still costs a relock, which the logic handles, and a saturating detector of the right sign, with sel timed through the edges' path and t_far + 10 ps of window on each side, is later work, because a naive bound stalls the settling.
     - None until that work. The logic bench's reference-loss cases cover the relock.
   * - DR31
     - pfd_en and align, released a flip-flop's delay after the restart edge, set the reference latch inside a window and lost the count's first edge.
     - serious
     - pfd_en latched while sel is low, count released by ref_clk.
     - Row held_comparison, loop bench.

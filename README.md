# astable-fabric-mdll

astable-fabric-mdll is a multiplying delay-locked loop that clocks the network-on-chip fabric of an accelerator. It takes a 250 MHz reference and delivers 3.0, 3.5, 4.0 or 4.5 GHz (N = 12, 14, 16 or 18) into a 20 fF load, on the ASAP7 predictive FinFET models with low-threshold devices, at 0.7 V ±5 % and -40 to 125 °C.

A four-stage pseudo-differential ring runs at N times the reference. Every Nth rising edge of the ring is replaced by the reference edge through an injection multiplexer, so the ring's phase error is cleared every reference period and cannot accumulate. A slow tracking loop (phase-frequency detector, charge pump and a 1 pF control capacitor) holds the ring's free-running Nth edge on top of the reference edge, which keeps the reference spur down. A 6-bit switched-capacitor bank sets the band, and the control voltage vctrl starves the delay cells lightly for the fine range. The delay cell is sized by the project's own all-inversion-region gm/ID tool, described in the guide "Delay cell and its gm/ID sizing tool".

```
 ref_in ─► refbuf ─ref_p/n─► injmux ─► cell1 ─► cell2 ─► cell3 ─► cell4 ─┬─► outbuf ─► clk_out (20 fF)
           │ ref_clk          ▲  ▲ msel  (band_bank on every ring node)  │
           │                  │  └──── sel_counter ◄── tap1, tap1b, tap2 ┤
           │                  └────────── ring_p/n (crossed) ◄───────────┤
           │                                       cycle_counter ◄── tap3┘
           │  ref_p/n ─► injmux held on ref ──► d2s ─ref_d─┐  (each replica on a band bank)
           │  out_n/p ─► injmux held on ring ─► d2s ─fb_d──┤
           │                     pfd, fb gated by sel ◄────┘── up/dn ─► cp + C_ctrl ─► vctrl ─► vmon
           │                      └── near/far                                ▲ trim, pre     ▲ ref_clk
           └─► logic (SystemVerilog, ref_clk)                          bias ─┘ ibias, vpre
```

## Results

Every transistor figure comes from schematic netlists (no block is drawn on ASAP7), with transistors in ngspice. Model figures come from the edge-by-edge model fitted to block runs of those netlists at the same corner, with the logic in Icarus. Rows marked open are listed in `signoff/pending` with their reasons.

Run: `.ci/run` in a fresh clone with an empty HOME, whole `signoff run signoff/mdll.toml`, 2026-12-25, on commit c41d427 (SIGNOFF OPEN: every failing item is on the pending list). Every device carries junction geometry by the rule in the datasheet, the loop runs load the bounded model and take 50 steps a ring cycle, and the model is fitted at the corner and at -40 and 125 C. Random jitter is an estimate from the ISF and .noise through the model's transfers.

| Row | Limit | tt | ss | ff | Bench | State |
|---|---|---|---|---|---|---|
| range_low | at most 3.0 GHz | 1.209 GHz | 0.754 GHz | 2.013 GHz | ring | met |
| range_high | at least 4.5 GHz | 8.424 GHz | 5.773 GHz | 11.88 GHz | ring | met |
| band_overlap | at least 10 % | 90.8 % | 84.0 % | 95.3 % | ring | met |
| band_center_low | at most 2.88 GHz | 1.573 GHz | 0.955 GHz | 2.696 GHz | ring | met |
| band_center_high | at least 4.68 GHz | 7.287 GHz | 5.123 GHz | 10.25 GHz | ring | met |
| drift_tracking (project) | at least 0 % | 42.7 % | 49.4 % | 12.8 % | ring | met |
| gain_spread (project) | at most 1.3 | 4.89 | 3.63 | 6.68 | ring | open |
| bandwidth | 2 to 6 MHz | 0.18 to 6.71 MHz | 0.15 to 9.51 MHz | 0.59 to 7.95 MHz | model | open |
| lock_time | at most 4 µs | 1.95 to 1.99 µs | 1.95 to 1.98 µs | 1.98 to 2.01 µs | model | met |
| jitter (estimate) | at most 4 ps | 0.70 ps | 0.74 ps | 0.71 ps | model | met |
| jitter_stretch (estimate) | at most 3 ps | 0.70 ps | 0.74 ps | 0.71 ps | model | met |
| lock_typical | locked = 1 | 1 | | | loop | met |
| lock_corners | locked = 1 | 1 | 1 | 1 | loop | met |
| edge_count | 0 | 0 | 0 | 0 | loop | met |
| held_comparison (project) | 0 | 0 | 0 | 0 | loop | met |
| sel_margin | at least 20 % | 17.20 % | 11.62 % | 20.12 % | loop | open |
| ref_loss | 0 | 0 | 0 | 0 | loop | met |
| spur | at most -35 dBc | -45.9 dBc | -43.1 dBc | -46.2 dBc | loop | met |
| settled_error (project) | -4 to 4 ps | -1.30 ps | -1.64 ps | -1.51 ps | loop | met |
| spur_agreement (project) | at most 3 dB | 0.26 dB | 0.57 dB | 1.80 dB | loop | met |
| power | at most 20 mW (tt) | 0.798 mW | | | loop | met |
| model_agreement | at most 20 % | 28.0 % | 9.6 % | 31.3 % | loop | open |
| static_phase | at most 4 ps | no value at -40 C, 6.08 ps at 125 C | 36.61 ps, 7.69 ps | 14.92 ps, 5.00 ps | pfdcp | open |
| pfdcp_nominal (project) | at most 1 ps | 6.07 ps | 6.32 ps | 4.31 ps | pfdcp_nominal | open |
| pump_match (project) | at most 4 % | 0.70 % at -40 C, 3.03 % at 125 C | 1.11 %, 2.63 % | 1.61 %, 3.79 % | pump | met |
| logic_bench | 0 failures | 1 | | | logic | open |
| lock_flag | 0 early locks | 0 | | | logic | met |
| logic_reset | 0 unknown outputs | 0 | | | logic | met |
| flow_routed, flow_setup, flow_hold | flow rows | not built | | | flow | open |

The transistor loop locks at every corner with the logic's timing of the align step. inj_en rises 100 ps after a reference edge and align 100 ps after the falling edge that follows, and pfd_en and the end of align come from the kit's DFFASRHQNx1, NOR2x1 and INVx1 (their schematics from the library's CDL) on the core's ref_clk, so pfd_en rises a flip-flop's delay after the edge that restarts the ring. The detector takes pfd_en only while sel is low, and the restart edge on ref_clk releases the select counter, so neither depends on that delay (design failures, "Align step: the detector enabled on the edge that restarts the ring"). Started with the align step from preset codes and 10 mV off its lock point, it settles within 2 ps for its last 20 periods and counts N edges in every period of the N = 16, 12 and 18 runs. The detector compares the reference and ring edges as they leave two replicas of the multiplexer, each on a band bank and a differential-to-single-ended stage (the guide "Detector inputs"), so it sees the multiplexer's ring path slow with vctrl and band, and the settled error at the output buffer's input is -1.30, -1.64 and -1.51 ps at tt, ss and ff (at clk_out -1.84, +5.67 and -5.47 ps with the detector ahead of the multiplexer). The spur and the settled error are taken at the buffer's input, because at the loop runs' 5 ps step the buffer's computed delay follows the time grid's phase and left a 0.9 ps period at mid reference period in clk_out at ff (design failures). sel is delayed by six gates behind its latch, so that it brackets the replica's edge. Every loop run goes through on its first try at 50 steps a ring cycle, and clk_out keeps running after the reference stops at every corner. model_agreement reads 28.0, 9.6 and 31.3 % at tt, ss and ff, against 132 and 125 % at tt and ss before the model fit's select deck took the detector's replicas. The static phase at tt, -40 C has no value, because one seed's comparison found no operating point in any try, and the -40 C zeros move by about 1 ps with the try on which a deck finds its operating point (design failures). The power figure leaves out the cycle counter's ten count bits, which the loop runs hold idle (cnt_en low).

The detector's near and far windows come from a delay line of gates and are centred on zero skew, so every cold start locks within about 2 µs. A calibration pulse is now timed from the tap1b rise to the tap1 rise and carries 1.01 to 1.03 of Icp T/2 (0.75 to 0.77 when sel opened on tap1's slow fall), so the gain calibration reads the held current's gain. The bandwidth is taken for each N at its lock vctrl and 5 mV inside the fitted vmon trips, at the corner's temperature and at -40 and 125 C. It misses near the trip points because the oscillator gain falls there (gain_spread), and at the lock points it reaches 6.7 MHz at tt and 9.5 MHz at ss, because a comparison carries 1.2 to 2.0 times the held current's charge per ps (the detector's later pulse is cut short; three attempts recorded). The logic bench's temperature ramp keeps g within 0.05 to 0.14 at every probe but fails on 2 locked periods with an error beyond 4.45 ps, which follows the pump's drift.

All three faults of the circuits and logic are built. `fault_lock_count` (a lock detector that does not clear its near count on a miss) is caught by row lock_flag in the CI run on commit c41d427, because with calibration pulses of Icp T/2 the logic bench's reference step loses lock and relocks. `fault_control_cap` (C_ctrl entered as 10 pF) is caught by row lock_time in the same run, because the gain calibration then fails and no cold start locks. `fault_reference_gate` (the detector's reference set path without its matching gate) is listed as open, because its row pfdcp_nominal misses without the fault.

The count-window run of design review DR3 (`make count-window`, outside CI) keeps msel low through a 64-period window with inj_en low, and its count equals the ring's own edges in the run, but against the free-running ring deck it misses one count by up to 2.5 (the guide "Count window on transistors").

In the CI run on commit c41d427 the loop bench took 36.0, 32.1 and 46.0 minutes of ngspice CPU at tt, ss and ff, its ff main run 22.7 minutes, the detector-pump bench 16.7 to 35.1 minutes at each corner and temperature end, and the whole run 385 minutes of CPU and 3714 s of wall time on 8 cores, so it is far over the plan's 180 minutes of CPU and 30 minutes of wall time (pending key loop_cpu_budget; the datasheet's run-time table gives each run, and the Verification CPU attempts what was tried).

The logic's mode changes were repaired: a restart clears the count window, nsel, band and trim reach the core only from the sequencer's copies, a register write clears injection, the detector and lock on the same edge, near, far, vlow and vhigh are synchronised, and the reference watchdog counts reference edges in Gray code, sampled on div's falling edge and armed from the gain calibration. The logic bench's 14 mode-change cases, seven of which failed on the logic before the repair, pass against the model, and the logic guide gives each case. The jitter estimate's arithmetic has known-answer tests, the settled error takes the injected period from the reference edges, and the detector's pulse reach is fitted (the design review's third reading lists these cases).

The plots below come from the CI run on commit db018c4 at tt: the lock transient is its loop bench's main run (schematic, transistors, 5 ps step limit), the tuning curves its ring bench, and the phase noise its model bench's estimate by source, from the model fitted at tt (an estimate from the ISF and .noise). `make lock` and `make model` write the same plots from their own runs.

![Lock transient at tt](doc/plots/lock_transient.png)

![Tuning curves at tt](doc/plots/tuning_curves_tt.png)

![Phase noise estimate at tt](doc/plots/phase_noise_tt.png)

## Using the project

You need ngspice 45 with the OSDI BSIM-CMG model, a C compiler, xschem, Icarus Verilog 13, Python 3 with numpy, pytest, matplotlib and cocotb 2.1, the ASAP7 kit under `$PDK_ROOT`, and the `signoff` command. `signoff` is the project's sign-off tool: only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list and is not a sign-off.

| Command | What it does |
|---|---|
| `make lock` | Closes the transistor loop at the typical corner (N = 16, then N = 12 and 18 from the align step, and the two reference-loss runs), prints its figures and writes `doc/plots/lock_transient.png` |
| `make check` | Netlists every leaf, runs the project's tests, prints `signoff/pending` and runs `signoff run signoff/mdll.toml` whole |
| `make netlists` | Writes the xschem netlists of the leaf blocks into `build/netlists/` |
| `make osdi` | Builds the kit's BSIM-CMG behind the iterate bound into `build/osdi/`, which the project's own decks load (see below) |
| `make test` | Runs the project's own tests (pytest), the gm/ID tool included |
| `make junction` | Prints the drain junction that the junction rule gives a 3-fin device beside the kit's extracted INVx1 drain diffusion |
| `make leaves` | Runs the short deck of every leaf block at tt |
| `make model` | Fits the loop model to block runs at tt and writes `doc/plots/phase_noise_tt.png`, the phase noise estimate by source |
| `make sensitivity` | Runs the pfdcp bench at tt at -40, 25 and 125 C, then shifts one device's threshold at a time at each temperature's worst vctrl and prints the static phase variance by group against the 20-seed sigma (about 8 hours of CPU, 71 minutes of it for the bench, outside CI), the datasheet's "Static phase sensitivity" |
| `make count-window` | Runs one 64-period count window of the whole core with inj_en low at tt, ss and ff (about 30 to 40 minutes of CPU a corner, outside CI) and writes its table into the guide "Count window on transistors" |
| `make wire2` | Runs every bench at tt, ss and ff with the wire loads doubled in place of a drawn layout, and again with them as drawn (`make wire1`), then writes the page "Wire loads doubled" with both figures, signoff's limit and status for each, and the change (about 800 minutes of CPU, outside CI). `WIRE2_BENCHES` and `WIRE2_CORNERS` narrow the runs |
| `make crossings` | Runs the ring, pfdcp_nominal, pump, loop and model benches at the crossings of the specification's ranges (ss at 0.665 V and -40 C, ff at 0.665 V and 125 C, ss with the passives at 0.8 and ff with them at 1.2) and writes the page "Range crossings" (about 300 minutes of CPU, outside CI) |

`.ci/run` installs what the project uses, runs `make check` and prints its wall time and the CPU time of everything that it ran.

The project's decks (the loop runs, the model fit, the detector-pump and charge runs, the count window) load the kit's BSIM-CMG through `osdi/bsimcmg_bounded.c`. It passes every call to the kit's library unchanged, except that each evaluation sees its device's node voltages clipped to 1.5 V either way. The kit's model has no voltage limiting, and ngspice evaluates an OSDI device at the last Newton iterate even after a rejected step, so one iterate that runs off at a lightly loaded node used to stop a loop run in "timestep too small". A clipped evaluation is reported to ngspice as limited, so it never ends a Newton solve, and a deck whose solution lies beyond 1.5 V fails. At exit the library prints how many evaluations it clipped. Decks run in a folder without a start-up file of their own (the ring bench and the loop bench's presets) take signoff's, which loads the kit's library itself.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/cells/` | Leaf schematics: refbuf, injmux, delay_cell, band_bank, tspc_dff, pfd, cp, bias, vmon, outbuf |
| `xschem/devices/` | The project's device symbols (nmos_lvt, pmos_lvt by fins, ideal R and C scaled by the corner, wire load) |
| `spice/` | Hand-written levels above the leaves: ring, sel_counter, cycle_counter, core |
| `benches/` | The signoff benches (ring, pfdcp, pump, loop, model, logic), the leaf decks and the counters' decks |
| `model/` | The edge-by-edge loop model, its fits to block runs, the bandwidth and the jitter estimate |
| `logic/` | The logic in SystemVerilog, its Icarus reset test and its cocotb testbench around the model |
| `mdll/` | Measurement code, ngspice helpers, the loop decks and the gm/ID tool |
| `osdi/` | The kit's BSIM-CMG behind the iterate bound (C) |
| `tests/` | The project's tests, its own test inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | The configuration, the locked limits and the pending list |
| `doc/` | Datasheet, design review, model and logic guides, gm/ID tool guide, design failures and recorded attempts |

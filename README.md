# astable-fabric-mdll

astable-fabric-mdll is a multiplying delay-locked loop that clocks the network-on-chip fabric of an accelerator. It takes a 250 MHz reference and delivers 3.0, 3.5, 4.0 or 4.5 GHz (N = 12, 14, 16 or 18) into a 20 fF load, on the ASAP7 predictive FinFET models with low-threshold devices, at 0.7 V ±5 % and -40 to 125 °C.

A four-stage pseudo-differential ring runs at N times the reference. Every Nth rising edge of the ring is replaced by the reference edge through an injection multiplexer, so the ring's phase error is cleared every reference period and cannot accumulate. A slow tracking loop (phase-frequency detector, charge pump and a 1 pF control capacitor) holds the ring's free-running Nth edge on top of the reference edge, which keeps the reference spur down. A 6-bit switched-capacitor bank sets the band, and the control voltage vctrl starves the delay cells lightly for the fine range. The delay cell is sized by the project's own all-inversion-region gm/ID tool, described in the guide "Delay cell and its gm/ID sizing tool".

```
 ref_in ─► refbuf ─ref_p/n─► injmux ─► cell1 ─► cell2 ─► cell3 ─► cell4 ─┬─► outbuf ─► clk_out (20 fF)
           │ ref_clk          ▲  ▲ msel  (band_bank on every ring node)  │
           │                  │  └──── sel_counter ◄── tap1, tap1b, tap2 ┤
           │                  └────────── ring_p/n (crossed) ◄───────────┤
           │                                       cycle_counter ◄── tap3┘
           ├─► pfd ◄── ring_p at the mux, gated by sel ── up/dn ─► cp + C_ctrl ─► vctrl ─► vmon
           │    └── near/far                                    ▲ trim, pre
           └─► logic (SystemVerilog)                     bias ─┘ ibias, vpre
```

## Results

Every figure comes from schematic netlists (no block is drawn on ASAP7), with transistors in ngspice. Rows marked open are listed in `signoff/pending` with their reasons.

Run: `.ci/run` in a fresh clone with an empty HOME, whole `signoff run signoff/mdll.toml`, 2026-12-22, on commit 7be549d: 1789 s of wall time and 177 minutes of CPU on 8 cores. Its verdict was SIGNOFF FAIL, for one row that was not yet on the pending list (spur_agreement at tt); that row was added to `signoff/pending` after the run, with no other change to the design or the benches, so the same figures give SIGNOFF OPEN.

| Row | Limit | tt | ss | ff | Bench | State |
|---|---|---|---|---|---|---|
| range_low | at most 3.0 GHz | 1.277 GHz | 0.797 GHz | 2.117 GHz | ring | met |
| range_high | at least 4.5 GHz | 9.005 GHz | 6.086 GHz | 12.81 GHz | ring | met |
| band_overlap | at least 10 % | 92.5 % | 85.8 % | 96.0 % | ring | met |
| band_center_low | at most 2.88 GHz | 1.619 GHz | 0.988 GHz | 2.757 GHz | ring | met |
| band_center_high | at least 4.68 GHz | 7.423 GHz | 5.202 GHz | 10.45 GHz | ring | met |
| drift_tracking (project) | at least 0 % | 44.8 % | 49.6 % | 30.0 % | ring | met |
| gain_spread (project) | at most 1.3 | 3.72 | 2.79 | 5.26 | ring | open |
| lock_typical | locked = 1 | 1 | | | loop | met |
| lock_corners | locked = 1 | 1 | 1 | 1 | loop | met |
| edge_count | 0 | 0 | 0 | 0 | loop | met |
| sel_margin | at least 20 % | 9.6 % | 7.0 % | 13.4 % | loop | open |
| ref_loss | 0 | 1 | 1 | no figure | loop | open |
| spur | at most -35 dBc | -61.5 dBc | -27.5 dBc | -31.4 dBc | loop | open |
| settled_error (project) | -4 to 4 ps | -0.35 ps | +9.73 ps | -7.04 ps | loop | open |
| spur_agreement (project) | at most 3 dB | 4.46 dB | 0.68 dB | 0.42 dB | loop | open |
| power | at most 20 mW (tt) | 0.340 mW | | | loop | met |
| static_phase | at most 4 ps | 31.3 ps at -40 C, 8.0 ps at 125 C | 28.4 ps, 13.5 ps | 27.6 ps, 7.5 ps | pfdcp | open |
| pfdcp_nominal (project) | at most 1 ps | 1.96 ps | 6.78 ps | 4.38 ps | pfdcp_nominal | open |
| model_agreement | at most 20 % | not built | | | loop | open |
| bandwidth, lock_time, jitter | model rows | not built | | | model | open |
| logic_bench, lock_flag, logic_reset | logic rows | not built | | | logic | open |
| flow_routed, flow_setup, flow_hold | flow rows | not built | | | flow | open |

The transistor loop locks at every corner with the rebuilt detector (pulse-set latches of its own) and pump (6 to 36 µA in 2 µA steps, balanced by an amplifier on the up source): started with the align step from preset codes and 10 mV off its lock point, it settles within 2 ps for its last 20 periods and counts N edges in every period of the N = 16, 12 and 18 runs. The settled error is taken from the output, as the injected period at clk_out against the ring's own periods: -0.35 ps at tt, +9.7 ps at ss and -7.0 ps at ff. The detector's fb path is trimmed for its nominal zero at tt, and that trim does not follow the corners. At ff the run whose reference stops high stops in ngspice ("timestep too small"), so ref_loss has no figure there. The power figure leaves out the cycle counter's ten count bits, which the loop runs hold idle (cnt_en low), about 0.055 mW at tt.

The loop bench took 44.0 minutes of ngspice CPU at tt, 32.2 at ss and 49.7 at ff. At ss every run went through at 50 steps a ring cycle, and its main run of 60 reference periods took 15.0 minutes. At tt and ff the main run stopped in "timestep too small" at that step and was run again at 2.5 ps, taking 23.8 and 24.9 minutes, over the 20 minutes allowed a run; the design failures record what was tried. The detector and pump bench took 3 to 7 minutes at each temperature end, because each zero now comes from one two-point fit.

The lock transient below is the main run at tt of that CI run (schematic, transistors).

![Lock transient at tt](doc/plots/lock_transient.png)

![Tuning curves at tt](doc/plots/tuning_curves_tt.png)

## Using the project

You need ngspice 45 with the OSDI BSIM-CMG model, xschem, Icarus Verilog 13, Python 3 with numpy, pytest, matplotlib and cocotb 2.1, the ASAP7 kit under `$PDK_ROOT`, and the `signoff` command. `signoff` is the project's sign-off tool: only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list and is not a sign-off.

| Command | What it does |
|---|---|
| `make lock` | Closes the transistor loop at the typical corner (N = 16, then N = 12 and 18 from the align step, and the two reference-loss runs), prints its figures and writes `doc/plots/lock_transient.png` |
| `make check` | Netlists every leaf, runs the project's tests, prints `signoff/pending` and runs `signoff run signoff/mdll.toml` whole |
| `make netlists` | Writes the xschem netlists of the leaf blocks into `build/netlists/` |
| `make test` | Runs the project's own tests (pytest), the gm/ID tool included |
| `make leaves` | Runs the short deck of every leaf block at tt |
| `make model` | Fits the loop model to block runs at tt and writes `doc/plots/phase_noise_tt.png`, the phase noise estimate by source |

`.ci/run` installs what the project uses, runs `make check` and prints its wall time and the CPU time of everything that it ran.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/cells/` | Leaf schematics: refbuf, injmux, delay_cell, band_bank, tspc_dff, pfd, cp, bias, vmon, outbuf |
| `xschem/devices/` | The project's device symbols (nmos_lvt, pmos_lvt by fins, ideal R and C scaled by the corner, wire load) |
| `spice/` | Hand-written levels above the leaves: ring, sel_counter, cycle_counter, core |
| `benches/` | The signoff benches (ring, pfdcp, loop, model, logic), the leaf decks, the counters' decks and the behavioural stand-ins used to close the loop first |
| `model/` | The edge-by-edge loop model, its fits to block runs, the bandwidth and the jitter estimate |
| `logic/` | The logic in SystemVerilog, its Icarus reset test and its cocotb testbench around the model |
| `mdll/` | Measurement code, ngspice helpers, the loop decks and the gm/ID tool |
| `tests/` | The project's tests, its own test inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | The configuration, the locked limits and the pending list |
| `doc/` | Datasheet, design review, model and logic guides, gm/ID tool guide, design failures and recorded attempts |

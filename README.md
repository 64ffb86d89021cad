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
           └─► logic (not built yet)                     bias ─┘ ibias, vpre
```

## Results

Every figure comes from schematic netlists (no block is drawn on ASAP7), with transistors in ngspice. Rows marked open are listed in `signoff/pending` with their reasons.

Run: `.ci/run` in a fresh clone with an empty HOME, whole `signoff run signoff/mdll.toml`, 2026-12-22, on this build: SIGNOFF OPEN (every item that fails is on the pending list), 3764 s of wall time on 8 cores. Separate `signoff sim` runs of the loop bench at tt, ss and ff on the same build gave the same loop figures.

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
| sel_margin | at least 20 % | 11.1 % | 4.8 % | 13.4 % | loop | open |
| ref_loss | 0 | 1 | 1 | no figure | loop | open |
| spur | at most -35 dBc | -42.0 dBc | -43.0 dBc | -33.7 dBc | loop | open |
| power | at most 20 mW (tt) | 0.372 mW | | | loop | met |
| static_phase | at most 4 ps | 13.6 ps at -40 C, bench stopped at 125 C | bench stopped at both ends | bench stopped at -40 C, 33.1 ps at 125 C | pfdcp | open |
| model_agreement | at most 20 % | not built | | | loop | open |
| bandwidth, lock_time, jitter | model rows | not built | | | model | open |
| logic_bench, lock_flag, logic_reset | logic rows | not built | | | logic | open |
| flow_routed, flow_setup, flow_hold | flow rows | not built | | | flow | open |

The transistor loop locks at every corner: started with the align step from preset codes and 20 mV off its lock point, it settles to a static error of -7.6 ps at tt, -10.1 ps at ss and -4.5 ps at ff, and counts N edges in every period of the N = 16, 12 and 18 runs. At ff the run whose reference stops high stops in ngspice ("timestep too small" after singular-matrix warnings inside the detector's flip-flops), so ref_loss has no figure there; the bench prints the figures of the runs that ran. The detector and pump bench gave a figure at two of its six points; at 125 C (tt and ss) it stops where a comparison at vctrl = vdd - 0.2 V gave no down pulse, and at -40 C (ss and ff) seed 9 stops in "timestep too small" at the first time point of its 1 ps retry. The power figure leaves out the cycle counter's ten count bits, which the loop runs hold idle (cnt_en low): with them, the CI run of 2026-12-21 gave 0.427 mW, so they draw about 0.055 mW.

The loop bench took 88 minutes of ngspice CPU at tt (83 at ss, 90 at ff), of which close to an hour is the 90-period main run, against an aim of 12 minutes: the core holds about 930 devices in a loop run and the kit flip-flops' extracted parasitics, each device costing about 4 µs an iteration at 3.7 iterations a 2.5 ps time point. The main run is the longest of a whole signoff run, and the other runs yield the processor to it.

![Lock transient at tt](doc/plots/lock_transient.png)

![Tuning curves at tt](doc/plots/tuning_curves_tt.png)

## Using the project

You need ngspice 45 with the OSDI BSIM-CMG model, xschem, Python 3 with numpy, pytest and matplotlib, the ASAP7 kit under `$PDK_ROOT`, and the `signoff` command. `signoff` is the project's sign-off tool: only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list and is not a sign-off.

| Command | What it does |
|---|---|
| `make lock` | Closes the transistor loop at the typical corner (N = 16, then N = 12 and 18 from the align step, and the two reference-loss runs), prints its figures and writes `doc/plots/lock_transient.png` |
| `make check` | Netlists every leaf, runs the project's tests, prints `signoff/pending` and runs `signoff run signoff/mdll.toml` whole |
| `make netlists` | Writes the xschem netlists of the leaf blocks into `build/netlists/` |
| `make test` | Runs the project's own tests (pytest), the gm/ID tool included |
| `make leaves` | Runs the short deck of every leaf block at tt |

`.ci/run` installs what the project uses, runs `make check` and prints its wall time and the CPU time of everything that it ran.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/cells/` | Leaf schematics: refbuf, injmux, delay_cell, band_bank, tspc_dff, pfd, cp, bias, vmon, outbuf |
| `xschem/devices/` | The project's device symbols (nmos_lvt, pmos_lvt by fins, ideal R and C scaled by the corner, wire load) |
| `spice/` | Hand-written levels above the leaves: ring, sel_counter, cycle_counter, core |
| `benches/` | The signoff benches (ring, pfdcp, loop), the leaf decks, the counters' decks and the behavioural stand-ins used to close the loop first |
| `mdll/` | Measurement code, ngspice helpers, the loop decks and the gm/ID tool |
| `signoff/` | The configuration, the locked limits and the pending list |
| `doc/` | Datasheet, design review, gm/ID tool guide, design failures and recorded attempts |

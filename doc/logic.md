# Control logic

The control logic starts the MDLL, calibrates its band and pump trim, turns injection on, reports lock and recovers from the special cases below. It is synthesisable SystemVerilog in `logic/`, one block a file, with `mdll_logic` as its top. Everything runs on ref_clk except the reference watchdog, which runs on the falling edge of div because it must keep working when the reference stops.

| Block | File | Function |
|---|---|---|
| mdll_logic | `logic/mdll_logic.sv` | Top, reset synchronisers, align timing, outputs |
| sequencer | `logic/sequencer.sv` | Start-up sequence, band search, gain calibration, acquisition, restarts |
| count_window | `logic/count_window.sv` | Clears the cycle counter, opens a 16- or 64-period window and reads the count |
| lock_detect | `logic/lock_detect.sv` | Lock and loss of lock from near and far |
| watchdog | `logic/watchdog.sv` | Reference watchdog in the div domain |
| registers | `logic/registers.sv` | Register block on ref_clk |
| reset_sync, synchronizer | `logic/reset_sync.sv`, `logic/synchronizer.sv` | Reset release, and two-flop synchronisers for near, far, vlow, vhigh and the watchdog |

## Start-up sequence

After rst_n is released, the sequence runs by itself. The table gives each step's length in reference periods of 4 ns. The acquisition pulses vary from start to start, so a cold start takes 472 periods plus one period for each pulse, about 1.9 to 2.0 µs.

| Step | What the logic drives | Periods | Time |
|---|---|---|---|
| Reset release and bias | bias_en high, pre high | 33 | 0.13 µs |
| Preset | pre high, so vctrl sits at vpre, then nsel, band and trim taken from their registers | 8 | 0.03 µs |
| Band search | six 16-period counts, pre high, injection off | 126 | 0.50 µs |
| Gain calibration | 64-period count, 16 cal_up pulses, 64-period count, trim search | 169 | 0.68 µs |
| Acquisition | cal_up or cal_dn pulses, then a 64-period check | pulses + 68 | 0.27 µs and 4 ns a pulse |
| Align | inj_en on a rising reference edge, align from the next falling edge to the rising edge after it, pfd_en on that rising edge | 1 | 4 ns |
| Lock count | 64 consecutive near periods, seen through two synchroniser flops | 67 | 0.27 µs |

Each count clears the cycle counter for one period (cnt_rst_n low), holds cnt_en high for exactly 16 or 64 periods, and reads count one period after cnt_en falls, so the ripple counter has settled. At the target frequency a 16-period window counts 16·N and a 64-period window counts 64·N ring periods.

### Band search

The search starts at the band preset register (32 after reset) and moves by 16, 8, 4, 2 and 1 codes. A count above 16·N means that the ring is fast, so the next code is higher, because a higher code is slower. After six counts the logic keeps the measured code whose count lies nearest 16·N. If that count is still more than N away from 16·N (6.25 %), the target is outside the bands that the search can reach, and cal_fail is set. From the reset preset the search reaches codes 1 to 63.

A 16-period window cannot wrap below 16 GHz, so its count is compared directly. A 64-period window at N = 18 counts 1152, past the counter's 1024, so every 64-period count is compared modulo 1024, as a signed 10-bit difference.

### Gain calibration

The preset is released, the reference watchdog is armed, and the logic counts 64 periods, forces 16 cal_up pulses (one a period, each as wide as sel), and counts 64 periods again. The change between the two counts is 512·g, about 46 at g = 0.09. Because Icp = 6 µA + 2 µA × trim, g is proportional to 3 + trim. The logic tries every trim code, one a period, and keeps the code t that minimises |25 (3 + t) Δ − 1152 (3 + t0)|, where Δ is the change and t0 the trim preset (3 after reset). A change of zero or below, or an end code (0 or 15) whose g would still lie beyond 0.09 ± 20 %, sets cal_fail.

### Acquisition

The second count gives the frequency error E = count − 64·N. One pulse at trim t moves a 64-period count by Δ (3 + t) / (16 (3 + t0)). The logic forces as many pulses at the calibrated trim as fit in the error (cal_dn when the ring is fast, cal_up when it is slow) and finishes with pulses at trim code 0, until less than half a fine pulse remains. It then restores the calibrated trim and counts 64 periods. If that count lies within 6 of 64·N, the Nth edge will land within 0.1 of a ring period of the reference edge, and the logic goes on to align. Otherwise it sizes a second train from the new count, and a second miss sets cal_fail.

### Align and lock

In the align period the logic raises inj_en on a rising reference edge and asserts align from the next falling edge to the rising edge after it. The ring stops on the low reference and restarts on that rising edge, and the same ref_clk edge releases the select counter, so align may fall up to half a reference period later. The logic raises pfd_en on the restart edge too, a flip-flop's delay after it. The detector takes pfd_en only while sel is low, so it is enabled when the window of the align step closes and makes its first comparison on the next reference edge, whatever the logic's output delay within that period. The lock detector counts only while pfd_en is high, and it takes near and far through two synchroniser flops, so it sees each comparison two periods late. lock rises after 64 consecutive near periods and falls after 4 consecutive far periods. A period that is not near clears the near count, so lock never rises on scattered near periods.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| ref_clk | in | 1 | Reference clock from refbuf, 250 MHz |
| div | in | 1 | Ring divided by N, the watchdog samples on its falling edge |
| rst_n | in | 1 | Asynchronous reset, active low, released in step with each clock |
| reg_addr, reg_wdata, reg_we | in | 4, 8, 1 | Register port, sampled on ref_clk |
| near, far | in | 1, 1 | Last comparison within 20 ps, beyond 30 ps, synchronised on ref_clk |
| count | in | 10 | Cycle count of ring periods, wraps at 1024 |
| vlow, vhigh | in | 1, 1 | vctrl below 0.2 V, above vdd - 0.2 V, synchronised on ref_clk |
| reg_rdata | out | 8 | Register read data, registered on ref_clk |
| band | out | 6 | Band code, higher is slower |
| trim | out | 4 | Pump trim, Icp = 6 µA + 2 µA × trim |
| nsel | out | 2 | N = 12 + 2 nsel, the sequencer's copy of the nsel register |
| inj_en | out | 1 | Injection enable |
| align | out | 1 | Align step, from a falling reference edge to the next rising one |
| pfd_en | out | 1 | Detector enable |
| cal_up, cal_dn | out | 1, 1 | One forced pump pulse in the period's sel window |
| cnt_en, cnt_rst_n | out | 1, 1 | Cycle counter enable and clear |
| pre | out | 1 | Holds vctrl at vpre |
| bias_en | out | 1 | Bias generator enable |
| lock | out | 1 | Lock flag |
| cal_fail | out | 1 | Calibration failed, injection stays off |

## Registers

Writes take effect on the next ref_clk rising edge, and a written nsel, band preset or trim preset reaches the core in the next preset step. Reads return the register addressed on the previous edge.

| Address | Name | Bits | Reset | Access | Function |
|---|---|---|---|---|---|
| 0x0 | control | 0 | 1 | read/write | enable: 0 stops the loop with the bias off, 1 starts the sequence |
| 0x1 | nsel | 1:0 | 2 | read/write | N = 12 + 2 nsel, from the next preset step |
| 0x2 | band_preset | 5:0 | 32 | read/write | First code of the band search, and the band held in reset |
| 0x3 | trim_preset | 3:0 | 3 | read/write | Trim used for gain calibration, and the trim held in reset |
| 0x4 | status | 3:0 | 0 | read | Sequencer state |
| 0x4 | status | 4 | 0 | read | lock |
| 0x4 | status | 5 | 0 | read | cal_fail |
| 0x4 | status | 6 | 0 | read | Reference lost, until the watchdog's restart is released |
| 0x5 | band | 5:0 | 32 | read | Band code in use |
| 0x6 | trim | 3:0 | 3 | read | Trim code in use |
| 0x7 | gain_change | 7:0 | 0 | read | Change of the gain calibration's count, 512·g, held at 255 |
| 0x8 | count_low | 7:0 | 0 | read | Last count read, bits 7:0 |
| 0x9 | count_high | 1:0 | 0 | read | Last count read, bits 9:8 |

The sequencer states read from status bits 3:0 are 0 idle, 1 bias, 2 preset, 3 and 4 band search, 5 to 9 gain calibration, 10 and 11 acquisition, 12 align, 13 MDLL mode and 14 cal_fail.

## Special cases

A write to nsel, band_preset or trim_preset while enable is 1 turns inj_en, pfd_en and lock off on the edge that takes the write, and the sequence restarts at the preset step on the next edge. The core never sees these registers directly. The sequencer keeps its own copies of nsel, band and trim and loads them from the registers at the end of the preset step, while injection, the detector and the count window are off, so the select counter never changes N while injection or the detector is on. The band search then runs again from the band preset. A write of 0 to control stops the loop with injection, pump and bias off and vctrl preset, and a write of 1 starts again from the bias step.

Every restart and every disable clears the count window. It drops cnt_en, holds the cycle counter clear and forgets the window in progress, so a count started before the restart is never read. The watchdog's restart clears the window at once.

near, far, vlow and vhigh pass two flip-flops on ref_clk before the logic uses them, and every restart goes through one registered request: a lost reference, a setting written, or vlow or vhigh in MDLL mode. In MDLL mode vlow or vhigh turns injection, the detector and lock off 4 periods after vmon reports it (two synchroniser flops, the request flop and the restart edge) and restarts the sequence at the preset step, which pulls vctrl back to vpre before the band search.

If the band search ends outside its target, the trim saturates, or acquisition misses twice, cal_fail is set. Injection, the detector, the watchdog and lock stay off and vctrl stays preset until a register write, a write to control or a reset starts the sequence again.

The watchdog counts rising reference edges with a 3-bit Gray counter on ref_clk and samples the count on the falling edge of div through two flip-flops. While injecting, div rises at the reference edge and falls 0.43 to 0.5 of a reference period later, so the sample is taken half a period away from the count's change. At other times a sample can meet a change, and the Gray code then reads at most one edge early or late. If the count stands still for 2 divided periods while the watchdog is armed, it clears inj_en, pfd_en, cal_up, cal_dn, the count window and lock asynchronously, through a reset that is released on ref_clk. When the reference returns, the watchdog sees the count move again and the sequence restarts at the preset step.

The watchdog is armed from the first count of the gain calibration until cal_fail or a restart. The band search has then brought the ring within its landing error, so div runs within a few percent of the reference, and a reference lost during the gain pulses or the acquisition stops the pulses and restarts the sequence. It is not armed in the bias step or the band search, because div then runs at the free ring's rate. At band 32, N = 18 and tt, div is about 1.8 times slower than the reference, and a watchdog armed there would restart the search for ever. A reference lost before the gain calibration only pauses the sequence on ref_clk. Note that a count window open across such a pause reads high, and the band search sees it.

In reset, injection and the pump are off, vctrl is preset, and nsel, band and trim hold the reset presets (2, 32 and 3). rst_n clears every flip-flop at once and is released through two flip-flops in each clock domain.

## Verification

You need Icarus Verilog 13 and cocotb 2.1.0 (`python3 -m pip install cocotb==2.1.0`). The logic also reads into Yosys with `read_slang logic/*.sv --top mdll_logic`.

The reset test `logic/tb/reset_test.sv` asserts rst_n before the first clock edge, holds it for 8 periods, releases it and runs 200 periods. It records every output bit that is X or Z at any check and prints `unknown_outputs = K`, and it also prints `reset_state_errors = K` for outputs that do not hold their reset values (injection, pump pulses, pre, nsel, band and trim) and for a watchdog that is armed or reports a loss in reset.

```
iverilog -g2012 -o build/reset_test.vvp -s reset_test logic/*.sv logic/tb/reset_test.sv
vvp -n build/reset_test.vvp
```

The cocotb testbench in `logic/tb/` closes the loop around the edge-by-edge model (`model.loop.Loop`). The top `tb_top.sv` makes 4 ns reference slots. Three nanoseconds into each slot the testbench reads the logic's outputs, steps the model by one reference period, and drives near, far, count, vlow and vhigh for the next rising edge. The model's div edges of one period are replayed in the next, which shifts div by exactly one reference period and changes nothing for the watchdog. Each replayed div pulse stays high for 2 floor(N/4) ring periods, as the select counter's twisted-ring count holds it, so the watchdog's falling-edge sample lands where it would in the core. A lost reference holds ref_clk low or high while the slots go on. A forced vmon report sets vlow or vhigh whatever the model's vctrl.

| Case | What it checks |
|---|---|
| cold_12, cold_14, cold_16, cold_18 | Lock from reset within 4 µs at each N from the default band preset and held for 300 periods, with the sequence passing the preset step once, so the armed watchdog never restarts it; lock time, band, trim and g recorded |
| cal_fail | A pump at a tenth of its current (trim saturated) and a ring at half speed (band search outside its target): cal_fail set, injection off, lock never raised |
| reference_loss_low, reference_loss_high | Reference stopped low or high for 40 periods: lock falls within 8 periods, inj_en and pfd_en clear, lock returns after the reference does |
| register_write | Registers read back while locked, then a write to trim_preset: lock falls within 2 periods and returns |
| temperature_ramp | Locked at -40 C, ramped to 125 C over 20 000 periods and held 2000, with the ring, pump, detector, leakage and trip levels each taken at the ramp's temperature: locked at the end, while locked the error within the spur limit (-35 dBc) and the small-signal g from 0.05 to 0.14 at a probe every 1000 periods, and whenever the model's vctrl passes a fitted trip level while locked, lock falls within 4 periods and rises again |
| gaussian_error | 100 000 periods of 6 ps rms Gaussian reference error on a 4 ps offset after lock: lock never falls |
| window_phase | Count window start swept over 8 phases of a ring period: g after calibration within 0.09 ± 20 % at every phase |
| reference_step | Eight reference periods 50 ps short while locked: lock falls and rises again |

The cases below change the loop's mode in the middle of the sequence. The last column gives what each showed on the logic before the mode changes were repaired (commit efa3c8d, testbench of commit 4c28daf), against the hand-set model (`model.parameters.nominal()`).

| Case | What it checks | Fault it targets | Before the repair |
|---|---|---|---|
| vmon_trip | vhigh, then vlow, forced while locked until pre rises: lock falls within 4 periods, the sequence restarts with vctrl preset, and lock rises again | vlow and vhigh used without synchronisers | Passed, lock fell 2 periods after each report |
| write_bias | band_preset written in the bias step: the search starts from the written code, then lock | A write restarting an early step | Passed |
| write_preset | trim_preset written in the preset step: the gain pulses run at the written trim, then lock | As above | Passed |
| write_search | nsel written in the band search: lock at the written N | A count window running on across a restart | Passed |
| write_calibration | trim_preset written 8 periods into the gain calibration's first count: the gain pulses run at the written trim, then lock | As above | Failed: the band search took the old 64-period count (747) against its 16-period target (256), stepped from 32 to 48, ended at band 33 with a count of 162 and set cal_fail |
| write_acquisition | nsel written during acquisition: lock at the written N | As above | Passed |
| write_align | band_preset written in the align period: inj_en, pfd_en and lock low after the write edge, search from the written code, then lock | Injection and detector left on after a write | Failed: inj_en and pfd_en still high in the period after the write edge |
| write_lock_count | nsel written while the lock count runs: as above, at the written N | nsel reaching the select counter at once | Failed: inj_en and pfd_en high after the write edge, and the new N in use for 1 period with injection on |
| n_change | nsel changed from 2 to 3 while locked: lock falls on the write edge, nsel never changes while inj_en, pfd_en or lock is high, lock at N = 18 | As above | Failed: the new N in use for 2 periods with injection, detector or lock on, lock fell 2 periods after the write, and the relock ended in cal_fail on the model's short count (see Results) |
| reset_search, reset_calibration | Reset for 8 periods in the band search or during the gain pulses: the loop open with the reset presets, then lock | Stale state after a reset in the sequence | Passed |
| reference_loss_calibration | Reference stopped low for 40 periods during the gain pulses: cal pulses stop within 8 periods, the sequence returns to the preset step within 16 periods of the return, then lock | Watchdog armed only with injection | Failed: cal_up high in all 40 periods, no restart, cal_fail |
| reference_loss_acquisition | The same during the acquisition pulses | As above | Failed: a cal pulse in all 40 periods, no restart, cal_fail |
| watchdog_phase | div's rising edge placed 2 ps before and after the reference edge in turn for 200 periods while locked: lock holds | A watchdog sample taken on div's rising edge | Failed: lock fell 4 periods after the straddling began |

The cold starts cover the watchdog's arming (design review DR16). They passed before the repair too, because the old watchdog was armed only with injection on. No case can show a missing synchroniser on near, far, vlow or vhigh, because the testbench changes them 1 ns before a clock edge, never on one.

Every case also checks that nsel never differs from its value in the last period with inj_en, pfd_en and lock all low while any of the three is high, and counts early locks. A lock rise is early when the model's error lies more than 2 ps from the final error of the locked stretch that it starts (the median of the stretch's last 32 errors). The error at the rise is the mean of the last four periods up to it, because the model's error carries a random jitter of its own that says nothing about settling. g is the loop's small-signal gain at the lock point, at the model's temperature and with the logic's band and trim: two quiet copies of the model start 0.5 mV of vctrl either side of the lock point (the model's own vctrl while lock is high, else the band's lock vctrl), inject and detect, and g is taken from the decay of the difference of their errors, as for the bandwidth in the model guide. The cold starts record this g beside the gain that the cal pulses report, which is measured on a copy of the model from exact counts of 64 periods around 16 cal_up pulses (512·g). window_phase judges the cal pulses' gain, because it checks the calibration itself.

To run cases yourself, call `logic.tb.runner.run(cases, parameters_path, folder, seed=0)` with a parameters file written by `model.parameters.Parameters.save`. It returns, for every case, `passed`, `early_locks`, `stale_n_periods`, its failures and, for a cold start, `lock_time_s`, `band`, `trim` and `gain`. Set `MDLL_TRACE=1` to log every change of the sequence, and `MDLL_RECORD=1` to write the controls of every period, so that a model run can be replayed without the logic.

The logic bench (`PYTHONPATH=. python3 benches/logic.py`) fits the model at tt with both temperature ends, runs the reset test and every case, and prints the CPU time of each case, `failures`, `early_locks` and `unknown_outputs`. A case that cannot run counts as a failure and the bench exits non-zero.

The deliberate test bug `tests/faults/fault_lock_count.patch` makes the lock detector keep its near count over periods that are not near. The reference_step case catches it, because lock then rises again at the first near period after the step, while the error is still far from its final value.

## Results

These figures come from the edge-by-edge model fitted at tt (schematic netlists of the blocks, rings at 25, -40 and 125 C) with the logic in Icarus, from one run of `signoff sim signoff/mdll.toml logic --corner tt` on commit 6113c9b, seed 0. The bench printed `failures = 2`, `early_locks = 0` and `unknown_outputs = 0`, and took 531 s of CPU. The cases took 140 s of it, of which the 14 mode-change cases took 17 s, and the rest went to the model's fit and the reset test. In that run the bench's summary line for reset_search and reset_calibration stopped on a missing key and read "could not run", although both cases had written passing results and were counted as passed. The summary line was mended afterwards, which changes no figure.

| Case | N | Lock time | Band | Trim | g at lock |
|---|---|---|---|---|---|
| cold_12 | 12 | 1.964 µs | 25 | 3 | 0.096 |
| cold_14 | 14 | 1.964 µs | 19 | 3 | 0.097 |
| cold_16 | 16 | 1.964 µs | 14 | 2 | 0.083 |
| cold_18 | 18 | 1.996 µs | 10 | 2 | 0.086 |

No cold start passed the preset step twice, so the watchdog armed from the gain calibration never restarted one. cal_fail, reference_loss_high, register_write, gaussian_error, window_phase, reference_step and all 14 mode-change cases passed. The watchdog dropped lock 5 periods after the reference stopped low and 6 after it stopped high. Lost during the gain pulses or the acquisition, the reference left cal pulses in 4 of its 40 periods, and the loop locked again 1.84 µs after it returned. A vmon report dropped lock after 4 periods, and a change to N = 18 while locked dropped it on the write edge and locked again after 2.20 µs. Over the eight window phases g after calibration lay between 0.082 and 0.098, at most 9.4 % from 0.09. In the 100 000 periods of Gaussian error lock never fell.

One case failed and stays in as a listed miss. In that first run reference_loss_low failed too: after the reference returned, the acquisition check counted 1004 with the model's ring at 3.9995 GHz, where 64 periods hold 1024 ring periods, because the model's cycle count dropped a ring edge whenever its step to an event landed a rounding error short of that edge. The model was mended (design failures, "Model: a count window lost ring edges"), and in a second run of the bench on commit 982e71c, with the model's fitted pulse reach and the shorter fit, reference_loss_low and every other case passed except the one below, with `failures = 1`, `early_locks = 0` and `unknown_outputs = 0` in 538 s of CPU (the fit's share of it under the load of a second bench run alongside). With the deliberate test bug `fault_lock_count` applied to a copy, the same bench printed `early_locks = 1`.

- temperature_ramp: locked at -40 C with g = 0.083, the loop keeps its trim while the ring warms, and the ring's gain falls with temperature at an almost constant vctrl (0.353 to 0.386 V), so g drops below 0.05 between the probes at 59 and 67 C and reaches 0.036 at 125 C while lock stays high (9 of 22 probes outside 0.05 to 0.14 in the first run, 8 in the second). vctrl never reached a vmon trip level on this ramp, so the crossing check had nothing to judge and no retrim happened. The error stayed within the spur limit (4.4 ps at 4 GHz) in every locked period. The logic would need a retrim while locked, or the ring a flatter gain over temperature, to hold the bandwidth row across the ramp.

In the run of `signoff sim signoff/mdll.toml logic --corner tt -j 2` on commit ad85577 (seed 0), the model takes the pump, detector, leakage and trip levels at the ramp's temperature as well as the ring, fitted at -40, 25 and 125 C, and temperature_ramp judges the small-signal g at the lock point. The bench printed `failures = 1`, `early_locks = 0` and `unknown_outputs = 0`, and took 785 s of CPU and 633 s of wall time, of which the fit took 10.14 minutes of ngspice CPU (3.33 for -40 C, 2.53 for 125 C) and temperature_ramp 70 s. The cold starts locked in 1.952 to 1.972 µs with trim 3 in bands 25, 19, 14 and 11, with g at the lock point 0.147, 0.149, 0.157 and 0.145, where the cal pulses report 0.092, because the comparisons carry about 1.5 times the held current's charge per ps near vdd/2. window_phase judges the cal pulses' gain and passed.

- temperature_ramp: locked at -40 C with trim 3 and g = 0.149 at the lock point. g then falls as the ramp warms, to 0.139 at 26 C and 0.109 at 125 C, while vctrl moves from 0.345 to 0.384 V. The pump's current at trim 3 doubles over the ramp (about 9 to 18 µA at vdd/2), so the ring's gain at the lock point falls faster than the pump's current rises. The 8 probes from -40 to 17.7 C lie above 0.14, and none lies below 0.05. vctrl reached no vmon trip level, the error stayed within the spur limit (4.45 ps) in every locked period, and lock held to the end. The case fails and stays a failure of logic_bench. g changed by a factor of 1.37 over the ramp, well within the 2.8 between 0.05 and 0.14, so the miss comes from the level that the calibration sets from its pulses and not from the drift.

On commit bf13097, where sel opens on the tap1b rise so that each cal pulse carries Icp T/2, the same bench (`signoff sim signoff/mdll.toml logic --corner tt -j 1`) printed `failures = 1`, `early_locks = 0` and `unknown_outputs = 0` in 190 s of CPU, with the fit taken from the model bench's run of the same decks. The cold starts locked in 1.956 to 1.968 µs with trim 3 and g at the lock point 0.133, 0.135, 0.143 and 0.131, where the cal pulses report 0.085 to 0.095. reference_step passed.

- temperature_ramp: g stays within 0.102 to 0.128 at all 22 probes, but 2 locked periods carry an error beyond 4.45 ps, so the case still fails.

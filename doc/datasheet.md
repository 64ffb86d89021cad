# astable-fabric-mdll datasheet

astable-fabric-mdll multiplies a 250 MHz reference by N = 12, 14, 16 or 18 to clock a network-on-chip fabric at 3.0 to 4.5 GHz. It is a pre-layout design on the ASAP7 predictive FinFET models (nmos_lvt and pmos_lvt), for 0.7 V ±5 % and -40 to 125 °C. Every figure below names the run that made it, and every figure comes from schematic netlists, because no block of this macro is drawn on ASAP7.

## Operation

The ring (an injection multiplexer and four delay cells) runs at N times the reference. The select counter opens a window half a ring period wide around every Nth rising edge of the ring, and in that window the multiplexer passes the reference instead of the ring, so the reference edge replaces the ring edge. The detector compares the ring's own Nth edge at the multiplexer input with the reference inside the same window, and the charge pump moves vctrl on the 1 pF control capacitor so that the two edges meet. The loop's error obeys e[k+1] = (1 - g) e[k] with g = Kvco Icp / (C_ctrl f_out f_ref), and the pump trim holds g between 0.05 and 0.14.

Injection starts with an align step. On a falling reference edge the multiplexer is forced to the reference, which is low, so the ring stops. The next rising reference edge restarts the ring and releases the select counter, so every later window brackets the reference edge. The logic raises pfd_en on that same edge, and the detector takes it once the window of the align step has closed, so its first comparison is on the following reference edge. If the reference stops low, the select window releases itself through a sixth replica delay stage, 0.61 to 0.65 of a ring period after msel rises at tt, ss and ff, so the ring never stops for long. The logic's watchdog then clears injection, the detector and lock, and the start-up sequence runs again when the reference returns.

## Ports of the core

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 0.7 V ±5 % |
| ref_in | in | 250 MHz reference from a 50 Ω source |
| rst_n | in | select counter reset, active low |
| n0, n1 | in | N = 12 + 2 (2 n1 + n0) |
| b0 … b5 | in | band code, higher code is a lower frequency |
| t0 … t3 | in | pump trim, Icp = 6 µA + 2 µA × code |
| inj_en | in | injection enable, retimed on a ring tap |
| align | in | align step, asserted on a falling reference edge and released after the next rising one, whose ref_clk edge releases the select counter |
| pfd_en | in | detector enable, taken while sel is low |
| cal_up, cal_dn | in | forced pump pulses as wide as the select window |
| cnt_en, cnt_rst_n | in | cycle counter enable (retimed on whole ring periods) and clear |
| pre | in | presets vctrl to vpre (vdd/2) |
| bias_en | in | bias generator enable |
| ref_clk | out | buffered reference for the logic |
| div | out | ring divided by N, for the logic's watchdog |
| near, far | out | last comparison within 20 ps, beyond 30 ps |
| vlow, vhigh | out | vctrl below 0.2 V, above vdd - 0.2 V |
| count0 … count9 | out | cycle count of ring periods |
| clk_out | out | fabric clock into 20 fF |

## Start-up and control logic

The control logic (SystemVerilog, top `mdll_logic`) runs on ref_clk, and its reference watchdog on div. After rst_n is released the sequence below runs by itself. A cold start takes 472 reference periods plus one for each acquisition pulse, about 1.9 to 2.0 µs, so the lock time includes the band search. The guide "Control logic" gives each step in full.

| Step | What the logic drives | Periods | Time |
|---|---|---|---|
| Reset release and bias | bias_en high, pre high | 33 | 0.13 µs |
| Preset | pre high, so vctrl sits at vpre, then nsel, band and trim taken from their registers | 8 | 0.03 µs |
| Band search | six 16-period counts, pre high, injection off | 126 | 0.50 µs |
| Gain calibration | 64-period count, 16 cal_up pulses, 64-period count, trim search | 169 | 0.68 µs |
| Acquisition | cal_up or cal_dn pulses, then a 64-period check | pulses + 68 | 0.27 µs and 4 ns a pulse |
| Align | inj_en on a rising reference edge, align from the next falling edge to the rising edge after it, pfd_en on that rising edge | 1 | 4 ns |
| Lock count | 64 consecutive near periods | 65 | 0.26 µs |

A write to nsel, band_preset or trim_preset while enabled turns inj_en, pfd_en and lock off on the edge that takes it, and a vmon trip in MDLL mode drops lock. Either restarts the sequence at the preset step and clears any count window in progress, and the core takes the written setting at the end of that step. A band search that ends outside its target, a saturated trim or two missed acquisitions set cal_fail, and injection and lock then stay off. The watchdog is armed from the start of the gain calibration until cal_fail or a restart. If 2 divided periods pass with no reference edge, it clears inj_en, pfd_en, the cal pulses and lock, and the sequence restarts when the reference returns.

### Ports of the logic

| Port | Direction | Width | Function |
|---|---|---|---|
| ref_clk | in | 1 | Reference clock from refbuf, 250 MHz |
| div | in | 1 | Ring divided by N; the watchdog samples its reference-edge count on div's falling edge |
| rst_n | in | 1 | Asynchronous reset, active low, released in step with each clock |
| reg_addr, reg_wdata, reg_we | in | 4, 8, 1 | Register port, sampled on ref_clk |
| near, far | in | 1, 1 | Last comparison within 20 ps, beyond 30 ps |
| count | in | 10 | Cycle count of ring periods, wraps at 1024 |
| vlow, vhigh | in | 1, 1 | vctrl below 0.2 V, above vdd - 0.2 V |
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

### Registers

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

## Blocks

| Block | Form | Design |
|---|---|---|
| Reference buffer (refbuf) | xschem leaf | Two inverters, then a matched inverter and pass-gate split with cross pairs, and four identical drivers for ref_p, ref_n, ref_clk and a dummy |
| Injection multiplexer (injmux) | xschem leaf | Clocked inverters on each input with a small hold pair; ring and reference inputs load like a delay cell input |
| Differential to single-ended stage (d2s) | xschem leaf | The delay cell's inverters and cross-coupled pairs on a footer held on, then a 4+3-fin inverter into the detector and its dummy on the other side |
| Detector inputs (pfd_inputs) | SPICE above injmux, band_bank and d2s | Two injmux instances with msel tied, one on ref_p/ref_n and one on the ring's out_n/out_p, each output on a band bank at the ring's band code and a d2s stage, whose outputs ref_d and fb_d drive the detector |
| Delay cell (delay_cell) | xschem leaf | Pseudo-differential inverter with ratioless cross-coupled nMOS and pMOS pairs, nMOS footer on vctrl beside a bypass, fins chosen by the gm/ID tool |
| Four-stage ring with band bank (ring) | SPICE above leaves | injmux and four delay cells, a 6-bit binary switched-capacitor bank (band_bank) on all five ring nodes, feedback crossed |
| TSPC select counter (sel_counter) | SPICE above tspc_dff and delay_cell | Divide-by-2 on tap2 with a keeper on its output while the clock is low, then a half-rate twisted-ring counter with NOR feedback for odd lengths, window decoded one clock early. msel rises from a tap1 rise half a ring period earlier through five replica delay cells with their own band banks on the ring's band and vctrl, and falls on the tap1 rise after the injected edge. A sixth replica stage releases a window whose ring has stopped. sel from the tap1b rise to the tap1 rise inside the window, delayed by six inverters so that it brackets the detector's fb_d (sc_sel). Align, its restart flag, and a reset held while align is high and ref_clk low |
| Cycle counter (cycle_counter) | SPICE above tspc_dff | 10-bit ripple count of ring periods on tap3 with static toggle stages, enable retimed on the falling tap edge |
| Phase-frequency detector (pfd) | xschem leaf | Two pulse-set latches with an nMOS reset, set through matched three-pMOS gates (the fb gate opened by sel, its copy on the reference side tied on); up and down through AOI gates that add the cal pulses inside sel, with complements held together by 3+3-fin cross pairs; near and far from a four-stage gate delay line started by the earlier output, each taken by a master-slave latch one gate after the reset rises, about 21 and 31 ps at tt; pfd_en through a latch that is open only while sel is low |
| Charge pump (cp) | xschem leaf | One up and one down source, each under a cascode biased from a diode at six (up) or eight (down) times its current density, with steering switches on the cascodes' drains (up: 10-fin pMOS and 4-fin nMOS halves, down: 8-fin nMOS and 5-fin pMOS halves), binary trim legs in the down source's bias mirror, a rail-to-rail balance amplifier (128-fin inputs, Cadj = 4 pF) that trims half of the up source until the dummy node sits at vctrl, preset T-switch, C_ctrl = 1 pF |
| Bias generator (bias) | xschem leaf | Constant-gm reference with an ideal 7.5 kΩ resistor, start-up kick and enable; vpre from a divider |
| vctrl monitor (vmon) | xschem leaf | nMOS and pMOS StrongARM comparators on ref_clk against a 2:3:2 divider, set-reset latches |
| Inverter-chain output buffer (outbuf) | xschem leaf | Tap buffer, then 4+5, 10+13 and 30+40-fin inverters into 20 fF |

Every ring node that leaves the ring is loaded by exactly one 2+2-fin inverter, either the first stage of the block that takes it or a dummy, so no counter state shifts a ring edge. out_n and out_p also drive the ring replica of the multiplexer, and the select counter's replica stage for cell4 carries the same multiplexer input. Every net inside a leaf carries 0.15 fF × wire × cscale and every net between blocks 0.5 fF × wire × cscale.

## Junction rule

Every transistor of the schematics, the hand-written levels and the benches' own decks carries its source and drain junction geometry, so that BSIM-CMG simulates its diffusion capacitance, which it leaves at zero without geometry. The kit's model cards set no junction parameters, so the model's defaults apply. Each fin's source and drain is taken as one fin pitch wide (27 nm) and half the gate spacing long (17 nm, the 54 nm gate pitch less the 20 nm gate), and its perimeter as its two sides along the fin. The end at the gate and the end at the next gate or diffusion break are left out.

| Instance parameter | Value a fin |
|---|---|
| asej, adej | 4.59e-16 m² |
| psej, pdej | 34 nm |

At tt a 3-fin drain then carries 52 aF at 0 V and 47 aF at vdd/2, against 47.5 aF on the extracted diffusion of each drain of the kit's INVx1_ASAP7_75t_L (3-fin nMOS and pMOS), whose Y net carries 0.113 fF to ground in all (`python3 -m mdll.junction`, and tests/test_junction_rule.py, which holds the two within 10 %). The other 18 aF of that net, contacts and M1, fall under the 0.15 fF wire load of every local net. Devices in a series stack each carry both junctions, so a shared diffusion is counted twice, which errs on the slow side. The rule does not scale with wire.

## Performance

The specification's rows, from the whole signoff run of `.ci/run` in a fresh clone of 2026-12-25 on commit c41d427 (SIGNOFF OPEN: every item that fails is in the pending list; schematic netlists with junction geometry, the detector on the replicas of the multiplexer, sel delayed behind them, calibration pulses of Icp T/2, the detector-pump bench with a leading reference pulse, and the loop runs' align step timed by the logic's flip-flop on ref_clk). Transistor figures are from schematic netlists. Model figures are from the loop model fitted to schematic runs.

| Figure | Value | Source |
|---|---|---|
| Band centres at vctrl = vdd/2, slowest to fastest | 1.57 to 7.29 GHz (tt), 0.96 to 5.12 GHz (ss), 2.70 to 10.25 GHz (ff) | ring bench, schematic |
| Least overlap of adjacent bands across 3.0 to 4.5 GHz | 84.0 % (ss) | ring bench, schematic |
| Closed loop at N = 16 | locked at tt, ss and ff, N edges every period, with pfd_en from a kit flip-flop on the edge that restarts the ring | loop bench, schematic |
| up or dn pulses longer than a ring period from the restart on, N = 16, 12 and 18 | none at tt, ss and ff | loop bench, schematic |
| Settled error, injected period at the output buffer's input (tap4) less the ring's own | -1.30 ps (tt), -1.64 ps (ss), -1.51 ps (ff), -4 to 4 ps required; at clk_out -1.26, -1.49 and -0.76 ps, which the 5 ps step moves at ff (design failures, "Spur agreement at ff: the output buffer at a 5 ps step") | loop bench, schematic |
| Reference spur at 4 GHz, at tap4 | -45.9 dBc (tt), -43.1 dBc (ss), -46.2 dBc (ff), at most -35 dBc required; against 20 log10(f_out x error) 0.26, 0.57 and 1.80 dB apart, at most 3 dB required | loop bench, schematic |
| Reference lost, stopped low or high | clk_out keeps running at tt, ss and ff | loop bench, schematic |
| Power at 4 GHz, tt | 0.80 mW, without the idle cycle counter's count bits | loop bench, schematic |
| Select margin | 17.20 % (tt), 11.62 % (ss), 20.12 % (ff), at least 20 % required | loop bench, schematic |
| Static phase error, abs(mean) + 3 sigma over 20 seeds, -40 / 125 C | no value / 6.08 ps (tt), 36.61 / 7.69 ps (ss), 14.92 / 5.00 ps (ff), at most 4 ps required; at tt, -40 C one seed's comparison found no operating point in any try | pfdcp bench, schematic |
| Nominal zero of the detector and pump, worst of three vctrl and three temperatures | 6.07 ps (tt), 6.32 ps (ss), 4.31 ps (ff), each at -40 C, at most 1 ps required | pfdcp_nominal bench, schematic |
| Pump up/down match, abs(mean) + 3 sigma over 20 seeds, worst of codes 0 and 15 and three vctrl, -40 / 125 C | 0.70 / 3.03 % (tt), 1.11 / 2.63 % (ss), 1.61 / 3.79 % (ff), at most 4 % required | pump bench, schematic |
| Lock time from reset, band search included | 1.95 to 1.99 µs (tt), 1.95 to 1.98 µs (ss), 1.98 to 2.01 µs (ff) | model bench, model |
| Tracking bandwidth at each N's lock vctrl and 5 mV inside the fitted vmon trips, at the corner's temperature and at -40 and 125 C, 2 to 6 MHz required | 0.18 to 6.71 MHz (tt, 23 of 36 outside), 0.15 to 9.51 MHz (ss, 20 of 24 outside), 0.59 to 7.95 MHz (ff, 20 of 24 outside) | model bench, model |
| Random jitter at N = 16, 10 kHz to 125 MHz, estimate | 0.70 ps (tt), 0.74 ps (ss), 0.71 ps (ff) | model bench, estimate from the ISF and .noise |
| Model against transistors, settling from 10 mV off, g within the pulse reach | 28.0 % (tt), 9.6 % (ss), 31.3 % (ff), at most 20 % required | loop bench, model and schematic |

## Static phase sensitivity

The mismatch part of row static_phase is taken apart at tt with `make sensitivity` (benches/sensitivity.py, outside CI). The target first runs the pfdcp bench's 20 seeds at -40, 25 and 125 C. At each temperature the script then takes the bench's worst vctrl and runs the bench's own comparison deck (the core's nodes, the replicas of the multiplexer and their d2s stages, and the leading reference pulse) once without mismatch and once for every device of its cells, with that device's threshold shifted by one sigma (delvtrand of 15 mV/sqrt(nfin)) and every other device nominal. The shift of the zero squared is that device's share of the zero's variance, and the shares are summed by group. Devices are shifted one at a time because a matched pair shifted together cancels, while a path shifted together overstates its share. The groups are given by rules on the instance and device names in the script, and a device that no rule names, or that two rules name, stops the run. The stimulus drivers, select inverters and tie cells of the deck carry no mismatch in the bench either, so they are not shifted.

The root-sum-square of the shares must lie within 0.68 to 1.32 of the bench's 20-seed sigma at the same level, the 95 % interval of a sigma taken from 20 samples (design review DR19). The script prints both and their ratio, writes `build/sensitivity/table.md` and a `shifts.csv` for each temperature, and exits with an error when a ratio lies outside.

The table below comes from the pfdcp bench (`signoff sim signoff/mdll.toml pfdcp --corner tt --at temp=-40,25,125 -j 3`) and the sweep (`MDLL_SENSITIVITY_WORKERS=6`), both on commit 0c1df56, schematic netlists, as `make sensitivity` runs them. Each cell gives the group's one-sigma share, the square root of its summed variance, and its part of the total variance. The worst level was vdd/2 at -40 and 25 C and vdd - 0.2 V at 125 C.

| Group | Devices | -40 C, vctrl 0.35 V | 25 C, vctrl 0.35 V | 125 C, vctrl 0.50 V |
|---|---|---|---|---|
| refbuf input | 4 | 1.77 ps (1 %) | 0.11 ps (0 %) | 0.09 ps (0 %) |
| refbuf ref_n side | 12 | 3.72 ps (4 %) | 0.04 ps (0 %) | 0.04 ps (0 %) |
| refbuf ref_p and ref_clk side | 12 | 3.27 ps (3 %) | 0.02 ps (0 %) | 0.01 ps (0 %) |
| delay cells | 30 | 4.75 ps (6 %) | 0.14 ps (0 %) | 0.06 ps (0 %) |
| main multiplexer | 20 | 4.47 ps (5 %) | 0.48 ps (6 %) | 0.48 ps (5 %) |
| reference replica | 32 | 5.32 ps (8 %) | 0.27 ps (2 %) | 0.33 ps (2 %) |
| reference d2s stage | 13 | 2.97 ps (2 %) | 0.22 ps (1 %) | 0.27 ps (2 %) |
| ring replica | 32 | 5.89 ps (9 %) | 0.36 ps (3 %) | 0.40 ps (3 %) |
| ring d2s stage | 13 | 3.76 ps (4 %) | 0.25 ps (2 %) | 0.28 ps (2 %) |
| detector reference path | 8 | 3.19 ps (3 %) | 0.35 ps (3 %) | 0.38 ps (3 %) |
| detector fb path | 8 | 2.80 ps (2 %) | 0.36 ps (3 %) | 0.37 ps (3 %) |
| detector sel input | 2 | 1.24 ps (0 %) | 0.00 ps (0 %) | 0.00 ps (0 %) |
| detector reference latch | 12 | 3.26 ps (3 %) | 0.67 ps (12 %) | 0.80 ps (14 %) |
| detector fb latch | 12 | 4.17 ps (5 %) | 0.67 ps (12 %) | 0.74 ps (12 %) |
| detector up driver | 12 | 3.21 ps (3 %) | 0.39 ps (4 %) | 0.41 ps (4 %) |
| detector down driver | 12 | 3.41 ps (3 %) | 0.33 ps (3 %) | 0.37 ps (3 %) |
| detector reset | 12 | 3.00 ps (2 %) | 0.04 ps (0 %) | 0.05 ps (0 %) |
| detector near and far samplers | 54 | 7.10 ps (14 %) | 0.01 ps (0 %) | 0.01 ps (0 %) |
| bias | 16 | 5.64 ps (9 %) | 0.76 ps (15 %) | 1.04 ps (23 %) |
| pump bias mirrors | 19 | 4.34 ps (5 %) | 0.20 ps (1 %) | 0.29 ps (2 %) |
| pump down source | 2 | 0.16 ps (0 %) | 0.06 ps (0 %) | 0.16 ps (1 %) |
| pump up source | 3 | 1.20 ps (0 %) | 0.04 ps (0 %) | 0.12 ps (0 %) |
| pump up switches | 4 | 2.12 ps (1 %) | 0.16 ps (1 %) | 0.09 ps (0 %) |
| pump down switches | 4 | 1.85 ps (1 %) | 0.18 ps (1 %) | 0.19 ps (1 %) |
| pump precharge | 3 | 0.00 ps (0 %) | 0.00 ps (0 %) | 0.00 ps (0 %) |
| pump balance amplifier | 22 | 5.25 ps (7 %) | 1.09 ps (31 %) | 1.02 ps (22 %) |
| root-sum-square | | 19.31 ps | 1.96 ps | 2.18 ps |
| 20-seed sigma | | 4.63 ps | 2.43 ps | 2.74 ps |
| ratio | | 4.17 | 0.81 | 0.79 |

| Rank | -40 C, vctrl 0.35 V | 25 C, vctrl 0.35 V | 125 C, vctrl 0.50 V |
|---|---|---|---|
| 1 | bias/nn_a +3.97 ps | bias/nn_a +0.67 ps | bias/nn_a -0.92 ps |
| 2 | bias/np_b2 +1.91 ps | pfd/nnup_q -0.51 ps | pfd/nnup_q -0.60 ps |
| 3 | pfd/nndn_q +1.72 ps | pfd/nndn_q +0.50 ps | pfd/nndn_q +0.57 ps |
| 4 | cp/np_push_b +1.71 ps | cp/nn_pull_b -0.38 ps | cp/nn_pull_b -0.39 ps |
| 5 | cp/nn_la_b +1.67 ps | injmux/np_ringn -0.35 ps | pfd/nnref_keep +0.37 ps |
| 6 | cp/np_ref +1.64 ps | cp/np_push_b +0.32 ps | pfd/nnfb_keep -0.33 ps |
| 7 | cp/nn_in_dum +1.64 ps | cp/nn_la_b +0.30 ps | injmux/np_ringn -0.31 ps |
| 8 | cp/nn_la_a +1.62 ps | cp/np_la_b -0.30 ps | cp/np_push_a +0.31 ps |

At 25 and 125 C the root-sum-square lies at 0.81 and 0.79 of the 20-seed sigma, inside DR19's interval. The bias, the pump's balance amplifier and the detector's two latches carry 70 to 71 % of the variance there, the main multiplexer 5 to 6 %, and the two replicas with their d2s stages 8 to 9 % together. The largest single device at every temperature is bias/nn_a, which sets the pump current for up and down together, so its shift of the zero follows the nominal zero at the pair's centre. In the latches the largest devices are the 3-fin pull-downs of up_n and dn_n (pfd/nnup_q and pfd/nndn_q).

At -40 C the sweep misses DR19 (ratio 4.17), and its column does not give the devices' shares. 229 of the 373 shifted decks found no operating point on the first try and ran with 1 Gohm from every node in place of 10 Gohm, while the unshifted deck ran on its first try. Those decks read the zero a median 1.24 ps later (0.56 to 3.96 ps), and the decks on the first try a median 0.00 ps (-0.49 to +0.31 ps); each of the 54 near and far sampler devices, which move the zero by 0.01 ps at 25 and 125 C, read either 0.00 or 1.24 ps. The shunts themselves move the zero by about 1.2 ps, so the -40 C column measures which try a deck took (design failures, "Sensitivity at -40 C: the operating-point try moves the zero"). The same holds for the bench's seeds at -40 C.

The bench took 31.1, 20.3 and 19.6 minutes of CPU at -40, 25 and 125 C, and the sweep 408 minutes of ngspice CPU for the three temperatures (26.5, 12.4 and 20.0 s a comparison), on 6 ngspice threads, partly beside a CI run.

## Nominal zero against the loop

The detector-pump bench (pfdcp_nominal) finds the skew at which a comparison's net charge over a reference period is zero. It drives the refbuf, the multiplexer and replicas of cells 2, 3, 4 and 1 with the core's loads on every switched node: the band bank on each ring node and on the multiplexer's outputs, one tap buffer on each node that the core taps, the core's wire, msel and mselb from drivers of the select counter's size, sel from the select counter's own cell (sc_sel) on tap1 and cell1's negative output, and vmon on ref_clk. No ring toggles. Each compared edge follows two ring periods of driven edges, and the cells take their own source at the level of vctrl. The banks sit on the band that the loop bench's preset search finds for N = 16 at each vctrl level and temperature, so the stages run as in a loop locked there. The bench gives the zero at out_p, where the row takes it, and also at the crossing of out_p and out_n and at the crossing of cell1's outputs, where a delay cell sees the edges.

A positive zero means that the ring's edge reaches the multiplexer output after the injected edge. The injected period is then short, so by the two definitions a positive zero goes with a negative settled error. Compare the loop's settled error with the bench's zero at vdd/2, near which the loop locks at every corner (0.346, 0.341 and 0.364 V at tt, ss and ff), with its sign turned.

Each run starts with one short reference pulse while the detector is held in reset, so that the first comparison is not the reference path's first edge from the operating point, which ran 3.3 to 4.3 ps late through the reference replica (design failures, "Detector-pump bench: the reference path's first edge from the operating point").

| Corner, temperature | Zero at out_p, 0.2 V / vdd/2 / vdd - 0.2 V | At the out_p, out_n crossing | At cell1's outputs | Loop's settled error at tap4 |
|---|---|---|---|---|
| tt, 25 C | +3.47 / +3.82 / +0.10 ps | -1.43 / +1.39 / -0.89 ps | +2.82 / +2.77 / -0.42 ps | -1.29 ps |
| ss, 125 C | +3.73 / +2.31 / -0.66 ps | -1.95 / -0.22 / -1.86 ps | +3.42 / +1.76 / -0.65 ps | -1.66 ps |
| ff, -40 C | +3.46 / +4.32 / -0.02 ps | -1.04 / +1.96 / -0.99 ps | +2.77 / +3.19 / -0.63 ps | -1.54 ps |

The bench's columns come from `signoff sim signoff/mdll.toml pfdcp_nominal` on commit 1d14f16 and the loop's column from the loop bench in the CI run on commit fa190b5, both schematic, at the corner's own temperature; the CI run's nominal zeros are the same. With its sign turned, the bench's zero at vdd/2 (-3.82, -2.31 and -4.32 ps) lies 2.5, 0.7 and 2.8 ps from the loop's settled error, against the 1 ps asked (pending key nominal_against_loop). At tt the loop, taken apart, settles with its injected edge 1.81 ps ahead at out_p, with fb_d 1.37 ps after ref_d at the detector, where the bench's line reaches zero charge with fb_d 2.38 ps after ref_d; the bench's cell4 outputs, driven from inverters, lie 4.3 ps further apart than the loop's, and the multiplexer's ring path reads 41.2 against 38.5 ps. The nominal zero attempts give the bench at both temperature ends.

In the CI run on commit fa190b5 the nominal-zero bench took 208 s of CPU at tt and none at ss and ff, since it reads the nominal runs that the detector-pump bench made at the same decks (mdll/shared.py). On commit 1d14f16, before the runs were shared, it took 593, 489 and 573 s at tt, ss and ff, of which the lock-band searches take about 100 to 190 s at each temperature.

## Random jitter of the free ring

Random jitter is an estimate from the ISF and `.noise`, because ngspice has no periodic noise analysis and its devices are silent in transient. The model fit kicks each of the ten ring nodes (both outputs of the multiplexer and of the four cells) with 0.1 fC at ten phases, one node after another, in one run of about 210 ring periods, and takes the noise current into each node from `.noise` of the stage that drives it, with its band bank, at that stage's levels just before each kick. The ring's white accumulated jitter sums every node's own ISF squared times its own white noise, σ²(τ) = κ²·τ, and the free ring's phase noise is L(f) = 10 log10((f0·κ/f)²).

| Figure at tt, band 14, vctrl 0.347 V (N = 16 lock point) | Value | Source |
|---|---|---|
| κ, white accumulated jitter | 1.36e-8 s^0.5 | model fit at tt on commit f741ea3 (`python3 -m model.fit tt`), estimate from the ISF and .noise |
| L(1 MHz) of the free ring at 4.007 GHz | -85.3 dBc/Hz | ring-noise bench at tt on commit f741ea3 (`--periods 0`), from that κ, estimate |
| Supply power of the ring and its six tap buffers | 0.239 mW | the same run, schematic |
| Figure of merit, L(1 MHz) - 20 log10(f0 / 1 MHz) + 10 log10(P / 1 mW) | -163.6 dB, against the bound of -165 dB for a ring oscillator | the same run, estimate |
| Random jitter at N = 16, 10 kHz to 125 MHz, estimate | 0.72 ps (tt), 0.73 ps (ss), 0.68 ps (ff, commit 8be3431) | model bench, estimate from the ISF and .noise |

The bound is L ≥ 7.33·kT/P·(f0/Δf)² (Abidi, "Phase Noise and Jitter in CMOS Ring Oscillators", IEEE Journal of Solid-State Circuits, 2006), and a real ring must lie above it. The multiplexer's outputs carry 28 % of κ² and cell 1's outputs 26 %, each later cell 13 to 18 %, because the ISF at the multiplexer's outputs (1.9 to 2.0 ps/fC rms) is larger than at the later nodes (1.1 to 1.9 ps/fC). The two outputs of a stage share its footer, so part of their noise is correlated, and the sum leaves that out.

### Check against the ring

`make ring-noise` (benches/ring_noise.py, not in CI) runs the fit's ISF deck at the fit's lock point and then the free ring with a seeded white current into tap2 (numpy, seeds 1 to 4, samples 2 ps apart, linearly interpolated), whose one-sided density is set so that tap2's fitted ISF predicts κ = 1.5e-8 s^0.5. κ is read from the variance of the accumulated timing error of out_p's rising edges over 1 to 3 periods, with a floor for the error that does not accumulate. On synthetic random walks this reads κ with a scatter of 3.4 % for 1600 periods, so four runs of 400 periods hold 10 % at about three sigma. The bench fails when the prediction misses by more than 10 %.

| Run (ring-noise bench, tt, schematic) | tap2 ISF, rms | Predicted κ | Measured κ | Measured over predicted |
|---|---|---|---|---|
| kicks of 0.1 fC counted as 0.2 fC, nodes kicked in turn (uncommitted code, decks otherwise as commit fd40571) | 0.627 ps/fC | 1.5e-8 s^0.5 | 3.01e-8 ± 0.10e-8 s^0.5 | 2.007 |
| commit fd40571, nodes kicked in turn at the fit's period | 1.069 ps/fC | 1.5e-8 s^0.5 | 1.75e-8 ± 0.05e-8 s^0.5 | 1.164, a miss |

The first run found the factor of 2 in the ISF (design failures, "Ring ISF: kicks carried half their charge"). With its true charge, the first run's ISF of tap2 (1.254 ps/fC) predicts its noise within 1 %. Both runs give tap2 a true rms ISF of 1.25 ps/fC. The second run's ten samples read 1.07 ps/fC, and the fit on commit f741ea3, whose kicks take one node at all its phases before the next, reads 1.39 ps/fC (not run against noise, about 0.90 expected). Ten phases a node therefore leave about 15 % of error in one node's ISF, where its narrow peaks fall between samples, and three phase sets of the same ring gave κ = 1.27e-8, 1.36e-8 and 1.40e-8 s^0.5. Expect the fit's κ within about 10 %. Twenty phases a node would take about 110 s of ISF CPU at tt, against 56 to 67 s now and 32 s with tap2 alone.

`.noise` at tap2's kick points was set against 4kT·γ·gm of the same cell's devices (gm and gds from the operating point, each device's noise carried to out_p through the footer node, the only node not held), at the ten points of the run on commit fd40571 and the ten of the run on commit f741ea3. Where the cell switches, the noise reads γ = 1.6 to 2.9 and 0.7 to 4.6, and weighted by the ISF γ = 1.76 and 1.05, usual values for short channels. Where out_p sits at a rail its devices are in triode with little gm, and the noise is that of their channel conductance, so γ from gm reads 12 to 861 there and means nothing. The densities are therefore not low against the long-channel 2/3.

The ring-noise run on commit fd40571 took 37.5 minutes of ngspice CPU: the ISF run 77 s, a pilot of 24 noisy periods 35.5 s (1.48 s a period, because every noise sample is a breakpoint), and four noise runs of 525 to 536 s each, two at a time. The run with `--periods 0` on commit f741ea3 (ISF, .noise against gm and power alone) took 1.14 minutes. In the fit the ISF run took 56 to 67 s of CPU at tt (32 s before, with tap2 alone), and the five stage noise decks 1 s together, so the fit's noise runs grew by 24 to 35 s.

## Run time

Every transistor run of the benches is budgeted in CPU, at most 30 minutes a run. The loop runs take a 50th of the ring period as their step limit, and the kit's model is loaded behind the iterate bound, without which a step longer than 2.5 ps stopped them (design failures, "Closed loop: the iterate that runs off"). Each run is as long as its rows need, and the reference periods below count the two before the restart.

| Run | Reference periods | Reason |
|---|---|---|
| main | 52 | In the CI run on commit 3ba2cba the settling left the 2 ps band by period 27 at ff, 25 at tt and 13 at ss. 50 periods after the restart hold the 20 settled periods and three more, in which the remaining error falls to about 0.6 of itself at g = 0.14. model_agreement needs 40 of them |
| short12, short18 | 12 | The align step and ten periods after the restart. At ss the N = 18 run's select margin was still falling by its ninth period in the CI run on commit 3ba2cba, while the loop pulled in from the preset lock point, so these runs keep their ten periods |
| stop_low, stop_high | 9 | The reference stops two periods after the restart, once the detector has compared, and the run goes on for five periods. The watchdog clears inj_en and pfd_en about four periods after the last reference edge, and the longest clk_out gap grew for four periods after the stop |

The table gives the CPU of each run in the loop bench of the CI run on commit db018c4 (schematic, with junction geometry), several runs at a time on 8 cores under the load of the whole run. CPU times under such load spread widely, and machines differ: the same decks took 1.3 to 2 times as much CPU a period on another machine, and 13.7 against 19.9 s a period for the tt main run in two CI runs on this one.

| Corner | main | short12, short18 | stop_low, stop_high | Loop bench |
|---|---|---|---|---|
| tt | 17.2 min (19.9 s a period) | 3.3, 4.6 min | 3.2, 3.2 min | 35.5 min |
| ss | 15.4 min (17.7 s a period) | 3.2, 4.3 min | 2.9, 2.9 min | 33.8 min |
| ff | 18.6 min (21.5 s a period) | 4.8, 5.0 min | 3.2, 3.2 min | 38.2 min |

Every loop run went through on its first try. The loop bench takes its model from the model bench's fit of the same decks (build/fit_cache), and so does the logic bench, which took 2.8 minutes of CPU. The model fit now runs the pump, detector, pulse gains, leakage, vmon and ring at both temperature ends as well, and took 12.5, 10.8 and 10.1 minutes of ngspice CPU at tt, ss and ff, about 2.3 to 4.0 minutes of it for each end. It runs in the model bench and in fault_control_cap. The ring bench took 10.6, 9.6 and 11.7 minutes at tt, ss and ff, and the detector-pump bench 5.1 to 11.9 minutes at each corner and temperature, twenty seeds each, the -40 C runs the longest through their operating point tries. The whole run exceeds the plan's 180 minutes of CPU for a signoff run and its 30 minutes of wall time, and the pending list records both. Junction geometry costs no simulation time: the short12 deck at tt on commit 23d6383 took 365 s of CPU with it and 447 s without it, side by side.

In the CI run on commit bf0823a, with the detector on the replicas and the detector-pump bench on the core's nodes, the loop bench took 39.4, 35.2 and 65.2 minutes of ngspice CPU at tt, ss and ff, the detector-pump bench 21 to 34 minutes at each corner and temperature, the pfdcp_nominal bench about 11 to 12 minutes a corner, and the whole run 485 minutes of CPU and 4416 s of wall time.

The CI run on commit 3291a5c took 369 minutes of CPU and 3637 s of wall time on 8 cores. Its loop runs, several at a time:

| Corner | main | short12, short18 | stop_low, stop_high | Loop bench |
|---|---|---|---|---|
| tt | 16.0 min (18.5 s a period) | 3.7, 4.5 min | 2.8, 2.9 min | 29.9 min |
| ss | 13.8 min (15.9 s a period) | 3.0, 4.0 min | 2.5, 2.4 min | 25.7 min |
| ff | 20.1 min (23.2 s a period) | 5.8, 5.5 min | 3.6, 3.5 min | 38.5 min |

The detector-pump bench took 15.9 to 27.7 minutes of CPU at each corner and temperature (ss, -40 C stopped at one seed), the pfdcp_nominal bench 2.8 minutes at tt and none at ss and ff, whose nominal runs it read from the detector-pump bench (mdll/shared.py), fault_reference_gate 6.4 to 10.3 minutes a corner, and the model fit 12.0, 9.3 and 9.4 minutes at tt, ss and ff. The CI run on commit fa190b5, the same decks but for the seeds' pairs, took 455 minutes of CPU and its main runs 24.3, 20.5 and 33.1 s a period, because a sensitivity sweep ran beside it on six more threads. The whole run is far over the plan's budget (pending key loop_cpu_budget, Verification CPU attempts).

The CI run on commit c41d427 took 385 minutes of CPU and 3714 s of wall time on 8 cores. Every loop run there carries the align step's logic, the kit's DFFASRHQNx1, two NOR2x1 and an INVx1 from the library's CDL (42 devices), and the detector's enable latch and the select counter's reset gate (12 devices). The extracted DFFASRHQNx1 took 2.5 times the CPU a period at ss in a short run, so the loop deck takes the schematics (design failures, "Align step: the detector enabled on the edge that restarts the ring"). Its loop runs, several at a time:

| Corner | main | short12, short18 | stop_low, stop_high | Loop bench |
|---|---|---|---|---|
| tt | 18.0 min (20.7 s a period) | 3.8, 4.9 min | 3.3, 3.3 min | 36.0 min |
| ss | 15.1 min (17.4 s a period) | 3.2, 4.3 min | 2.9, 2.9 min | 32.1 min |
| ff | 22.7 min (26.1 s a period) | 6.7, 6.2 min | 3.8, 3.9 min | 46.0 min |

The detector-pump bench took 16.7 to 35.1 minutes of CPU at each corner and temperature end that gave a value. At tt, -40 C one seed's comparison found no operating point in any try and the bench stopped.

## Block figures

These figures come from each block's own deck on schematic netlists: the leaf decks in benches/leaves/ (`make leaves`, tt) and the counters' decks (`benches/counters/run.py`), run once at the corners named. They were not rerun by CI. The delay_cell rows come from the gm/ID tool's ngspice rings (`python3 -m mdll.gmid --corners` on commit b405e4b), the band_bank row from the resized bank, the cycle_counter's ff figure from `benches/counters/run.py cyclefast --corner ff --ring real` on commit 5a0df6c, and the cp rows from the runs that they name, all with junction geometry. The tt figures of the injmux, tspc_dff, bias and outbuf rows and of the pfd's leaf-deck delay and window rows come from `make leaves` on commit 5a0df6c, with junction geometry. The refbuf, sel_counter and vmon rows, the pfd's pulse widths and model-deck windows, the other cycle_counter figures and every ss and ff figure of those blocks were measured before every device carried junction geometry and have not been run again, so they are optimistic.

| Block | Figure | tt | ss | ff |
|---|---|---|---|---|
| refbuf | ref_p against ref_clk, rising (its own loads) | -0.008 ps | -0.043 ps | 0.016 ps |
| refbuf | ref_p 10-90 % rise | 8.8 ps | 14.7 ps | 5.6 ps |
| injmux | ring-to-out and ref-to-out delay | 16.9 and 16.9 ps | | |
| delay_cell | four cells in a ring: frequency, cell current, swing | 10.51 GHz, 323 µA, 0.71 V | | |
| delay_cell | four cells and a mux-like cell, vctrl = vdd/2 | 8.38 GHz | 5.88 GHz | 11.92 GHz |
| delay_cell | fine range, vctrl 0.15 V to vdd - 0.15 V | -26.1 / +21.9 % | -24.6 / +18.3 % | -27.8 / +21.9 % |
| band_bank | unit step | 0.31 fF | | |
| tspc_dff | clock to q, rising and falling | 21.6 and 23.2 ps | | |
| sel_counter | msel margin at N = 12 (msel / mselb) | | | 19.91 / 20.72 % |
| sel_counter | msel margin at N = 18 (msel / mselb) | 21.14 / 19.61 % | 17.72 / 15.77 % | |
| sel_counter | self-timed release after msel rises | 0.635 of a period | 0.630 of a period | 0.614 of a period |
| cycle_counter | 64 reference periods at 3.71 GHz: count against expected | 949 / 948.8 | | |
| cycle_counter | fastest count checked: count against expected | 265 / 265.2 at 8.29 GHz | 178 / 177.4 at 5.54 GHz | 367 / 367.1 at 11.47 GHz |
| pfd | up/down pulse width at equal edges (leaf deck) | 18.6 / 19.3 ps | 23.6 / 24.5 ps | 14.0 / 14.4 ps |
| pfd | ref-to-up and fb-to-dn delay at equal edges (leaf deck) | 50.8 and 50.6 ps | 64.8 and 64.5 ps | 32.4 and 32.4 ps |
| pfd | near = 1 and far = 1, fb late by 0 to 40 ps in 5 ps steps (leaf deck) | up to 20 ps, from 35 ps | up to 30 ps, not up to 40 ps | up to 10 ps, from 25 ps |
| pfd | near and far ends, fb early / late, at the corner's temperature (model's detector deck, 1 ps steps) | near -21.5 / +20.5 ps, far -30.5 / +30.5 ps | near -31.5 / +30.5 ps, far about -51 / +45.5 ps | near -15.7 / +14.5 ps, far -22.4 / +21.4 ps |
| pfd | the same at the other temperature end (-40 C at tt and ss, 125 C at ff) | near -19.5 / +19.5 ps, far -28.5 / +27.5 ps | near -26.5 / +25.5 ps, far -37.5 / +37.5 ps | near -17.6 / +17.6 ps, far -26.5 / +25.5 ps |
| cp | Icp at code 0 and 15, vctrl = vdd/2 | 5.94 and 36.1 µA | 6.32 and 37.4 µA (125 C) | 6.40 and 39.0 µA (-40 C) |
| cp | worst up/down difference, codes 0, 7, 15, vctrl 0.2 V to vdd - 0.2 V | -0.74 % | -0.74 % (125 C) | -1.06 % (-40 C) |
| cp | abs(mean) + 3 sigma of the up/down difference, code 0, 20 seeds, worst vctrl, -40 / 125 C (pump bench) | 0.68 / 0.52 % | 1.11 / 0.36 % | 0.49 / 0.72 % |
| cp | idle vctrl leakage, worst | -37 pA | 412 pA at code 15 (125 C) | -64 pA (-40 C) |
| cp | charge of one comparison (20 ps up and down at code 0) a sigma of balance offset, worst vctrl (offset charge deck) | 12.7 aC at vdd - 0.2 V (2.9 mV sigma on 4.4 fF), 20.1 aC on commit 23d6383 (4.0 mV on 5.0 fF) | 13.0 aC at vdd - 0.2 V (3.6 mV on 3.7 fF, 125 C) | not measured, its operating point at 0.2 V did not converge (-40 C) |
| bias | ibias, vpre | 9.00 µA, 350.0 mV | | |
| vmon | vlow and vhigh trip points (rising ramp) | 200.7 / 502.6 mV | 190.1 / 476.9 mV | 211.6 / 526.2 mV |
| outbuf | 10-90 % rise / fall into 20 fF at 4 GHz | 13.7 / 14.1 ps | 22.9 / 22.0 ps | 7.7 / 8.2 ps |
| outbuf | duty cycle at 4 GHz | 49.92 % | 49.32 % | 49.99 % |

The pfd rows come from their leaf deck at tt (`make leaves`) and from the same deck run once at the other corners. The cp rows come from its leaf deck at tt and at ss and ff on commit a836cf3, its seeds from the pump bench on that commit, and its switch-event charge from `make offset-charge-tt` on that commit, which holds vctrl, puts an offset source in series with the balance amplifier's vctrl inputs at 0 and plus or minus the offset sigma that one-device shifts of the amplifier give, and takes the charge into vctrl against it. Those corner and seed runs were made outside the project's benches and are not repeated by CI. The pump bench draws its own 20 seeds on the pump and its bias at codes 0 and 15 in every signoff run (Performance).

Three block requirements of the plan are not met in full. The band bank's largest step is 5.1 % at tt and 5.9 % at ss against 4 %, because the ring runs about twice as fast at ff as at ss, and a 6-bit binary bank spans only about 1 + 63 times its largest step. The detector's near and far windows come from a delay line of gates, so they scale with the gates, from about 15 ps (near) and 21 ps (far) at ff, -40 C to 31 ps and 51 ps at ss, 125 C, against the plan's 20 and 30 ps (model's detector deck, schematic). The pump's current follows ibias, which gives 3.3 µA (ss, -40 C) to 12.2 µA (ff, 125 C) at code 0, so the trim range must cover the bias spread as well as the oscillator's.

## Not yet reported

The margins with doubled wire loads (`signoff sim signoff/mdll.toml BENCH --at wire=2`), the area and the logic's flow are not reported yet. They are listed in `signoff/pending`.

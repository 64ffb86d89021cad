# Delay cell and its gm/ID sizing tool

The ring's delay cell is a pseudo-differential inverter (in_p drives out_n, in_n drives out_p) with ratioless cross-coupled nMOS and pMOS pairs on out_p and out_n. Every nMOS source sits on one node (src), which an nMOS footer on vctrl and a small bypass nMOS with its gate at vdd tie to vss. The footer starves the cell lightly, so the frequency rises with vctrl. The fins are chosen by `python3 -m mdll.gmid`, which follows the all-inversion-region gm/ID flow of "An all-inversion-region MOST design methodology applied to a ratioless differential LC-VCO" (Fiorelli, Silveira, Peralías), Sections II-A and III-B, with the LC tank replaced by the ring's stage load.

| Device | Role | nfin |
|---|---|---|
| Np1, Np2 | inverter pMOS | 9 |
| Nn1, Nn2 | inverter nMOS, source on src | 10 |
| Nlp1, Nlp2 | cross-coupled pMOS pair | 4 |
| Nln1, Nln2 | cross-coupled nMOS pair, source on src | 4 |
| Nf | footer, gate on vctrl | 16 |
| Nb | bypass, gate on vdd | 3 |

The band bank on every ring node is sized with the cell, because its open switches load the node and its closed capacitors set the slowest band.

| Bit | Capacitor | Added when closed | Switch | R_on C at tt |
|---|---|---|---|---|
| b0 | 0.437 fF | 0.31 fF | 1 fin | 2.3 ps |
| b1 | 0.765 fF | 0.62 fF | 1 fin | 4.1 ps |
| b2 | 1.42 fF | 1.24 fF | 2 fins | 3.8 ps |
| b3 | 2.70 fF | 2.48 fF | 4 fins | 3.6 ps |
| b4 | 5.21 fF | 4.96 fF | 7 fins | 4.0 ps |
| b5 | 10.2 fF | 9.92 fF | 13 fins | 4.2 ps |

A closed bit adds C²/(C + Cp), where Cp is its switch node's 0.15 fF of wire and the open switch's drain, so each capacitor is sized for a binary added step of 0.31 fF × 2^K. The unit keeps band 63's centre under 2.88 GHz at ff. Each switch takes the fewest fins (5.3 kΩ a fin at tt) whose R_on C stays within a third of the stage delay at band 0, about 13 ps at tt. Note that the switches must have about the same R_on C. A switch with a larger R_on C lets its capacitor add less than its binary weight on the ring's edges, and with b5 on 5 fins (10.8 ps) band 32 ran 5.4 % faster than band 31 at ss.

## Running the tool

```
PYTHONPATH=. python3 -m mdll.gmid            # tables, sweep, ISF and the tt check, about 6 minutes of CPU
PYTHONPATH=. python3 -m mdll.gmid --corners  # also the control sweep at ss and ff, about 12 minutes
```

The run writes its tables, decks and logs into build/gmid/ (`--out` moves them) and the choice into build/gmid/choice.json. It exits non-zero when a simulation fails, a table is missing or garbled, or no design meets the limits. `tests/test_gmid.py` runs the tool and fails when the fins in xschem/cells/delay_cell.sch differ from its choice.

## Lookup tables

Each device is swept with nfin = 1 and l = 20n at the typical corner, with the gate from 0 to vdd in 5 mV steps at drain voltages of 0.025, 0.05, 0.1, 0.2, 0.35, 0.5 and 0.7 V. The tables hold ID, gm, gds, cgg, cgs, cgd, cdd, the drain junction capacitance cjdt and vth per fin. Every swept device carries the junction geometry of one fin. Note that BSIM-CMG's cdd already contains cjdt: a 1-fin nmos_lvt at vgs = vds = 0.35 V, tt, reads cdd = 11.5 aF without geometry and 27.1 aF with it, of which cjdt is 15.6 aF. The tool therefore takes cdd as the whole drain capacitance and reads cjdt only to report the junctions' share. A `.noise` run at 13 gate voltages and three drain voltages gives γ/α = S_id,white / (4kT gm) from the drain current noise at 10 GHz, and the flicker part at 1 MHz. gm/ID is read against the normalised current ID/nfin on the branch above the gm/ID peak (38 1/V in weak inversion for both devices).

## Equations

The cell is analysed at the ring's common point, where every node sits at the crossing voltage Vx. There every device is diode-like (vds = vgs), so (gm/ID)n fixes vgs,n = Vx − Vsrc and (gm/ID)p fixes vsg,p = vdd − Vx. For each (gm/ID)n from 12 to 24 1/V and (gm/ID)p from 0.7 to 1.3 of it, the tool:

1. reads vgs and the normalised currents i_n and i_p, which give the crossing Vx, the footer drop Vsrc and the width ratio W_n i_n = W_p i_p,
2. splits each width into inverter and pair (pair share 0.3, 0.45 or 0.6) and the footer current 2 W_n i_n between footer and bypass (bypass share 0.2, 0.35 or 0.5),
3. scales the unit to the fewest whole fins that reach the frequency target, then solves the built cell again from the tables (crossing, Vsrc, (gm/ID)n and (gm/ID)p as built),
4. predicts frequency, fine range, current, swing, crossing and phase noise, and drops the designs that miss a limit,
5. keeps the lowest phase noise, with the fewest fins breaking a tie.

The stage delay uses the effective current I_eff = (I_H + I_L)/2 of each edge, with I_H = I(vgs = vdd, vds = vdd/2) and I_L = I(vgs = vdd/2, vds = vdd), the pull-down solved in series with the footer at each vctrl:

- t_d = ½ (C_node vdd / (2 I_eff,n) + C_node vdd / (2 I_eff,p)), f0 = 1 / (2 N t_d)
- C_node = own drains + own pair gates + next inverter gates + a 2+2-fin tap inverter + 0.65 fF of wire + the open band bank, drains counted as cdd + cgd and gates as cgg + cgd
- open band bank = Σ C_K Cp_K / (C_K + Cp_K), with Cp_K = 0.15 fF + nfin_K × cdd of an off switch at 0 V
- I_ring = N f0 (2 C_node vdd + 2 I_D t_d), where I_D is the side current at the crossing
- swing from the static levels with the off devices leaking against the on ones

The white phase noise follows equation (6) of the method with the ring's 2N noisy nodes in place of the tank, q_max = C_node × swing and Γ_rms from ngspice:

- L(Δf) = 10 log[ kT (2N/π²) Γ_rms² I_D (ξ_n (gm/ID)_n + ξ_p (gm/ID)_p) / (q_max² Δf²) ]
- ξ = ½ ((γ/α) + 1/k_osc), where 1/k_osc is zero because a ring has no tank loss

Two flicker terms are added. The channel devices' flicker is upconverted through Γ_dc, and the footer's flicker is referred to its gate and passed through each cell's share of the oscillator gain, S_f = N (K_vco/N)² S_id / gm_f², L = S_f / (2Δf²). The footer term is what makes a deep starve cost phase noise.

Γ_rms and Γ_dc come from one transient with two rings of four cells and stage loads, one kicked 30 times on cell 2's out_p with 3 % of q_max and one left alone. The kicks are 3.618 periods apart, so their phases spread over the cycle, and the shift between the rings just before each kick gives Γ(φ) = Δφ q_max / Δq. A short run before it measures the period. The first ranking uses Γ_rms = 0.5, and the valid designs are ranked again with the ISF of the choice until the choice holds.

## Limits of the sweep

| Limit | Value |
|---|---|
| frequency of four cells and a mux-like stage, tt, vctrl = vdd/2 | 7.4 to 7.99 GHz predicted |
| cell supply current at that frequency | at most 300 µA |
| swing | at least 0.9 vdd |
| crossing | vdd/2 ± 20 mV |
| fine range, vctrl 0.15 V to vdd − 0.15 V | at least ±14 %, at most ±30 % (light starve) |
| fine range, vctrl 0.2 V to vdd − 0.2 V | at least ±17.5 % |

The frequency target comes from band 0 at ss. The ring bench's band 0 at ss runs at 0.70 of the tool's predicted five-stage frequency at tt (5.23 GHz against 7.53 GHz for the first resized cell, 5.216 GHz against 7.60 GHz for the chosen one), so 7.4 GHz leaves about 9 % over the specification's 4.68 GHz. The ring's power stays far under the specification's limit, so the current limit was raised to 300 µA to let the cell reach that target. Of 690 designs in whole fins, 3 met every limit in the run below.

## Node capacitance budget

Each ring node carries the cell's own drains, the gates of its own cross-coupled pair and of the next stage, one 2+2-fin tap inverter or dummy, wire, and the band bank with every switch open. The table gives one node at tt, vctrl = vdd/2, from the tool's tables at the crossing point, before the resize (the cell and bank of the third build) and after it, both computed by the tool as it now stands. The junction column is the drain junction (cjdt) inside each figure.

| Contribution | Before: fins | Before (aF) | Junction (aF) | After: fins | After (aF) | Junction (aF) |
|---|---|---|---|---|---|---|
| own drains, cdd + cgd | 8n + 6p + 5n + 3p | 842 | 347 | 10n + 9p + 4n + 4p | 1032 | 424 |
| own pair gates, cgg + cgd | 5n + 3p | 395 | | 4n + 4p | 410 | |
| next inverter gates, cgg + cgd | 8n + 6p | 697 | | 10n + 9p | 971 | |
| tap inverter or dummy | 2n + 2p | 201 | | 2n + 2p | 205 | |
| wire | | 650 | | | 650 | |
| band bank, all switches open | 21 switch fins | 1281 | 322 | 28 switch fins | 1512 | 442 |
| node total | | 4066 | 669 | | 4781 | 866 |

The per-fin values behind it (tt, at the crossing) are cgg 41 to 44 aF, cgd 11 aF and cdd 27 aF, of which cjdt is 15.6 aF. At ss (125 C) cgg falls to 36 to 39 aF while cdd and cjdt stay within 3 %, and every wire and capacitor is 1.2 times larger, so the fixed loads weigh more there. The tool's wire term (0.65 fF) is a little above the ring's 0.5 fF a node.

The junctions make up 0.67 fF of the 4.07 fF node before the resize and 0.87 fF of 4.78 fF after it. Beyond the cell's own drains, the open bank's switch nodes carry a fixed 0.15 fF of wire each, which dominates the bank's load, so fewer switch fins save little, and the bank's load grew with the larger capacitors and switches that keep the band code monotonic. The cell therefore gained speed mainly from a lighter starve (a 16-fin footer against 10 inverter fins) and from 50 % more pMOS, both of which raise the drive while the load grows only by the cell's own drains and gates.

## Predictions against ngspice

Run: `python3 -m mdll.gmid --corners` on commit b405e4b. The ngspice rings carry the same stage loads as the model, the open band bank included as drawn, with the cells on their own supply so that the cell current is read alone. Phase noise has no ngspice column because ngspice has no periodic noise analysis, so it is the model's estimate with the simulated ISF (Γ_rms = 0.297, Γ_dc = −0.054, 30 kicks).

| Figure, tt, vctrl = vdd/2 | Predicted | ngspice |
|---|---|---|
| four cells: frequency (GHz) | 9.49 | 10.51 |
| four cells: cell supply current (µA) | 298 | 323 |
| four cells: swing (V) | 0.700 | 0.712 |
| four cells: crossing (V) | 0.368 | 0.380 |
| four cells: phase noise at 1 MHz (dBc/Hz), estimate | −76.9 | |
| four cells and a mux-like cell: frequency (GHz) | 7.60 | 8.38 |
| fine range, 0.15 V to vdd − 0.15 V (%) | −29.3 / +24.3 | −26.1 / +21.9 |
| fine range, 0.2 V to vdd − 0.2 V (%) | −28.2 / +21.9 | −25.3 / +19.7 |
| relative gain 1/f df/dvctrl at 0.2 V, vdd/2, vdd − 0.2 V (1/V) | 0.62, 2.40, 0.55 | 0.48, 2.38, 0.45 |
| phase noise at 1 MHz (dBc/Hz), estimate | −77.2 | |

The model reads about 10 % slow against ngspice. The five-stage ring (a fifth delay cell stands in for the mux) at every corner, vctrl = vdd/2 for f0:

| Corner | f0 (GHz) | 0.15 V ends (%) | 0.2 V ends (%) | gain at 0.2 V, vdd/2, vdd − 0.2 V (1/V) |
|---|---|---|---|---|
| tt, 0.7 V, 25 C | 8.38 | −26.1 / +21.9 | −25.3 / +19.7 | 0.48, 2.38, 0.45 |
| ss, 0.665 V, 125 C | 5.88 | −24.6 / +18.3 | −22.3 / +15.9 | 1.00, 1.95, 0.52 |
| ff, 0.735 V, −40 C | 11.92 | −27.8 / +21.9 | −27.6 / +20.3 | 0.19, 2.51, 0.33 |

The fine range meets ±12 % at every corner. Between 0.2 V and vdd − 0.2 V the high side reaches only +15.9 % at ss, against the tool's ±17.5 %, because the 16-fin footer starves less than the 8-fin one before it. The gain is low near the ends because the footer runs in weak inversion at low vctrl and the bypass and inverters dominate at high vctrl, so the loop bandwidth falls there.

In the ring bench (commit b405e4b, schematic), band 0's centre reads 7.437 GHz at tt, 5.216 GHz at ss and 10.49 GHz at ff. The failure note "Ring: junction capacitance" gives every ring row before and after the resize.

The leaf deck benches/leaves/delay_cell.sp (`python3 -m mdll.leaves benches/leaves`) runs the ring of four cells at tt with its own stage loads and prints f_ghz 11.68, i_cells_ua 324.7 and swing_v 0.714 on commit b405e4b.

## Caveats

- The tables are built at tt only. The ss and ff figures come from ngspice, not from the model.
- The crossing point reads about 12 mV low in the model, and ngspice puts it at 0.38 V for the ring of four cells, 30 mV above vdd/2, because the pull-down is starved.
- Phase noise is an estimate: the device noise is taken at the common point and held over the cycle, which overstates the white part.
- The fifth stage of the check rings is a delay cell, not the injection multiplexer. The ratio of 0.70 behind the frequency target was read from the ring bench with the real multiplexer, so it must be measured again when the multiplexer or the bank changes.

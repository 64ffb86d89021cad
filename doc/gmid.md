# Delay cell and its gm/ID sizing tool

The ring's delay cell is a pseudo-differential inverter (in_p drives out_n, in_n drives out_p) with ratioless cross-coupled nMOS and pMOS pairs on out_p and out_n. Every nMOS source sits on one node (src), which an nMOS footer on vctrl and a small bypass nMOS with its gate at vdd tie to vss. The footer starves the cell lightly, so the frequency rises with vctrl. The fins are chosen by `python3 -m mdll.gmid`, which follows the all-inversion-region gm/ID flow of "An all-inversion-region MOST design methodology applied to a ratioless differential LC-VCO" (Fiorelli, Silveira, Peralías), Sections II-A and III-B, with the LC tank replaced by the ring's stage load.

| Device | Role | nfin |
|---|---|---|
| Np1, Np2 | inverter pMOS | 6 |
| Nn1, Nn2 | inverter nMOS, source on src | 8 |
| Nlp1, Nlp2 | cross-coupled pMOS pair | 3 |
| Nln1, Nln2 | cross-coupled nMOS pair, source on src | 5 |
| Nf | footer, gate on vctrl | 8 |
| Nb | bypass, gate on vdd | 2 |

## Running the tool

```
PYTHONPATH=. python3 -m mdll.gmid            # tables, sweep, ISF and the tt check, about 80 s on one core
PYTHONPATH=. python3 -m mdll.gmid --corners  # also the control sweep at ss and ff, about 155 s
```

The run writes its tables, decks and logs into build/gmid/ (`--out` moves them) and the choice into build/gmid/choice.json. It exits non-zero when a simulation fails, a table is missing or garbled, or no design meets the limits. `tests/test_gmid.py` runs the tool and fails when the fins in xschem/cells/delay_cell.sch differ from its choice.

## Lookup tables

Each device is swept with nfin = 1 and l = 20n at the typical corner, with the gate from 0 to vdd in 5 mV steps at drain voltages of 0.025, 0.05, 0.1, 0.2, 0.35, 0.5 and 0.7 V. The tables hold ID, gm, gds, cgg, cgs, cgd, cdd, the drain junction capacitance cjdt and vth per fin. Note that BSIM-CMG gives cjdt = 0 here because the instances carry no junction geometry, so the drain capacitance in use is cdd. A `.noise` run at 13 gate voltages and three drain voltages gives γ/α = S_id,white / (4kT gm) from the drain current noise at 10 GHz, and the flicker part at 1 MHz. gm/ID is read against the normalised current ID/nfin on the branch above the gm/ID peak (38 1/V in weak inversion for both devices).

## Equations

The cell is analysed at the ring's common point, where every node sits at the crossing voltage Vx. There every device is diode-like (vds = vgs), so (gm/ID)n fixes vgs,n = Vx − Vsrc and (gm/ID)p fixes vsg,p = vdd − Vx. For each (gm/ID)n from 12 to 24 1/V and (gm/ID)p from 0.7 to 1.3 of it, the tool:

1. reads vgs and the normalised currents i_n and i_p, which give the crossing Vx, the footer drop Vsrc and the width ratio W_n i_n = W_p i_p,
2. splits each width into inverter and pair (pair share 0.3, 0.45 or 0.6) and the footer current 2 W_n i_n between footer and bypass (bypass share 0.2, 0.35 or 0.5),
3. scales the unit to the fewest whole fins that reach the frequency target, then solves the built cell again from the tables (crossing, Vsrc, (gm/ID)n and (gm/ID)p as built),
4. predicts frequency, fine range, current, swing, crossing and phase noise, and drops the designs that miss a limit,
5. keeps the lowest phase noise, with the fewest fins breaking a tie.

The stage delay uses the effective current I_eff = (I_H + I_L)/2 of each edge, with I_H = I(vgs = vdd, vds = vdd/2) and I_L = I(vgs = vdd/2, vds = vdd), the pull-down solved in series with the footer at each vctrl:

- t_d = ½ (C_node vdd / (2 I_eff,n) + C_node vdd / (2 I_eff,p)), f0 = 1 / (2 N t_d)
- C_node = own drains + own pair gates + next inverter gates + a 2+2-fin tap inverter + 0.65 fF of wire + 1 fF of band bank switches, gates counted as cgg + cgd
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
| frequency of four cells and a mux-like stage, tt, vctrl = vdd/2 | 6.6 to 7.13 GHz predicted |
| cell supply current at that frequency | at most 250 µA |
| swing | at least 0.9 vdd |
| crossing | vdd/2 ± 20 mV |
| fine range, vctrl 0.15 V to vdd − 0.15 V | at least ±14 %, at most ±30 % (light starve) |
| fine range, vctrl 0.2 V to vdd − 0.2 V | at least ±17.5 % |

The model reads 7 to 10 % slow against ngspice, so the frequency target sits below the 6.5 to 7 GHz wanted at tt. Of 671 designs in whole fins, 6 met every limit in the run below.

## Predictions against ngspice

Run: `python3 -m mdll.gmid --corners`. The ngspice rings carry the same stage loads as the model, with the cells on their own supply so that the cell current is read alone. Phase noise has no ngspice column because ngspice has no periodic noise analysis, so it is the model's estimate with the simulated ISF (Γ_rms = 0.304, Γ_dc = −0.063, 30 kicks).

| Figure, tt, vctrl = vdd/2 | Predicted | ngspice |
|---|---|---|
| four cells: frequency (GHz) | 8.60 | 9.51 |
| four cells: cell supply current (µA) | 195 | 210 |
| four cells: swing (V) | 0.700 | 0.710 |
| four cells: crossing (V) | 0.369 | 0.392 |
| four cells: phase noise at 1 MHz (dBc/Hz), estimate | −75.4 | |
| four cells and a mux-like cell: frequency (GHz) | 6.88 | 7.58 |
| fine range, 0.15 V to vdd − 0.15 V (%) | −25.8 / +28.5 | −22.1 / +24.5 |
| fine range, 0.2 V to vdd − 0.2 V (%) | −24.9 / +24.9 | −21.5 / +21.7 |
| relative gain 1/f df/dvctrl at 0.2 V, vdd/2, vdd − 0.2 V (1/V) | 0.49, 2.47, 0.78 | 0.37, 2.21, 0.57 |
| phase noise at 1 MHz (dBc/Hz), estimate | −75.6 | |

The five-stage ring (a fifth delay cell stands in for the mux) at every corner, vctrl = vdd/2 for f0:

| Corner | f0 (GHz) | 0.15 V ends (%) | 0.2 V ends (%) | gain at 0.2 V, vdd/2, vdd − 0.2 V (1/V) |
|---|---|---|---|---|
| tt, 0.7 V, 25 C | 7.58 | −22.1 / +24.5 | −21.5 / +21.7 | 0.37, 2.21, 0.57 |
| ss, 0.665 V, 125 C | 5.17 | −21.0 / +20.4 | −19.1 / +17.4 | 0.78, 1.85, 0.63 |
| ff, 0.735 V, −40 C | 11.04 | −23.6 / +25.1 | −23.4 / +23.0 | 0.15, 2.34, 0.44 |

The fine range meets ±12 % at every corner. Between 0.2 V and vdd − 0.2 V it reaches ±17.5 % except on the high side at ss (+17.4 %). The gain is low near the ends because the footer runs in weak inversion at low vctrl and the bypass and inverters dominate at high vctrl, so the loop bandwidth falls there.

The leaf deck benches/leaves/delay_cell.sp (`python3 -m mdll.leaves benches/leaves`) runs the ring of four cells at tt and prints f_ghz 9.51, i_cells_ua 210 and swing_v 0.71.

## Caveats

- The tables are built at tt only. The ss and ff figures come from ngspice, not from the model.
- The crossing point reads 20 to 25 mV low in the model, and ngspice puts it at 0.39 V for the ring of four cells, 40 mV above vdd/2, because the pull-down is starved.
- Phase noise is an estimate: the device noise is taken at the common point and held over the cycle, which overstates the white part.
- The fifth stage of the check rings is a delay cell, not the injection multiplexer.

# Pump match attempts

Row pump_match takes pump.match_pct, abs(mean) + 3 sigma over 20 seeds of the held up current against the held down current, the worst of codes 0 and 15 at vctrl 0.2 V, vdd/2 and vdd - 0.2 V, at -40 and 125 C. Each attempt gives what was changed, the figures before and after, and the runs that gave them. Every figure is from the schematic.

## Before: junction geometry on every device

On commit 23d6383, with the junctions and the pump as on commit 898f13f, the bench read the figures below (`signoff sim signoff/mdll.toml pump --corner C`, one temperature at a time). The worst case at 125 C was code 15 at vdd - 0.2 V at every corner, and at -40 C code 0.

| Corner | -40 C | 125 C |
|---|---|---|
| tt | 3.37 % | 7.68 % |
| ss | 3.82 % | 6.82 % |
| ff | 3.35 % | 9.69 % |

The parts run (`benches/pump_parts.py`, tt, 125 C, code 15, vctrl 0.5 V) shifted one device of the pump at a time by its one-sigma threshold. Its root-sum-square was 1.72 % on a nominal difference of -1.89 %, which puts abs(mean) + 3 sigma near 7.1 %, close to the 20 seeds. The balance amplifier's devices carried 1.49 % of the sigma (largest Nn_pull_b 0.52 %, Np_push_b 0.46 %, each load mirror device about 0.4 %), the switches 0.83 % (Np_up and Np_up_idle 0.50 and 0.47 %) and the sources and mirrors under 0.3 %. The amplifier's offset (4.0 mV sigma, `benches/offset_charge.py` at tt) moves vdum off vctrl, and at vdd - 0.2 V the up source sat under a 5-fin pMOS half that dropped about 0.13 V at 51 uA, so its output conductance turned that offset into current.

## 1. Cascoded sources, larger amplifier, balance gain

Changes to the pump:

- A pMOS cascode (24 fins) under the up source and an nMOS cascode (32 fins) over the down source, biased from diodes at six and eight times their current density, so that sp sits about 0.1 V under vdd and sn 0.09 to 0.15 V over vss. The switches now hang on the cascodes' drains (spc, snc).
- The up switches' pMOS halves from 5 to 10 fins and the down switches' nMOS halves from 4 to 8 fins, for headroom at the rail where each half carries the current alone.
- The balance amplifier's devices doubled (inputs 128 fins), which takes its offset sigma from 4.0 to 2.9 mV.
- Np_src from 24 to 48 fins and Np_trim from 16 to 32, so vadj sits within about 20 mV of vbp. At code 15 the amplifier's finite gain had left vdum 4 to 6 mV under vctrl while vadj sat 0.1 V under vbp.
- Cadj from 1 to 4 pF, because with cascoded sources vdum is nearly an integrator and the balance loop rang after a vctrl step at ss, 125 C, code 0.
- Nn_src and Nn_copy from 96 to 105 fins and Np_base from 20 to 23, because the cascode holds the down source's drain near 0.1 V and its current fell by about 20 % at code 0 (DIBL at l = 20 nm). The leaf deck reads 5.90 and 36.2 uA at code 0 and 15 at tt.

The held deck of the bench now carries a 100 pS shunt on every node (design failures, "Pump bench: operating point at ss, -40 C").

| Corner | -40 C | 125 C | Worst case at 125 C |
|---|---|---|---|
| tt | 0.70 % | 3.03 % | code 15, vdd - 0.2 V |
| ss | 1.11 % | 2.63 % | code 15, vdd - 0.2 V |
| ff | 1.61 % | 3.79 % | code 15, vdd - 0.2 V |

Runs: `signoff sim signoff/mdll.toml pump --corner C` on the tree of commit a836cf3, one temperature at a time. Before the shunt of the held deck was added, the same design read 0.70 / 3.03 % at tt and 1.61 / 3.79 % at ff, and ss stopped at -40 C on its operating point. The parts run at code 15, vdd - 0.2 V and 125 C read a root-sum-square of 0.72 % on -0.61 % at tt, 0.67 % on -0.56 % at ss and 0.80 % on -0.98 % at ff (`make pump-parts` on commit a836cf3). The amplifier still carries most of it (Nn_pull_b 0.28 % at ff), and the switches' share fell to about 0.14 %.

The row is met at every corner and both temperatures, with ff at 125 C the closest. The worst case at -40 C moved to code 0 at vctrl 0.2 V at ss (1.11 %) and code 15 at 0.2 V at ff. The bench took 5.5, 7.6 and 5.3 minutes of ngspice CPU at tt, ss and ff for both temperatures (3.5, 4.1 and 3.8 before), because the operating points at -40 C now go through source stepping.

The detector-pump bench's nominal zero at tt (`signoff sim signoff/mdll.toml pfdcp_nominal --corner tt`, schematic) read 3.36 / 2.47 / -1.30 ps at vctrl 0.2 V, vdd/2 and vdd - 0.2 V on commit a836cf3, against 3.42 / 1.17 / -0.25 ps on commit 23d6383. The worst zero is 0.07 ps smaller, but its spread over vctrl grew from 3.7 to 4.7 ps. The wider switch halves carry more gate and channel charge, and the offset charge deck's comparison at zero skew moved from +71 to +83 aC to +145 to +156 aC at code 0, so the halves' sizes are the next place to look for the zero. The row stays open.

The switch-event charge of a comparison a sigma of balance offset fell from 18.2 to 20.1 aC to 11.1 to 12.7 aC at tt and is 7.9 to 13.0 aC at ss, 125 C (offset charge deck, design failures "Pump: switch-event charge against the balance offset"), against the plan's 1.6 aC.

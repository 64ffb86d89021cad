# Static phase attempts

Row static_phase takes pfdcp.static_error_ps, abs(mean) + 3 sigma over 20 seeds of the zero-charge skew at the lowest trim code, the worst of vctrl = 0.2 V, vdd/2 and vdd - 0.2 V. Each attempt below gives what was changed, the figure before and after, and the run that gave it.

## 1. Detector and pump as first built

| Corner | Figure | low / mid / high | Run |
|---|---|---|---|
| tt, 25 C | 16.26 ps | 16.26 / 13.36 / 14.66 ps | own harness with a provisional delay cell |
| tt, 125 C | 25.22 ps | 19.89 / 13.22 / 25.22 ps | same harness |

The bench itself ran only nominally at 125 C (-2.03 / -1.44 / +15.53 ps) and stopped at -40 C on the leakage operating point.

## 2. Bench repaired, refbuf balanced, pump and detector reduced

Changes:

- Bench: the three replica delay cells take their own control source, because their two toggles a comparison pulled about 30 aC a comparison from vctrl and tilted every pair; one transient a run instead of two; operating points found at -40 C; every comparison must show one up and one down pulse.
- refbuf: ref_p, ref_n and ref_clk each carry one mux reference input, the detector and monitor clock inverters and 3 fF, real or copied, so the skew is zero by construction (under 0.002 ps at tt, ss and ff). This reference buffer was withdrawn together with the detector and pump.
- Pump: an always-on 8 uA base leg with its own 1-fin switches, binary legs sharing one switch set that stays still at code 0, no enable copies in the base up leg and the pMOS diode (more headroom at vdd - 0.2 V).
- Detector: own master-slave samplers for near and far, capacitor-loaded delay inverters, the sel gate of fb about 25 ps late.

Nominal zeros, tt, 125 C (no mismatch), from the bench with its replica cells on their own source:

| Step | low / mid / high |
|---|---|
| shared pump switches driven directly | -21.4 / -9.0 / +13.1 ps (slot error still in) |
| shared switches gated at code 0 | +0.5 / +5.5 / +23.5 ps |
| no enable copies in the base up leg and the diode | -0.1 / +5.0 / +18.4 ps |

The 20-seed figures of this attempt are in the table of the next section.

## Results of attempt 2

Runs of `signoff sim signoff/mdll.toml pfdcp`, one temperature a run (`--at temp=...`), 20 seeds, code 0:

| Corner | static_error_ps | low / mid / high | mean low / mid / high | bench CPU | Run |
|---|---|---|---|---|---|
| tt, -40 C | 23.77 | 9.56 / 13.60 / 23.77 | -1.62 / +1.52 / +2.66 | 869 s | build/signoff-pfdcp2-m40 |
| tt, 125 C | 58.18 | 10.68 / 15.27 / 58.18 | -0.79 / +4.97 / +19.03 | 417 s | build/signoff-pfdcp2 |
| ss, -40 C | 37.32 | 24.99 / 21.44 / 37.32 | -6.45 / +1.19 / +2.50 | 885 s | build/signoff-pfdcp2-ss-m40 |
| ss, 125 C | none | | | | build/signoff-pfdcp2-ss-125: seed 1 at vdd - 0.2 V missed the ring edge |
| ff, -40 C | 18.63 | 7.30 / 9.63 / 18.63 | -1.47 / +0.64 / +1.68 | 1255 s | build/signoff-pfdcp2-ff-m40 |
| ff, 125 C | none | | | | build/signoff-pfdcp2-ff-125: seed 18 at vdd - 0.2 V missed the ring edge |

At ss and ff, 125 C the zero at vctrl = vdd - 0.2 V lies near +25 ps nominally, and for some seeds beyond the roughly 35 ps late that the detector's delayed sel gate still lets the fb flop see, so the bench stops without a figure. The row is not met at any corner.

The largest error left is the balance amplifier's offset near vdd - 0.2 V, where the up sources have about 0.2 V across them. A replica drain for the pMOS diode of the amplifier's mirror is the next step.

## Attempt 2 withdrawn

The smaller detector and pump of attempt 2 did not hold lock. In the closed loop at tt they pumped vctrl up by about 50 mV a period from the first comparison on, so they were taken back to their first build, which holds lock. The repaired bench was kept for the detector, pump and reference buffer as first built, and the signoff run of CI gives the row's figure for that pairing. The figures above belong to the withdrawn circuits.

## The first build through the repaired bench

`signoff sim signoff/mdll.toml pfdcp --corner tt` (2026-12-22, schematic netlists, 20 seeds, code 0, 30 minutes of bench CPU at -40 C):

| Corner | static_error_ps | low / mid / high | mean low / mid / high | sigma low / mid / high |
|---|---|---|---|---|
| tt, -40 C | 13.64 | 10.37 / 9.66 / 13.64 | +0.85 / +0.29 / +3.85 | 3.17 / 3.12 / 3.26 ps |
| tt, 125 C | none | | | |

The whole signoff run of `.ci/run` of 2026-12-22 gave the same figure at tt, -40 C, and 33.09 ps at ff, 125 C (9.91 / 8.10 / 33.09 ps low / mid / high). It stopped at tt and ss, 125 C (a comparison at vdd - 0.2 V with no down pulse) and at ss and ff, -40 C (seed 9, "timestep too small" at the first point of its 1 ps retry).

At 125 C the bench stopped at seed 5, vctrl = vdd - 0.2 V, where one of two comparisons gave no down pulse; the nominal zero there is +19.4 ps and seeds 1 to 4 put it at +12.4 to +27.5 ps. At -40 C the mismatch alone, about 3.2 ps sigma, gives 9.6 ps at 3 sigma, so meeting 4 ps needs a sigma near 1 ps, about ten times the area of the matching devices of the detector and pump (sigma falls as one over the square root of the area), as well as a nominal offset under 1 ps at every vctrl. This is not an attempt of its own; the third attempt is still to come.

## 3. Detector on its own latches, pump with a balance loop on the up source

Changes:

- Detector: the kit flip-flops are replaced by pulse-set latches with an nMOS reset, so up and down overlap for 17.8 ps at tt and 25.0 ps at ss (77 ps before). Both inputs pass two more inverters, matched, so an edge that reaches the detector just as sel opens is still caught at ss, and the set pulses last about twice as long for the same reason.
- Pump: one up and one down source, with a balance amplifier that trims the up source until the dummy branch sits at vctrl, so the sources' own threshold mismatch drops out (3.0 % at 3 sigma at worst, ff, -40 C, in the pump's own seed runs).
- The fb path of the detector carries a 0.85 fF trim capacitor that moves its nominal zero from +6.2 ps to +1.3 ps at vdd/2.

Runs of `signoff sim signoff/mdll.toml pfdcp --corner tt` and `pfdcp_nominal --corner tt` (2026-12-22, schematic netlists, 20 seeds, code 0):

| Point | static_error_ps | low / mid / high | mean low / mid / high | sigma low / mid / high | Detector |
|---|---|---|---|---|---|
| tt, 125 C | 15.54 | 15.54 / 14.12 / 10.32 | +6.24 / +5.11 / +2.83 | 3.10 / 3.00 / 2.50 ps | before the trim |
| tt, -40 C | 33.33 | 31.99 / 33.33 / 31.01 | +9.02 / +9.54 / +6.82 | 7.66 / 7.93 / 8.06 ps | before the trim |
| tt, 25 C, no mismatch | | +1.96 / +1.31 / -1.49 | | | with the trim and the input delays |

The bench ran at both temperatures without a stop, in 208 s and 244 s of CPU, because the zeros now come from one two-point fit each and the detector has no kit cells. The row is still missed. The mismatch sigma at -40 C, 7.9 ps, is the largest term, and it comes from the detector and pump together at the lowest current, where the pump's trim mirrors run in weak inversion. The nominal zero moves by 3.5 ps over vctrl. The whole CI run that follows this change gives the figures at every corner with the trim in place.

The row is not met after three attempts. Meeting it needs a mismatch sigma near 1 ps at -40 C, which asks for the pump's mirrors at a lower gm/ID (longer stacks or more fins) and the detector's set stacks sized for offset rather than speed.

## 4. No trim, pump switches that follow their drives less, drives held together

The nominal zero was taken apart at tt with the bench's own deck, an ideal integrator of v(up) - v(dn) placed beside the pump, and the pump alone driven by ideal inverter pairs. With the trim in place the detector's zero, judged by that integrator, sat at -6.2 ps at every vctrl, and the pump added +5.1 to +8.2 ps. The trim was covering the pump, not the detector.

The pump's share came from its steering switches. Each transmission gate takes up on its nMOS half and upb on its pMOS half, and gate charge coupled into sp or sn goes to vctrl or to vdum depending on which half switches first. With 8-fin switches, a 1 ps lag of upb and dnb behind up and dn moved 44 aC a comparison into vctrl, which is 7 ps at 6 uA. The detector makes upb through an inverter and up through a pass gate, so the two never cross exactly together. Replayed into the pump at tt and vdd/2, its up pulse of 20.0 ps delivered 85.5 aC and its down pulse of 18.8 ps 131.6 aC, while the same pulses with upb and dnb replaced by exact complements delivered 111.4 and 102.0 aC.

Changes:

- Detector: the 0.85 fF trim on fbi is removed. Each complement pair (up and upb, dn and dnb) carries a 3+3 cross pair, so the two halves of each pump switch change together.
- Pump: the steering switches have 4 fins in the nMOS half and 5 in the pMOS half instead of 8 and 8. With 4 fins in both halves a 1 ps lag of the complements moved about 17 aC instead of 44 aC, and the smaller sp and sn nodes also take less charge from the balance amplifier's offset.

Runs of `signoff sim signoff/mdll.toml pfdcp_nominal` and `pfdcp` at each corner on commit 84c7eb3 (schematic netlists, code 0):

| Corner | Nominal zero low / mid / high | Row figure | Before (CI of 2026-12-22) | Run |
|---|---|---|---|---|
| tt, 25 C | +0.93 / +0.85 / -1.40 ps | 1.40 ps | 1.96 ps | build/z-final-nominal-tt |
| ss, 125 C | +1.06 / -0.49 / -2.27 ps | 2.27 ps | 6.78 ps | build/z-final-nominal-ss |
| ff, -40 C | +0.48 / +1.37 / -1.18 ps | 1.37 ps | 4.38 ps | build/z-final-nominal-ff |

| Point | static_error_ps | mean low / mid / high | sigma low / mid / high | Before (CI) | Run |
|---|---|---|---|---|---|
| tt, -40 C | 8.60 | +0.89 / +2.11 / -0.81 | 2.25 / 2.16 / 1.83 ps | 31.3 ps | build/z-final-pfdcp-tt |
| tt, 125 C | 6.26 | +0.74 / -0.06 / -1.58 | 1.71 / 1.36 / 1.56 ps | 8.0 ps | build/z-final-pfdcp-tt |
| ss, -40 C | 9.52 | +1.60 / +1.69 / -0.59 | 2.64 / 2.56 / 2.49 ps | 28.4 ps | build/z-final-pfdcp-ss-40 |
| ss, 125 C | 8.20 | +1.01 / -0.49 / -2.02 | 2.21 / 1.80 / 2.06 ps | 13.5 ps | build/z-final-pfdcp-ss125 |
| ff, -40 C | 6.97 | +0.60 / +1.90 / -1.03 | 1.70 / 1.69 / 1.42 ps | 27.6 ps | build/z-final-pfdcp-ff-40 |
| ff, 125 C | 4.93 | +0.69 / +0.01 / -1.40 | 1.32 / 1.04 / 1.18 ps | 7.5 ps | build/z-final-pfdcp-ff125 |

The ss and ff rows were run one temperature at a time (`--at temp=-40`, `--at temp=125`). The bench took 195 to 406 s of CPU at each point. The mismatch sigma at -40 C fell from about 7.9 ps (attempt 3) to 2.3 ps. Its causes were not separated, but both the switch charge that follows the drive timing and the charge that sp and sn take from the amplifier's offset shrink with the switches.

The blocks keep their requirements in the following runs, all on schematic netlists. The detector's leaf deck (benches/leaves/pfd.sp), run at tt, ss and ff, gives up and down 18.9 and 19.5 ps wide at equal edges at tt, 24.1 and 24.9 ps at ss and 14.2 and 14.5 ps at ff, and ref-to-up against fb-to-dn of 44.1 and 44.0 ps at tt, 64.1 and 63.9 ps at ss and 32.0 ps both at ff. With the trim these were 39.9 and 46.4 ps at tt and 57.7 and 68.2 ps at ss, outside the 0.8 ps allowed, and the up pulse at equal edges was 34.2 ps wide at ss. At tt near is high up to 20 ps and far from 30 ps. The capture-window deck (`python3 benches/window.py CORNER`) gives one up and one down pulse at tt, ss and ff and at each vctrl for reference edges placed -60 to +60 ps from a window centred on the ring edge, and for ring edges at the window's opening and 2 ps before it. Measured at the mux output these skews span -64.5 to +58.2 ps. The largest reaches only +42.5 ps at ss and vdd - 0.2 V, because a reference edge that early arrives just as msel opens. The pump's leaf deck run with delvtrand from numpy seeds 1 to 20 on every pump device gives an up/down difference of 2.29 % (tt), 2.82 % (ss, -40 C) and 3.03 % (ff, -40 C) at code 0 and the worst vctrl, as before. At code 15 and vdd - 0.2 V the smaller switches cost matching, as the design failures record. Its idle leakage at code 15 and vdd - 0.2 V is 1.07 nA at ss, 125 C and 2.10 nA at ff, 125 C.

The row is still missed at every corner. What is left is mostly the detector's path against the multiplexer's. The mux's out_p rises when its ring_n input has fallen far enough, and ring_n falls through the delay cell's starved footer, so the mux delay from ring_p to out_p grows from 11.9 to 14.2 ps at tt as vctrl falls from vdd - 0.2 V to 0.2 V. The mux delay from ref_p stays at 11.35 ps, and the detector's fb input, which sees only ring_p, moves by 0.5 ps. That leaves about 2 ps of the zero's movement over vctrl that no part of the detector can see, and the pump's remaining share adds about ±1 ps that peaks at vdd/2. The design failures record what was tried on the detector's input.

## Taken apart by device, before a fifth change

Before the next change the row's mismatch was taken apart at tt with `make sensitivity` on the circuits of commit 07990be (schematic netlists). One device at a time was shifted by one sigma at each temperature's worst vctrl, and the root-sum-square of the shares came within 0.96 to 1.03 of the bench's 20-seed sigma (2.99 against 3.13 ps at -40 C, 1.85 against 1.81 ps at 25 C, 1.92 against 1.87 ps at 125 C). The pump's balance amplifier carries 27 to 44 % of the variance, the bias 10 to 53 % (through the pump current, which scales the nominal zero), and the detector's reference and fb latches 8 to 28 % together, led by the 3-fin pull-downs of up_n and dn_n. The datasheet's section "Static phase sensitivity" gives the table. This was a measurement and changed no circuit.

## The bench since the fourth attempt

These are changes of the bench, not attempts. The detector moved behind the replicas of the multiplexer and the bench took the core's nodes (Nominal zero attempts). Each deck now starts with one short reference pulse while the detector is held in reset (commit 1d14f16). A seed's pair of comparisons is now taken again around its zero where that zero lies outside it (commit 6e77595). The idle-pump run falls back to 10 Gohm shunts where the transient's 1 Gohm finds no operating point (commit 75c1f73). In the CI run on commit fa190b5 the row read 20.47 / 10.86 ps at tt, no value / 12.73 ps at ss and 14.02 / 8.31 ps at ff (-40 / 125 C, schematic), and with the seeds' pairs taken again 23.97 / 11.54 ps at tt, no value / 13.98 ps at ss and 15.43 / 8.60 ps at ff (CI run on commit 3291a5c). At -40 C the seeds spread more than at 25 and 125 C (sigma 4.6 to 5.6 ps at vdd/2 against 2.1 to 2.4 ps). A comparison there that needs the 1 Gohm operating-point try reads its zero about 1.2 ps later. The sensitivity sweep on the bench's own deck shows this (datasheet, Static phase sensitivity), and the cause of the far seeds has not been found. The fifth attempt, growing the devices with the largest shares at 25 and 125 C (the bias, the pump's balance amplifier and the detector's latches, 70 to 71 % of the variance), waits until the whole specification is built.

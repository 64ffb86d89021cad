# Pulse gain attempts

A comparison near the zero must carry the held current's charge per ps of skew within 10 % at every corner and vctrl, because the gain calibration's pulses carry the held current. The figure is the charge bench's pulse gain: the net charge of the comparisons 5 ps either side of the zero, per ps of skew at the multiplexer, over the held trim-0 current (`make charge`, schematic, vctrl 0.2 V, vdd/2 and vdd - 0.2 V). The width gain is the change of the up-minus-down width at the pump's switch gates per ps of skew over the same pair, and the later pulse is the width of the pulse that starts second in a comparison 39 ps from the zero. The design failures give the cause (the later pulse is cut short).

## 1. Detector as built

| Corner | Pulse gain | Width gain | Pump, per ps of width difference |
|---|---|---|---|
| tt | 1.28 to 1.51 | 1.36 to 1.43 | 0.94 to 1.05 |
| ss | 1.55 to 1.76 | 1.51 to 1.60 | 0.95 to 1.10 |
| ff | 1.30 to 1.45 | 1.41 to 1.43 | 0.92 to 1.01 |

The later pulse is 16.6 ps wide at tt. The model's detector deck reads an overlap of 17.7 ps, near within ±21.3 ps and far beyond ±31.3 ps at tt, and 22.2 ps, ±31.2 ps and ±46.2 ps at ss. pfdcp_nominal reads 1.324 ps at tt, 2.213 ps at ss and 1.425 ps at ff (signoff sim on this build, schematic).

## 2. Sizes and gates tried at tt, vdd/2

Each line is one change to the detector's netlist in the charge bench's comparison deck, with the stimulus and pump as in attempt 1 (schematic). None was kept.

| Change | Width gain | Pulse gain | Later pulse |
|---|---|---|---|
| none | 1.431 | 1.507 | 16.6 ps |
| up_n and dn_n nMOS 6 fins (3) | 1.227 | 1.262 | 20.2 ps |
| up_n and dn_n pMOS of cal 8 fins (4) | 1.440 | 1.630 | 13.8 ps |
| reset gate pMOS 4 + 4 fins (8 + 8) | 1.168 | 1.172 | 23.5 ps |
| pMOS keepers 2 fins (1) | 1.384 | 1.406 | 18.7 ps |
| pMOS keepers 3 fins | 1.350 | 1.357 | 20.8 ps |
| pull-up on up_n and dn_n from rst_n while enabled, 8 fins | 1.381 | 1.546 | 13.5 ps |
| pass gates 2 + 2 and complement inverters 4 + 4 (1 + 1, 2 + 2) | 1.340 | 1.336 | 19.4 ps |
| the same with the up_n and dn_n gates at 12/8 pMOS and 6 nMOS | 1.183 | 1.197 | 16.8 ps |
| the same with the reset gate pMOS at 4 fins | 1.092 | 1.070 | 20.5 ps |
| two inverters between rst and the reset nMOS | 1.193 | 1.206 | 26.3 ps |
| four inverters between rst and the reset nMOS | 1.078 | 1.068 | 35.7 ps |

Two gates that end both pulses on one common edge were also tried. Output gates (up = NOR of up_d and a delayed reset, upb = NAND of up_p and its complement) gave a width gain of 1.29 to 1.66, because the common edge had to fight the cross pairs and came too late. Gating the stage before the outputs instead gave 1.21 with a later pulse of 11.7 ps and moved the zero of the same deck by about +3 ps, because the two gated nodes do not switch together. A reset taken from ref_q and fb_q through two NAND gates cut the later pulse to 7 ps and lost a down pulse.

## 3. Faster stages inside the reset time

The up_n and dn_n gates at 16/12-fin pMOS and 8-fin nMOS (6/4 and 3), pass gates of 3 + 3 fins, complement inverters of 7 pMOS and 6 nMOS fins (2 + 2), reset nMOS of 16 fins (6) and a reset gate pMOS of 5 fins (8), with the device count unchanged. The complement inverter's fins set up against upb and so the nominal zero: 6 + 6 gave 1.374, 1.964 and 2.154 ps and 7 + 7 gave 1.574, 2.553 and 1.495 ps at tt, ss and ff.

| Corner | Pulse gain | Width gain | pfdcp_nominal |
|---|---|---|---|
| tt | 1.03 to 1.10 | 1.10 to 1.11 | 1.31 ps |
| ss | 1.11 to 1.14 | 1.10 to 1.14 | 2.32 ps |
| ff | 1.07 to 1.13 | 1.17 to 1.18 | 1.82 ps |

The pulse gain meets the 10 % at tt only. The offset charge behind each nominal zero (the zero times the bench's charge per ps) is smaller than in attempt 1 at every level except ff at 0.2 V (4.5 against 3.4 aC), but the zero in ps grows at ff, because nearly the same charge is divided by a smaller charge per ps (15.0 aC over 10.5 uA in attempt 1, 14.9 aC over 8.2 uA here at vdd/2). The near and far windows moved: at tt near ran from -12.5 to +17.5 ps and far was set again at -12.5 ps on the fb-early side (model detector deck, 2.5 ps steps), and the model's detector fit stops at tt and at ss. The 5-fin reset gate is the cause. With it back at 8 fins, far lies beyond -30 and +32.5 ps at tt, but the pulses are shorter and the pulse gain at vdd/2 is 1.21 at tt, 1.31 at ss and 1.23 at ff. A 1 fF load on rst in place of the smaller reset gate gave 1.08, 1.13 and 1.14 at vdd/2, but near narrowed to ±15 ps and far to ±27.5 ps at tt. Not kept.

## Calibration pulse

This change leaves the detector alone. The gain calibration takes each cal_up pulse as Icp T/2, but sel opened on tap1's fall and carried only about three quarters of that, so the logic read about half of the loop's g and chose a trim too high. sel now opens on the tap1b rise and closes on the tap1 rise (design failures, Gain calibration: pulse three quarters of half a ring period). Against a plain 1-fin keeper, set stacks of 3 and 4 fins never flipped the latch at ss and one of 6 fins did (1.104 of T/2 with the clear from rd1, 1.002 with its own inverter). The kept latch cuts the keeper's pull-down off while a is low, so a 3-fin set is enough and loads a less. The calibration charge is the fit's select run: sel's width with injection off over half the free ring period, at the N = 16 lock band (schematic). At tt it comes from the model bench's own fit, and at ss and ff from the same deck run alone at each corner's temperature (band 4 and 0.348 V at ss, band 35 and 0.369 V at ff).

| Corner | Calibration charge, commit 07990be | Calibration charge, commit bf13097 | Ring edge after sel opens, before and after |
|---|---|---|---|
| tt | 0.761 | 1.028 | 12.4 and 33.7 ps |
| ss | 0.753 | 1.021 | -4.0 and 14.6 ps |
| ff | 0.774 | 1.027 | 23.3 and 45.0 ps |

The model bench and the logic bench were run at tt before and after (`signoff sim signoff/mdll.toml model --corner tt` and `... logic --corner tt`, schematic netlists; the logic bench takes the model bench's fit of the same decks). Every figure of the table comes from the model fitted to those schematic runs. g is the model's small-signal g at each N's lock vctrl with the trim that the logic chose at 25 C.

| Figure | Commit 07990be | Commit bf13097 |
|---|---|---|
| Trim chosen, every N | 5 | 3 |
| g at 25 C | 0.175 to 0.191 | 0.131 to 0.143 |
| g at -40 and 125 C | 0.146 to 0.180 | 0.110 to 0.136 |
| g read from the cal pulses (logic bench cold starts) | 0.084 to 0.094 | 0.085 to 0.095 |
| Bandwidth at the lock vctrl | 6.28 to 8.45 MHz, 12 of 12 outside 2 to 6 MHz | 4.62 to 6.14 MHz, 1 of 12 outside |
| Bandwidth, all 36 points | 0.25 to 8.45 MHz, 32 outside | 0.19 to 6.14 MHz, 21 outside |
| Cold-start lock time | 1.936 to 1.956 µs | 1.956 to 1.968 µs |
| Logic bench failures | 2 (temperature_ramp, reference_step) | 1 (temperature_ramp) |

With the pulse at T/2 the calibration reads the held current's gain, and the loop's g is the pulse gain times that, about 1.5 at tt. The one lock-point miss at tt is N = 16 at 25 C (g 0.143, 6.14 MHz). The other misses lie 5 mV inside the vmon trips, where the oscillator gain falls (row gain_spread). In the logic bench, temperature_ramp now keeps g within 0.05 to 0.14 at all 22 probes (19 outside before), but it still has 2 locked periods with an error beyond 4.45 ps. reference_step now loses lock within its eight short periods, as it must.

The model bench was run at ss and ff on commit bf13097 as well (model, fitted to schematic runs). The figures before come from the CI run on commit 556e896, whose calibration pulse carried 0.75 to 0.77 of T/2. There g and the bandwidth are taken at each temperature end, with the trim chosen at the corner's own temperature.

| Corner | g at the lock vctrl, before | g at the lock vctrl, after | Bandwidth, all points, before | Bandwidth, all points, after |
|---|---|---|---|---|
| ss | 0.229 to 0.287 | 0.165 to 0.208 (trim 6) | 0.20 to 13.61 MHz, 17 of 24 outside | 0.15 to 9.34 MHz, 20 of 24 outside |
| ff | 0.052 to 0.234 | 0.036 to 0.190 (trim 1 or 2) | 0.66 to 10.66 MHz, 20 of 24 outside | 0.52 to 8.40 MHz, 20 of 24 outside |

At ss every lock point still lies above 6 MHz (7.2 to 9.3 MHz), because a comparison there carries 1.55 to 1.76 times the held current's charge per ps. At ff the lock points at -40 C lie at 6.1 to 8.4 MHz and those at 125 C at 1.5 to 2.5 MHz, which is the pump's drift with temperature (design review DR29).

The latch loads the tap buffer output a with 6 more fins, and that buffer also drives the replica half ring, so msel rises later than before. The fit's select skew moved from +0.015 to +0.025 at tt, from +0.083 to +0.085 at ss and from -0.005 to +0.002 at ff. The counters deck (`python3 benches/counters/run.py selectN --corner C --ring real`, the same tuning before and after, commit bf13097 with the select counter of commit 07990be for the figures before) gives the table below. sel rose once a window, N ring periods apart, in every run.

| Corner, N | msel margin | mselb margin | msel rise against the middle of its gap |
|---|---|---|---|
| tt, 18 | 18.05 to 18.00 % | 16.05 to 16.02 % | +2.09 to +3.18 % |
| ss, 18 | 12.07 to 11.97 % | 10.40 to 10.29 % | +12.73 to +12.83 % |
| ff, 12 | 21.65 to 22.18 % | 22.34 to 22.31 % | -3.07 to -2.52 % |

## Open

What remains after faster stages is the level of the later latch itself: at ff, vdd/2 its q reaches 0.53 V against 0.64 V for the earlier one when the reset begins, and the 1-fin keeper lifts it only slowly. A longer internal reset that leaves rst, and with it the near and far sampling, where it is (the reset nMOS driven from a delayed copy of rst, with the delay line of near and far unchanged) is the next step, with the overlap at ss held to 25 ps.

# Detector inputs

The detector compares the reference edge with the ring's Nth edge as each would leave the injection multiplexer. Two more injmux instances with msel tied make those edges. One is held on the reference and passes ref_p/ref_n, the other is held on the ring and passes out_n/out_p, crossed as in the ring. Each output pair is loaded as mux_p/mux_n are in the ring, by a band bank on the ring's band code, a delay-cell input and the wire. The delay-cell input is the first stage of a d2s cell, which turns the pair into one rising edge for the detector, so the detector sees the crossing that cell1 responds to and not one output's slow starved fall. ref_clk no longer reaches the detector and serves vmon and the logic only.

The two replicas, their banks and their d2s stages form subcircuit pfd_inputs (spice/pfd_inputs.spice). The core and the detector-pump comparison deck instantiate the same subcircuit.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | |
| ref_p, ref_n | in | Reference from refbuf, shared with the main multiplexer |
| out_p, out_n | in | cell4's outputs, the ring inputs of the main multiplexer |
| b0 to b5 | in | Band code of the ring |
| ref_d | out | Reference edge behind its replica, rising with ref_p, to the detector's ref input |
| fb_d | out | Ring edge behind its replica, rising with out_n, to the detector's fb input |

The d2s leaf is the delay cell's input inverters and cross-coupled pairs on a footer held on, so it does not follow vctrl, then a 4+3-fin inverter into the detector with a dummy of the same size on the other side.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | |
| in_p, in_n | in | Replica outputs |
| out | out | Rises when in_p rises |

## Loads on the ring

The ring replica loads out_n and out_p only. Copying its input load onto every ring node takes the fastest band at ss below 4.68 GHz (design review DR17), so no other ring node carries it. The select counter's replica stage for cell4 (r3) carries an injmux held on the ring, so that its delay follows cell4's. The ring decks of the ring bench and of the loop's preset load out_n/out_p with the ring replica and its bank in place of the detector's old tap buffer on out_n. The core grows by 110 devices: 90 in pfd_inputs and 20 in the select counter.

With this load the fastest band centre at ss is 5.123 GHz against at least 4.68 GHz (ring bench at ss, commit cc241c4, schematic, 697 s of ngspice CPU), where the CI run on commit db018c4 gave 5.216 GHz.

## Timing at the detector

The detector sees each edge later than before by the replica and its d2s stage, 31.8 ps from ring_p to fb_d at tt, vdd/2 and band 0 (the comparison deck's timing run with the core's loads, commit 2839b3a, schematic). In the core at tt the select counter's sel opens 17.5 ps before ref_p and closes 78.5 ps after it, in the settled periods of the loop bench's main run (commit 1bcf1f4, schematic). The comparison deck moves its sel window by the measured ring_p to fb_d delay, so that sel brackets the edges as the detector sees them, and leaves msel where it was.

## Mismatch against the main multiplexer

The error that the replicas leave at the multiplexer output is the main multiplexer's reference edge less its ring edge, taken at the crossing of mux_p and mux_n, against the same difference at ref_d and fb_d. You run it with `make replicas`, which takes about 12 minutes of ngspice CPU and is not part of CI. The deck drives a ring edge through two delay cells and a reference edge through refbuf, switches msel between them, and loads every path as the core does. Each seed sets a threshold shift of sigma 15 mV/sqrt(nfin) on every device, and the same draw is run again with the shifts of one group of cells alone.

| Mismatch on | Mean | 3 sigma |
|---|---|---|
| every device | -0.491 ps | 3.669 ps |
| the three injmux instances | -0.525 ps | 3.157 ps |
| the two d2s stages | -0.981 ps | 2.095 ps |
| refbuf, delay cells and banks | -1.084 ps | 0.514 ps |

Run: replicas deck at tt, band 32, vctrl = vdd/2, 20 seeds, schematic, commit 1bcf1f4 (every device) and the same deck with groups (the others), 2.9 and 8.5 minutes of ngspice CPU. The nominal error is -1.049 ps. The budget for the multiplexer against its replicas is 0.8 ps at 3 sigma, so this is not met.

One device of the main multiplexer at a time, each shifted by its own sigma, gives 0.660 ps a sigma in root-sum-square (replicas deck, tt, band 32, vdd/2, commit d5dbdec, 2.7 minutes of ngspice CPU). The ring path's input devices lead.

| Device | Change a sigma |
|---|---|
| Np_ringn (6 fins, on out_p) | +0.457 ps |
| Nn_ringp (8 fins, on out_n) | +0.301 ps |
| Nn_refp (8 fins) | -0.171 ps |
| Np_refn (6 fins) | -0.145 ps |
| Nn_refp_en, Nn_ringp_en, Np_hold_p, Np_refn_en | 0.13 to 0.14 ps each |

The ring path's input devices turn on as out_p falls through cell4's starved footer, so a threshold shift moves their switching time by the shift over that slow slope. The ring replica repeats the same devices with their own mismatch. Larger input devices lower the threshold sigma only as the square root of the fins, while the slope stays, so matching within 0.8 ps would take several times the fins on cell4's outputs in both the main multiplexer and the ring replica. No such sizing has been run against the fastest band at ss. The d2s stages, which switch on the replicas' heavily loaded outputs, add two thirds as much as the multiplexers. Taken one device at a time, the fb side's stage gives 0.491 ps a sigma and the reference side's 0.406 ps, led by the input devices Np2 and Nn1 (0.20 to 0.29 ps each) and the 4-fin nMOS pair (0.09 to 0.21 ps each), and the output inverter's pMOS adds about 0.1 ps (same deck, commit d5dbdec, 3.9 minutes of ngspice CPU).

ref_p and ref_n reach the main multiplexer and the reference replica on the same nets, so the schematic has no refbuf split between them. The 0.3 ps of the budget is left for the wire between the two in a layout.

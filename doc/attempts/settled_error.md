# Settled error attempts

Row settled_error (project) takes loop.settled_error_ps, the injected period at clk_out against the ring's own over the settled periods of the loop bench's main run, and must lie within ±4 ps at every corner. Each attempt gives what was changed, the figures before and after, and the run that gave them. Every figure is from the schematic netlists with transistors in ngspice.

## Before

| Corner | settled_error | spur | spur_agreement | Run |
|---|---|---|---|---|
| tt | -1.84 ps | -42.7 dBc | 0.01 dB | CI run on commit 2e20157 |
| ss | +5.67 ps | -33.4 dBc | 0.46 dB | same run |
| ff | -5.47 ps | -33.7 dBc | 0.52 dB | same run |

The detector compared ref_clk with out_n ahead of the multiplexer, whose ring path slows with vctrl and with the band's load.

## 1. Detector on replicas of the multiplexer

The detector takes ref_d and fb_d from two injmux instances with msel tied, one passing ref_p/ref_n and one passing out_n/out_p, each on a band bank at the ring's band code and a d2s stage (guide "Detector inputs"). The select counter's replica stage for cell4 carries the ring replica's input load. The core grows by 110 devices.

| Corner | settled_error | spur | spur_agreement | sel_margin | Main run CPU | Run |
|---|---|---|---|---|---|---|
| tt | -0.904 ps | -48.92 dBc | 0.087 dB | 17.26 % | 25.7 s a period, 22.3 min | loop bench at tt, commit 1bcf1f4 |
| ss | -0.203 ps | -58.12 dBc | 3.674 dB | 11.70 % | 20.0 s a period, 17.3 min | loop bench at ss, commit 2839b3a |
| ff | not run | | | | | |

Both runs used `signoff sim` with d2s added to the configuration's cell lists, two runs at a time on 2 cores, and took 49.9 and 49.0 minutes of ngspice CPU for the whole bench. The same benches on commit 68998d0, which changes only how the loop runs take e[k], gave the same settled error, spur and spur_agreement, with main runs of 22.0 s a period at tt and 19.0 s at ss taken one run at a time (56.5 and 48.1 minutes for the whole bench, the model fit included). The row is met at tt and ss. spur_agreement now misses at ss (see the design failures, "Spur agreement at ss with a settled error near zero"). The CI figure for the main run at tt was 19.9 s a period on another machine under the load of a whole run, so the two per-period figures are not a like-for-like comparison.

## The CI run with sel delayed behind the replicas

| Corner | settled_error | spur | spur_agreement | sel_margin | Run |
|---|---|---|---|---|---|
| tt | -1.251 ps | -46.17 dBc | 0.157 dB | 17.19 % | CI run on commit bf0823a |
| ss | -1.503 ps | -43.79 dBc | 0.632 dB | 11.63 % | same run |
| ff | -0.709 ps | -47.93 dBc | 3.016 dB | 20.11 % | same run |

The row is met at every corner. spur_agreement misses at ff by 0.016 dB, because at a settled error under 1 ps the measured sideband also carries periodic error that is not the injected period's.

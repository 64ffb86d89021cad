** Detector inputs: replicas of the injection multiplexer

* The detector compares the two edges as they would leave the multiplexer. Each replica is held on one input
* and loaded as mux_p/mux_n are in the ring: a band bank on the ring's band code, a delay-cell input (the d2s
* stage's input devices) and the wire. The ring replica loads out_n/out_p only, so no ring node other than
* cell4's outputs carries the extra input load.
.subckt pfd_inputs vdd vss ref_p ref_n out_p out_n b0 b1 b2 b3 b4 b5 ref_d fb_d

* reference replica, held on ref; its ring inputs held low and high
Xref_mux vdd vss vss vdd ref_p ref_n vdd vss ref_mux_p ref_mux_n injmux
Xref_bank vss ref_mux_p ref_mux_n b0 b1 b2 b3 b4 b5 band_bank
Xref_d2s vdd vss ref_mux_p ref_mux_n ref_d d2s

* ring replica, held on the ring and crossed as in the ring; its reference inputs held low and high
Xfb_mux vdd vss out_n out_p vss vdd vss vdd fb_mux_p fb_mux_n injmux
Xfb_bank vss fb_mux_p fb_mux_n b0 b1 b2 b3 b4 b5 band_bank
Xfb_d2s vdd vss fb_mux_p fb_mux_n fb_d d2s

* wire loads, the detector's inputs included
Cw_ref_mux_p ref_mux_p 0 {0.5f*wire*cscale}
Cw_ref_mux_n ref_mux_n 0 {0.5f*wire*cscale}
Cw_fb_mux_p fb_mux_p 0 {0.5f*wire*cscale}
Cw_fb_mux_n fb_mux_n 0 {0.5f*wire*cscale}
Cw_ref_d ref_d 0 {0.5f*wire*cscale}
Cw_fb_d fb_d 0 {0.5f*wire*cscale}
.ends pfd_inputs

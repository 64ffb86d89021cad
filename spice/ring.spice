** Ring oscillator with injection multiplexer

.subckt ring vdd vss vctrl ref_p ref_n msel mselb out_p out_n tap1 tap2 tap3 tap4 tap1b b0 b1 b2 b3 b4 b5

* multiplexer, feedback crossed
Xmux vdd vss out_n out_p ref_p ref_n msel mselb mux_p mux_n injmux

* four delay cells
Xcell1 vdd vss vctrl mux_p mux_n tap1 tap1b delay_cell
Xcell2 vdd vss vctrl tap1 tap1b tap2 cell2_n delay_cell
Xcell3 vdd vss vctrl tap2 cell2_n tap3 cell3_n delay_cell
Xcell4 vdd vss vctrl tap3 cell3_n out_p out_n delay_cell

* band bank on every ring node, the mux output included, so that all five stage delays scale alike with the band
Xbank0 vss mux_p mux_n b0 b1 b2 b3 b4 b5 band_bank
Xbank1 vss tap1 tap1b b0 b1 b2 b3 b4 b5 band_bank
Xbank2 vss tap2 cell2_n b0 b1 b2 b3 b4 b5 band_bank
Xbank3 vss tap3 cell3_n b0 b1 b2 b3 b4 b5 band_bank
Xbank4 vss out_p out_n b0 b1 b2 b3 b4 b5 band_bank

* dummy tap buffers, so that both halves of the ring carry the loads of tap1..tap3 and out_n; tap1b leaves the
* ring for the select counter, whose input inverter loads it instead
Ndummy2p dummy2 cell2_n vdd vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n $ tap buffer size
Ndummy2n dummy2 cell2_n vss vss nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n $ tap buffer size
Ndummy3p dummy3 cell3_n vdd vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n $ tap buffer size
Ndummy3n dummy3 cell3_n vss vss nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n $ tap buffer size

* tap4 is the out_p node; a subcircuit can't list one node under two port names, so a short wire piece joins them
Rtap4 out_p tap4 {1*rscale} $ wire piece, negligible against the stage resistance

* wire loads between blocks
Cwire_mux_p mux_p 0 {0.5f*wire*cscale}
Cwire_mux_n mux_n 0 {0.5f*wire*cscale}
Cwire_tap1 tap1 0 {0.5f*wire*cscale}
Cwire_tap1b tap1b 0 {0.5f*wire*cscale}
Cwire_tap2 tap2 0 {0.5f*wire*cscale}
Cwire_cell2_n cell2_n 0 {0.5f*wire*cscale}
Cwire_tap3 tap3 0 {0.5f*wire*cscale}
Cwire_cell3_n cell3_n 0 {0.5f*wire*cscale}
Cwire_out_p out_p 0 {0.5f*wire*cscale}
Cwire_out_n out_n 0 {0.5f*wire*cscale}
Cwire_dummy2 dummy2 0 {0.5f*wire*cscale}
Cwire_dummy3 dummy3 0 {0.5f*wire*cscale}
Cwire_vctrl vctrl 0 {0.5f*wire*cscale}
Cwire_b0 b0 0 {0.5f*wire*cscale}
Cwire_b1 b1 0 {0.5f*wire*cscale}
Cwire_b2 b2 0 {0.5f*wire*cscale}
Cwire_b3 b3 0 {0.5f*wire*cscale}
Cwire_b4 b4 0 {0.5f*wire*cscale}
Cwire_b5 b5 0 {0.5f*wire*cscale}

.ends ring

* injection multiplexer, ring and reference path delays
.options method=trap

* supply and select
Vdd vdd 0 {vdd}
Vsel sel_source 0 pwl(0 0 0.95n 0 0.97n {vdd})
Rsel sel_source msel {1k*rscale}
Vselb selb_source 0 pwl(0 {vdd} 0.95n {vdd} 0.97n 0)
Rselb selb_source mselb {1k*rscale}

* ring and reference pairs a quarter period apart, each from a delay cell with its band bank
Vring_p ring_p_source 0 pulse(0 {vdd} 0.1n 20p 20p 130p 300p)
Vring_n ring_n_source 0 pulse({vdd} 0 0.1n 20p 20p 130p 300p)
Vref_p ref_p_source 0 pulse(0 {vdd} 0.175n 20p 20p 130p 300p)
Vref_n ref_n_source 0 pulse({vdd} 0 0.175n 20p 20p 130p 300p)
Rring_p ring_p_source ring_p_in {50*rscale}
Rring_n ring_n_source ring_n_in {50*rscale}
Rref_p ref_p_source ref_p_in {50*rscale}
Rref_n ref_n_source ref_n_in {50*rscale}
Xdrive_ring vdd 0 ctrl ring_p_in ring_n_in ring_p ring_n delay_cell
Xdrive_ref vdd 0 ctrl ref_p_in ref_n_in ref_p ref_n delay_cell
Xbank_ring 0 ring_p ring_n 0 0 0 0 0 0 band_bank
Xbank_ref 0 ref_p ref_n 0 0 0 0 0 0 band_bank

* multiplexer into the first ring stage, each node with its band bank at the fastest band
Xdut vdd 0 ring_p ring_n ref_p ref_n msel mselb out_p out_n injmux
Xbank_out 0 out_p out_n 0 0 0 0 0 0 band_bank
Xnext vdd 0 ctrl out_p out_n next_p next_n delay_cell
Xbank_next 0 next_p next_n 0 0 0 0 0 0 band_bank
Vctrl ctrl 0 {vdd/2}
Cw1 ring_p 0 {0.5f*wire*cscale}
Cw2 ring_n 0 {0.5f*wire*cscale}
Cw3 ref_p 0 {0.5f*wire*cscale}
Cw4 ref_n 0 {0.5f*wire*cscale}
Cw5 out_p 0 {0.5f*wire*cscale}
Cw6 out_n 0 {0.5f*wire*cscale}
Cw7 next_p 0 {0.5f*wire*cscale}
Cw8 next_n 0 {0.5f*wire*cscale}
Cw9 ring_p_in 0 {0.5f*wire*cscale}
Cw10 ring_n_in 0 {0.5f*wire*cscale}
Cw11 ref_p_in 0 {0.5f*wire*cscale}
Cw12 ref_n_in 0 {0.5f*wire*cscale}

.tran 0.2p 1.8n

* ring path with msel low, reference path with msel high, after two settling cycles
.meas tran ring_rise trig v(ring_p) val={vdd/2} td=0.62n rise=1 targ v(out_p) val={vdd/2} td=0.62n rise=1
.meas tran ring_fall trig v(ring_p) val={vdd/2} td=0.62n fall=1 targ v(out_p) val={vdd/2} td=0.62n fall=1
.meas tran ref_rise trig v(ref_p) val={vdd/2} td=1.2n rise=1 targ v(out_p) val={vdd/2} td=1.2n rise=1
.meas tran ref_fall trig v(ref_p) val={vdd/2} td=1.2n fall=1 targ v(out_p) val={vdd/2} td=1.2n fall=1
.meas tran ring_delay_ps param='(ring_rise+ring_fall)/2*1e12'
.meas tran ref_delay_ps param='(ref_rise+ref_fall)/2*1e12'
.meas tran skew_rise_ps param='(ref_rise-ring_rise)*1e12'
.meas tran skew_fall_ps param='(ref_fall-ring_fall)*1e12'

* a delay cell stage for comparison
.meas tran cell_rise trig v(out_p) val={vdd/2} td=0.62n rise=1 targ v(next_p) val={vdd/2} td=0.62n rise=1
.meas tran cell_fall trig v(out_p) val={vdd/2} td=0.62n fall=1 targ v(next_p) val={vdd/2} td=0.62n fall=1
.meas tran cell_delay_ps param='(cell_rise+cell_fall)/2*1e12'
.end

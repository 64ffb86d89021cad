refbuf leaf testbench
.options method=trap

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* 250 MHz reference through 50 ohm with 50 ps 10-90 % edges
Vref src 0 pulse(0 {vdd} 0.5n 62.5p 62.5p 1.9375n 4n)
Rsrc src ref_in 50
Cin ref_in 0 {0.5f*wire*cscale}

Xbuf vdd vss ref_in ref_p ref_n ref_clk refbuf

* real loads as in the core: mux reference inputs selected, ring node behind the mux
Vmsel msel 0 {vdd}
Vmselb mselb 0 0
Vring_p ring_p 0 0
Vring_n ring_n 0 {vdd}
Vctrl vctrl 0 {vdd/2}
Xmux vdd vss ring_p ring_n ref_p ref_n msel mselb out_p out_n injmux
Xcell1 vdd vss vctrl out_p out_n tap1 cell1_n delay_cell
Ntap1_n tap1_b tap1 vss vss nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n
Ntap1_p tap1_b tap1 vdd vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n
Cwp ref_p 0 {0.5f*wire*cscale}
Cwn ref_n 0 {0.5f*wire*cscale}
Cwo_p out_p 0 {0.5f*wire*cscale}
Cwo_n out_n 0 {0.5f*wire*cscale}

* ref_clk: detector reference input (detector idle), monitor clock, 3 fF of logic, wire
Vidle idle 0 0
Xpfd vdd vss ref_clk idle idle idle idle idle up upb dn dnb near far pfd
Xvmon vdd vss ref_clk vctrl vlow vhigh vmon
Clogic ref_clk 0 {3f*cscale}
Cwc ref_clk 0 {0.5f*wire*cscale}

* 10 Gohm from every node: without it the operating point fails at ff, -40 C
.option rshunt=1e10
.tran 0.5p 9n

* skew of ref_p against ref_clk and ref_n crossings, second cycle
.meas tran tp_r when v(ref_p)='vdd/2' rise=2
.meas tran tc_r when v(ref_clk)='vdd/2' rise=2
.meas tran tn_f when v(ref_n)='vdd/2' fall=2
.meas tran tp_f when v(ref_p)='vdd/2' fall=2
.meas tran tc_f when v(ref_clk)='vdd/2' fall=2
.meas tran tn_r when v(ref_n)='vdd/2' rise=2
.meas tran skew_rise_ps param='(tp_r-tc_r)*1e12'
.meas tran skew_fall_ps param='(tp_f-tc_f)*1e12'
.meas tran cross_rise_ps param='(tp_r-tn_f)*1e12'
.meas tran cross_fall_ps param='(tp_f-tn_r)*1e12'

* input-to-ref_p delay
.meas tran delay trig v(ref_in) val='vdd/2' rise=2 targ v(ref_p) val='vdd/2' rise=2
.meas tran delay_ps param='delay*1e12'

* 10-90 % edges
.meas tran p_rise trig v(ref_p) val='0.1*vdd' rise=2 targ v(ref_p) val='0.9*vdd' rise=2
.meas tran p_fall trig v(ref_p) val='0.9*vdd' fall=2 targ v(ref_p) val='0.1*vdd' fall=2
.meas tran c_rise trig v(ref_clk) val='0.1*vdd' rise=2 targ v(ref_clk) val='0.9*vdd' rise=2
.meas tran n_fall trig v(ref_n) val='0.9*vdd' fall=2 targ v(ref_n) val='0.1*vdd' fall=2
.meas tran p_rise_ps param='p_rise*1e12'
.meas tran p_fall_ps param='p_fall*1e12'
.meas tran c_rise_ps param='c_rise*1e12'
.meas tran n_fall_ps param='n_fall*1e12'

* supply power over two cycles
.meas tran supply_uw avg par('-i(vdd)*vdd*1e6') from=1n to=9n

.end

* MDLL core

* Every analog block of the MDLL, as the logic sees it. Nets between blocks carry 0.5 fF of wire each.
.subckt core vdd vss ref_in rst_n n0 n1 b0 b1 b2 b3 b4 b5 t0 t1 t2 t3 inj_en align pfd_en cal_up cal_dn
+ cnt_en cnt_rst_n pre bias_en ref_clk div near far vlow vhigh count0 count1 count2 count3 count4 count5 count6 count7
+ count8 count9 clk_out

* Reference path
Xrefbuf vdd vss ref_in ref_p ref_n ref_clk refbuf

* Ring and its counters, each tap taken by exactly one tap buffer (tap1, tap1b and tap2 select counter,
* tap3 cycle counter, tap4 output buffer); out_n and out_p also drive the ring replica of the multiplexer
Xring vdd vss vctrl ref_p ref_n msel mselb out_p out_n tap1 tap2 tap3 tap4 tap1b b0 b1 b2 b3 b4 b5 ring
Xsel vdd vss vctrl b0 b1 b2 b3 b4 b5 tap1 tap2 tap3 tap4 tap1b rst_n n0 n1 inj_en align ref_clk sel msel mselb div sel_counter
Xcycle vdd vss tap3 cnt_en cnt_rst_n count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 cycle_counter
Xout vdd vss tap4 clk_out outbuf

* Detector on the replicas of the multiplexer, pump and bias; ref_clk serves vmon and the logic only
Xinputs vdd vss ref_p ref_n out_p out_n b0 b1 b2 b3 b4 b5 ref_d fb_d pfd_inputs
Xpfd vdd vss ref_d fb_d sel pfd_en cal_up cal_dn up upb dn dnb near far pfd
Xcp vdd vss up upb dn dnb ibias t0 t1 t2 t3 pre vpre vctrl cp
Xbias vdd vss bias_en ibias vpre bias
Xvmon vdd vss ref_clk vctrl vlow vhigh vmon

* Wire between blocks
Cw_ref_p ref_p 0 {0.5f*wire*cscale}
Cw_ref_n ref_n 0 {0.5f*wire*cscale}
Cw_ref_clk ref_clk 0 {0.5f*wire*cscale}
Cw_vctrl vctrl 0 {0.5f*wire*cscale}
Cw_msel msel 0 {0.5f*wire*cscale}
Cw_mselb mselb 0 {0.5f*wire*cscale}
Cw_sel sel 0 {0.5f*wire*cscale}
Cw_out_p out_p 0 {0.5f*wire*cscale}
Cw_out_n out_n 0 {0.5f*wire*cscale}
Cw_tap1 tap1 0 {0.5f*wire*cscale}
Cw_tap2 tap2 0 {0.5f*wire*cscale}
Cw_tap3 tap3 0 {0.5f*wire*cscale}
Cw_tap4 tap4 0 {0.5f*wire*cscale}
Cw_tap1b tap1b 0 {0.5f*wire*cscale}
Cw_up up 0 {0.5f*wire*cscale}
Cw_upb upb 0 {0.5f*wire*cscale}
Cw_dn dn 0 {0.5f*wire*cscale}
Cw_dnb dnb 0 {0.5f*wire*cscale}
Cw_ibias ibias 0 {0.5f*wire*cscale}
Cw_vpre vpre 0 {0.5f*wire*cscale}
.ends core

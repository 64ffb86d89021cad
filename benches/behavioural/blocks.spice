* Behavioural stand-ins for closing the loop
* Bench-only aid: the same ports as the transistor blocks, so the loop deck can swap them one at a time.

.subckt refbuf vdd vss ref_in ref_p ref_n ref_clk
Bp tp 0 V = v(vdd)*0.5*(1 + tanh(20*(v(ref_in)/v(vdd) - 0.5)))
Bn tn 0 V = v(vdd) - v(tp)
Rp tp ref_p 1k
Cp ref_p 0 3f
Rn tn ref_n 1k
Cn ref_n 0 3f
Rc tp ref_clk 1k
Cc ref_clk 0 3f
.ends

.subckt injmux vdd vss ring_p ring_n ref_p ref_n msel mselb out_p out_n
Bs sp 0 V = (v(msel) > v(vdd)/2) ? v(ref_p) - v(ref_n) : v(ring_p) - v(ring_n)
Bp tp 0 V = v(vdd)*0.5*(1 + tanh(12*v(sp)/v(vdd)))
Bn tn 0 V = v(vdd) - v(tp)
Bip 0 out_p I = (v(tp) - v(out_p))*gstage
Bin 0 out_n I = (v(tn) - v(out_n))*gstage
Cp out_p 0 {cstage}
Cn out_n 0 {cstage}
.ends

.subckt delay_cell vdd vss vctrl in_p in_n out_p out_n
Bp tp 0 V = v(vdd)*0.5*(1 + tanh(12*(v(in_p) - v(in_n))/v(vdd)))
Bn tn 0 V = v(vdd) - v(tp)
Bip 0 out_p I = (v(tp) - v(out_p))*gstage*(1 + kvctrl*(v(vctrl) - v(vdd)/2))
Bin 0 out_n I = (v(tn) - v(out_n))*gstage*(1 + kvctrl*(v(vctrl) - v(vdd)/2))
Cp out_p 0 {cstage}
Cn out_n 0 {cstage}
.ends

.subckt band_bank vss out_p out_n b0 b1 b2 b3 b4 b5
Bcode code 0 V = (v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4) + 32*v(b5))/vdd
Bp out_p 0 I = cunit*v(code)*ddt(v(out_p))
Bn out_n 0 I = cunit*v(code)*ddt(v(out_n))
.ends

.subckt sel_counter vdd vss vctrl b0 b1 b2 b3 b4 b5 tap1 tap2 tap3 tap4 tap1b rst_n n0 n1 inj_en align sel msel mselb div
* Tap buffer input load
Ctap1 tap1 0 {ctap}
Ctap3 tap3 0 {ctap}
* Ripple count of tap3 periods by 16; align clears it and forces the window
Aadc [tap1 tap3 inj_en align] [d1 d3 den dal] adc_stand_in
Aone one one_stand_in
Azero zero zero_stand_in
Ac3 d3 c3b inv_stand_in
Aq0 one d3 zero dal q0 q0b tff_stand_in
Aq1 one q0b zero dal q1 q1b tff_stand_in
Aq2 one q1b zero dal q2 q2b tff_stand_in
Aq3 one q2b zero dal q3 q3b tff_stand_in
Afull [q0 q1 q2 q3] full and_stand_in
Aret full d3 dal zero window windowb dff_stand_in
Aninv d1 d1b inv_stand_in
Aand [window d1b] selw and_stand_in
Aandm [selw den] mselw and_stand_in
Adac [selw mselw window] [sel msel div] dac_stand_in
Bmb mselb 0 V = v(vdd) - v(msel)
.model adc_stand_in adc_bridge(in_low={vdd/2 - 0.01} in_high={vdd/2 + 0.01} rise_delay=1p fall_delay=1p)
.model one_stand_in d_pullup
.model zero_stand_in d_pulldown
.model tff_stand_in d_tff(clk_delay=2p set_delay=2p reset_delay=2p rise_delay=1p fall_delay=1p)
.model dff_stand_in d_dff(clk_delay=2p set_delay=2p reset_delay=2p rise_delay=1p fall_delay=1p)
.model inv_stand_in d_inverter(rise_delay=5p fall_delay=5p)
.model and_stand_in d_and(rise_delay=3p fall_delay=3p)
.model dac_stand_in dac_bridge(out_low=0 out_high={vdd} t_rise=5p t_fall=5p)
.ends

.subckt pfd vdd vss ref fb sel pfd_en cal_up cal_dn up upb dn dnb near far
Cfb fb 0 {ctap}
Aadc [ref fb sel pfd_en] [dref dfb dsel den] adc_stand_in
Agate [dfb dsel] dfbg and_stand_in
Aone one one_stand_in
Azero zero zero_stand_in
Aff1 one dref zero clear q1 q1b dff_stand_in
Aff2 one dfbg zero clear q2 q2b dff_stand_in
Arst [q1 q2] rst and_reset
Aclear [rst ~den] clear or_stand_in
Adac [q1 q1b q2 q2b] [up upb dn dnb] dac_stand_in
Rnear near 0 1k
Rfar far 0 1k
.model adc_stand_in adc_bridge(in_low={vdd/2 - 0.01} in_high={vdd/2 + 0.01} rise_delay=1p fall_delay=1p)
.model and_stand_in d_and(rise_delay=2p fall_delay=2p)
.model and_reset d_and(rise_delay=15p fall_delay=2p)
.model one_stand_in d_pullup
.model zero_stand_in d_pulldown
.model or_stand_in d_or(rise_delay=1p fall_delay=1p)
.model dff_stand_in d_dff(clk_delay=2p set_delay=2p reset_delay=2p rise_delay=1p fall_delay=1p)
.model dac_stand_in dac_bridge(out_low=0 out_high={vdd} t_rise=3p t_fall=3p)
.ends

.subckt cp vdd vss up upb dn dnb ibias t0 t1 t2 t3 pre vpre vctrl
Bcode code 0 V = (v(t0) + 2*v(t1) + 4*v(t2) + 8*v(t3))/vdd
Bpump 0 vctrl I = 8u*(1 + v(code))*(v(up) - v(dn))/vdd
Bpre 0 vctrl I = (v(pre) > v(vdd)/2) ? (v(vpre) - v(vctrl))*1m : 0
Cctrl vctrl 0 {1p*cscale}
.ends

.subckt bias vdd vss en ibias vpre
Bpre vpre 0 V = v(vdd)/2
Rb ibias 0 100k
* Stand-in supply draw, so the power measurement has something to read
Rload vdd vss 700
.ends

.subckt vmon vdd vss ref_clk vctrl vlow vhigh
Rl vlow 0 1k
Rh vhigh 0 1k
.ends

.subckt outbuf vdd vss in clk_out
Cin in 0 {ctap}
Bp t 0 V = v(vdd)*0.5*(1 + tanh(20*(v(in)/v(vdd) - 0.5)))
Rp t clk_out 100
.ends

.subckt cycle_counter vdd vss tap cnt_en cnt_rst_n count0 count1 count2 count3 count4 count5 count6 count7 count8 count9
Ctap tap 0 {ctap}
R0 count0 0 1k
R1 count1 0 1k
R2 count2 0 1k
R3 count3 0 1k
R4 count4 0 1k
R5 count5 0 1k
R6 count6 0 1k
R7 count7 0 1k
R8 count8 0 1k
R9 count9 0 1k
.ends

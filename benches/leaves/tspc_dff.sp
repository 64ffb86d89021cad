tspc_dff toggling at 8 GHz
.subckt tog_inv vdd vss a y
Np y a vdd vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n
Nn y a vss vss nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n
.ends

* Supply and a clock through 50 ohm and a tap-sized buffer pair
Vdd vdd 0 {vdd}
Vclk src 0 pulse(0 {vdd} 100p 12p 12p 50.5p 125p)
Rclk src clkin {50*rscale}
Xb1 vdd 0 clkin clkb tog_inv
Xb2 vdd 0 clkb clk tog_inv
Vrst rst 0 pwl(0 {vdd} 80p {vdd} 90p 0)

* Toggle flip-flop loaded by an inverter
X1 vdd 0 clk rst d q tspc_dff
Xfb vdd 0 q d tog_inv
Xload vdd 0 q qload tog_inv
Cw1 clkin 0 {0.5f*wire*cscale}
Cw2 clkb 0 {0.5f*wire*cscale}
Cw3 clk 0 {0.5f*wire*cscale}
Cw4 q 0 {0.5f*wire*cscale}
Cw5 d 0 {0.5f*wire*cscale}
Cw6 qload 0 {0.5f*wire*cscale}

.options method=trap
.tran 0.5p 5.2n
.meas tran tcq_rise trig v(clk) val={vdd/2} rise=29 targ v(q) val={vdd/2} rise=15
.meas tran tcq_fall trig v(clk) val={vdd/2} rise=32 targ v(q) val={vdd/2} fall=16
.meas tran q_period trig v(q) val={vdd/2} rise=10 targ v(q) val={vdd/2} rise=18
.meas tran clk_period trig v(clk) val={vdd/2} rise=20 targ v(clk) val={vdd/2} rise=36
.end

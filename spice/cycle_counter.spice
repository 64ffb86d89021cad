* Cycle counter

.subckt cc_inv2 vdd vss a y
Np y a vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: tap buffer and ripple inverters
Nn y a vss vss nmos_lvt l=20n nfin=2 $ 2 fins
.ends

* y = not (a or b)
.subckt cc_nor2 vdd vss a b y
Np1 y a x vdd pmos_lvt l=20n nfin=4 $ 4 fins: stack of 2, a is the clock, next to the output
Np2 x b vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins
Nn1 y a vss vss nmos_lvt l=20n nfin=2 $ 2 fins
Nn2 y b vss vss nmos_lvt l=20n nfin=2 $ 2 fins
Cx x 0 {0.15f*wire*cscale}
.ends

* Toggle stage, q counts rising edges of clk
.subckt cc_bit vdd vss clk rst q qb
Xff vdd vss clk rst qb q tspc_dff
Xi vdd vss q qb cc_inv2
.ends

.subckt cycle_counter vdd vss tap cnt_en cnt_rst_n count0 count1 count2 count3 count4 count5 count6 count7 count8 count9

* Tap buffer, rises when tap falls
Xtb vdd vss tap tb cc_inv2

* Clear
Xrst vdd vss cnt_rst_n rst cc_inv2

* Enable retimed on the falling tap edge, so it changes only while the gated clock is low
Xen vdd vss tb rst cnt_en en tspc_dff
Xenb vdd vss en enb cc_inv2

* Gated clock, high with tap while enabled
Xg vdd vss tb enb gck cc_nor2

* Ripple count
Xb0 vdd vss gck rst count0 qb0 cc_bit
Xb1 vdd vss qb0 rst count1 qb1 cc_bit
Xb2 vdd vss qb1 rst count2 qb2 cc_bit
Xb3 vdd vss qb2 rst count3 qb3 cc_bit
Xb4 vdd vss qb3 rst count4 qb4 cc_bit
Xb5 vdd vss qb4 rst count5 qb5 cc_bit
Xb6 vdd vss qb5 rst count6 qb6 cc_bit
Xb7 vdd vss qb6 rst count7 qb7 cc_bit
Xb8 vdd vss qb7 rst count8 qb8 cc_bit
Xb9 vdd vss qb8 rst count9 qb9 cc_bit

* Wire loads
Cw1 tb 0 {0.5f*wire*cscale}
Cw2 rst 0 {0.5f*wire*cscale}
Cw3 en 0 {0.5f*wire*cscale}
Cw4 enb 0 {0.5f*wire*cscale}
Cw5 gck 0 {0.5f*wire*cscale}
Cw6 qb0 0 {0.5f*wire*cscale}
Cw7 qb1 0 {0.5f*wire*cscale}
Cw8 qb2 0 {0.5f*wire*cscale}
Cw9 qb3 0 {0.5f*wire*cscale}
Cw10 qb4 0 {0.5f*wire*cscale}
Cw11 qb5 0 {0.5f*wire*cscale}
Cw12 qb6 0 {0.5f*wire*cscale}
Cw13 qb7 0 {0.5f*wire*cscale}
Cw14 qb8 0 {0.5f*wire*cscale}
Cw15 qb9 0 {0.5f*wire*cscale}
.ends

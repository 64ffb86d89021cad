* Select counter

* Inverters
.subckt sc_inv2 vdd vss a y
Np y a vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: tap buffer and light logic loads
Nn y a vss vss nmos_lvt l=20n nfin=2 $ 2 fins
.ends



.subckt sc_inv8 vdd vss a y
Np y a vdd vdd pmos_lvt l=20n nfin=8 $ 8 fins: clock of twelve flip-flops
Nn y a vss vss nmos_lvt l=20n nfin=8 $ 8 fins
.ends

* Gates
.subckt sc_nand2 vdd vss a b y
Np1 y a vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins
Np2 y b vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins
Nn1 y a x vss nmos_lvt l=20n nfin=3 $ 3 fins: stack of 2, a is the late input
Nn2 x b vss vss nmos_lvt l=20n nfin=3 $ 3 fins
Cx x 0 {0.15f*wire*cscale}
.ends


.subckt sc_nor2 vdd vss a b y
Np1 y a x vdd pmos_lvt l=20n nfin=3 $ 3 fins: stack of 2
Np2 x b vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins
Nn1 y a vss vss nmos_lvt l=20n nfin=2 $ 2 fins
Nn2 y b vss vss nmos_lvt l=20n nfin=2 $ 2 fins
Cx x 0 {0.15f*wire*cscale}
.ends

* y = not (a and b or c)
.subckt sc_aoi21 vdd vss a b c y
Np1 x a vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: stack of 2
Np2 x b vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins
Np3 y c x vdd pmos_lvt l=20n nfin=3 $ 3 fins
Nn1 y a z vss nmos_lvt l=20n nfin=3 $ 3 fins: stack of 2
Nn2 z b vss vss nmos_lvt l=20n nfin=3 $ 3 fins
Nn3 y c vss vss nmos_lvt l=20n nfin=2 $ 2 fins
Cx x 0 {0.15f*wire*cscale}
Cz z 0 {0.15f*wire*cscale}
.ends

* Transmission-gate multiplexer, y = i1 when s is high
.subckt sc_mux2 vdd vss i0 i1 s sb y
Nn0 y sb i0 vss nmos_lvt l=20n nfin=2 $ 2 fins: static select, speed is not critical
Np0 y s i0 vdd pmos_lvt l=20n nfin=2 $ 2 fins
Nn1 y s i1 vss nmos_lvt l=20n nfin=2 $ 2 fins
Np1 y sb i1 vdd pmos_lvt l=20n nfin=2 $ 2 fins
.ends

* Tap1 buffer and the msel, mselb and sel drivers, kept as one compact cell because the msel delay sets the sel margin
.subckt sc_select vdd vss tap1 g ws msel mselb sel
Nbp t1b tap1 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: tap buffer
Nbn t1b tap1 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: tap buffer
Na1p nb t1b vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: effort of about 3 from the tap buffer
Na2p nb g vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: g is static across the edges
Na1n nb t1b xa vss nmos_lvt l=20n nfin=4 $ 4 fins: stack of 2, t1b next to the output
Na2n xa g vss vss nmos_lvt l=20n nfin=4 $ 4 fins
Nmp msel nb vdd vdd pmos_lvt l=20n nfin=14 $ 14 fins: 42 fins of mux enables and a wire
Nmn msel nb vss vss nmos_lvt l=20n nfin=14 $ 14 fins
Ncp nc nb vdd vdd pmos_lvt l=20n nfin=5 $ 5 fins: mselb predriver
Ncn nc nb vss vss nmos_lvt l=20n nfin=5 $ 5 fins
Nmbp mselb nc vdd vdd pmos_lvt l=20n nfin=14 $ 14 fins: as msel
Nmbn mselb nc vss vss nmos_lvt l=20n nfin=14 $ 14 fins
Ns1p sb t1b vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: sel timing is loose, keep the tap buffer light
Ns2p sb ws vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin
Ns1n sb t1b xs vss nmos_lvt l=20n nfin=1 $ 1 fin: stack of 2
Ns2n xs ws vss vss nmos_lvt l=20n nfin=1 $ 1 fin
Nsp sel sb vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: pfd gate and the timer
Nsn sel sb vss vss nmos_lvt l=20n nfin=4 $ 4 fins
Ct1b t1b 0 {0.15f*wire*cscale}
Cnb nb 0 {0.15f*wire*cscale}
Cxa xa 0 {0.15f*wire*cscale}
Cnc nc 0 {0.15f*wire*cscale}
Csb sb 0 {0.15f*wire*cscale}
Cxs xs 0 {0.15f*wire*cscale}
.ends

* Release timer: ok falls once a and b have both been high for about 190 ps at tt
.subckt sc_timer vdd vss a b ok
Np1 c a vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: fast recovery while the window is off
Np2 c b vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin
Nn1 c a x1 vss nmos_lvt l=20n nfin=1 $ 1 fin, stack of 8: slow discharge sets the release time
Nn2 x1 b x2 vss nmos_lvt l=20n nfin=1 $ 1 fin: stack
Nn3 x2 vdd x3 vss nmos_lvt l=20n nfin=1 $ 1 fin: stack
Nn4 x3 vdd x4 vss nmos_lvt l=20n nfin=1 $ 1 fin: stack
Nn5 x4 vdd x5 vss nmos_lvt l=20n nfin=1 $ 1 fin: stack
Nn6 x5 vdd x6 vss nmos_lvt l=20n nfin=1 $ 1 fin: stack
Nn9 x6 vdd x7 vss nmos_lvt l=20n nfin=1 $ 1 fin: stack
Nn10 x7 vdd vss vss nmos_lvt l=20n nfin=1 $ 1 fin: stack
Nc vss c vss vss nmos_lvt l=20n nfin=36 $ gate capacitance tracks the stack current over corners
Np3 cb c vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: first inverter sees a slow ramp
Nn7 cb c vss vss nmos_lvt l=20n nfin=1 $ 1 fin
Np4 ok cb vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: squares the edge
Nn8 ok cb vss vss nmos_lvt l=20n nfin=2 $ 2 fins
Cc c 0 {0.15f*wire*cscale}
Ccb cb 0 {0.15f*wire*cscale}
Cx1 x1 0 {0.15f*wire*cscale}
Cx2 x2 0 {0.15f*wire*cscale}
Cx3 x3 0 {0.15f*wire*cscale}
Cx4 x4 0 {0.15f*wire*cscale}
Cx5 x5 0 {0.15f*wire*cscale}
Cx6 x6 0 {0.15f*wire*cscale}
Cx7 x7 0 {0.15f*wire*cscale}
.ends

.subckt sel_counter vdd vss tap1 tap2 tap3 tap4 rst_n n0 n1 inj_en align sel msel mselb div

* Tap2 buffer, tap1 is buffered inside sc_select, tap3 and tap4 stay unloaded
Xtb2 vdd vss tap2 t2b sc_inv2

* Clock rises with tap2
Xck vdd vss t2b ck sc_inv8

* Resets, align also restarts the count
Xrst vdd vss rst_n rst sc_inv2
Xalb vdd vss al alb sc_inv2
Xrc vdd vss rst_n alb rc sc_nand2

* Align and window registers
Xfa vdd vss ck rst align al tspc_dff
Xfw vdd vss ck rc wn win tspc_dff
Xfe vdd vss ck rc ed ena tspc_dff

* Johnson counter, q0 and q1 stored inverted so that reset leaves 110..0
Xf0 vdd vss ck rc fb q0b tspc_dff
Xi0 vdd vss q0b q0 sc_inv2
Xf1 vdd vss ck rc q0b q1b tspc_dff
Xi1 vdd vss q1b q1 sc_inv2
Xf2 vdd vss ck rc q1 q2 tspc_dff
Xf3 vdd vss ck rc q2 q3 tspc_dff
Xf4 vdd vss ck rc q3 q4 tspc_dff
Xf5 vdd vss ck rc q4 q5 tspc_dff
Xf6 vdd vss ck rc q5 q6 tspc_dff
Xf7 vdd vss ck rc q6 q7 tspc_dff
Xf8 vdd vss ck rc q7 q8 tspc_dff

* Length select, 6 to 9 stages
Xn0 vdd vss n0 n0b sc_inv2
Xn1 vdd vss n1 n1b sc_inv2
Xm0 vdd vss q5 q6 n0 n0b fl sc_mux2
Xm1 vdd vss q7 q8 n0 n0b fh sc_mux2
Xm2 vdd vss fl fh n1 n1b fb sc_mux2

* Next window, all stages low
Xwn vdd vss q0 fb wn sc_nor2
Xed1 vdd vss wn inj_en edb sc_nand2
Xed2 vdd vss edb ed sc_inv2

* sel gate, forced by align
Xws1 vdd vss win al wsb sc_nor2
Xws2 vdd vss wsb ws sc_inv2

* msel gate, with the self-timed release bypassed by align
Xtim vdd vss sel ena ok sc_timer
Xg1 vdd vss ena ok al gb sc_aoi21
Xg2 vdd vss gb g sc_inv2
Xsel vdd vss tap1 g ws msel mselb sel sc_select

* Divided clock
Xdiv vdd vss q0b div sc_inv2

* Wire loads
Cw2 t2b 0 {0.5f*wire*cscale}
Cw3 ck 0 {0.5f*wire*cscale}
Cw4 rst 0 {0.5f*wire*cscale}
Cw5 al 0 {0.5f*wire*cscale}
Cw6 alb 0 {0.5f*wire*cscale}
Cw7 rc 0 {0.5f*wire*cscale}
Cw8 win 0 {0.5f*wire*cscale}
Cw9 ena 0 {0.5f*wire*cscale}
Cw10 q0b 0 {0.5f*wire*cscale}
Cw11 q0 0 {0.5f*wire*cscale}
Cw12 q1b 0 {0.5f*wire*cscale}
Cw13 q1 0 {0.5f*wire*cscale}
Cw14 q2 0 {0.5f*wire*cscale}
Cw15 q3 0 {0.5f*wire*cscale}
Cw16 q4 0 {0.5f*wire*cscale}
Cw17 q5 0 {0.5f*wire*cscale}
Cw18 q6 0 {0.5f*wire*cscale}
Cw19 q7 0 {0.5f*wire*cscale}
Cw20 q8 0 {0.5f*wire*cscale}
Cw21 n0b 0 {0.5f*wire*cscale}
Cw22 n1b 0 {0.5f*wire*cscale}
Cw23 fl 0 {0.5f*wire*cscale}
Cw24 fh 0 {0.5f*wire*cscale}
Cw25 fb 0 {0.5f*wire*cscale}
Cw26 wn 0 {0.5f*wire*cscale}
Cw27 edb 0 {0.5f*wire*cscale}
Cw28 ed 0 {0.5f*wire*cscale}
Cw29 wsb 0 {0.5f*wire*cscale}
Cw30 ws 0 {0.5f*wire*cscale}
Cw32 ok 0 {0.5f*wire*cscale}
Cw33 gb 0 {0.5f*wire*cscale}
Cw34 g 0 {0.5f*wire*cscale}
.ends

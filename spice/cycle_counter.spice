* Cycle counter

.subckt cc_inv2 vdd vss a y
Np y a vdd vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n $ 2 fins: tap buffer and latch inverters
Nn y a vss vss nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n $ 2 fins
.ends

.subckt cc_inv3 vdd vss a y
Np y a vdd vdd pmos_lvt l=20n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=102n pdej=102n $ 3 fins: writes the master through its gate against the 1-fin keeper
Nn y a vss vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=102n pdej=102n $ 3 fins
.ends

* Weak inverter of a static latch
.subckt cc_keep vdd vss a y
Np y a vdd vdd pmos_lvt l=20n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=34n pdej=34n $ 1 fin: a third of the write path
Nn y a vss vss nmos_lvt l=20n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=34n pdej=34n $ 1 fin
.ends

.subckt cc_tg vdd vss a en enb y
Nn y en a vss nmos_lvt l=20n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=34n pdej=34n $ 1 fin: closes the slave, no contention
Np y enb a vdd pmos_lvt l=20n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=34n pdej=34n $ 1 fin
.ends

.subckt cc_tg2 vdd vss a en enb y
Nn y en a vss nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n $ 2 fins: forward path of the first stage at 7 GHz
Np y enb a vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n $ 2 fins
.ends

* y = not (a or b)
.subckt cc_nor2 vdd vss a b y
Np1 y a x vdd pmos_lvt l=20n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=136n pdej=136n $ 4 fins: stack of 2, a is the clock, next to the output
Np2 x b vdd vdd pmos_lvt l=20n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=136n pdej=136n $ 4 fins
Nn1 y a vss vss nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n $ 2 fins
Nn2 y b vss vss nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n $ 2 fins
Cx x 0 {0.15f*wire*cscale}
.ends

* TSPC flip-flop without reset, y = not d after each rising ck
.subckt cc_retime vdd vss ck d y
Np1 x1 d vdd vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n $ 2 fins: as tspc_dff
Np2 n1 ck x1 vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n $ 2 fins
Nn1 n1 d vss vss nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n $ 2 fins
Np3 n2 ck vdd vdd pmos_lvt l=20n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=102n pdej=102n $ 3 fins: precharge
Nn2 n2 n1 y2 vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=102n pdej=102n $ 3 fins
Nn3 y2 ck vss vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=102n pdej=102n $ 3 fins
Np4 y n2 vdd vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n $ 2 fins: drives the clock gate
Nn5 y n2 y3 vss nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n $ 2 fins
Nn4 y3 ck vss vss nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n $ 2 fins
Cx1 x1 0 {0.15f*wire*cscale}
Cn1 n1 0 {0.15f*wire*cscale}
Cn2 n2 0 {0.15f*wire*cscale}
Cy2 y2 0 {0.15f*wire*cscale}
Cy3 y3 0 {0.15f*wire*cscale}
.ends

* Static toggle stage, q toggles on every rising c. The master is open while c is low and held by a weak inverter
* while c is high. The slave is open while c is high and closed by a = not q, which equals s while c is low, so it
* needs no keeper. a and q are the clock pair of the next stage.
.subckt cc_bit vdd vss c cb rst a q
Xmi vdd vss a cb c m cc_tg2
Xkm vdd vss mb m cc_keep
Xim vdd vss m mb cc_inv2
Xsi vdd vss mb c cb s cc_tg2
Xsf vdd vss a cb c s cc_tg
Xis vdd vss s q cc_inv2
Xia vdd vss q a cc_inv3
Nr m rst vss vss nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n $ 2 fins: clears m against the keeper while the slave is open
Cm m 0 {0.15f*wire*cscale}
Cmb mb 0 {0.15f*wire*cscale}
Cs s 0 {0.15f*wire*cscale}
.ends

* First stage, also set on s, because the gated clock may stop in either state
.subckt cc_first vdd vss c cb rst rstn a q
Xmi vdd vss a cb c m cc_tg2
Xkm vdd vss mb m cc_keep
Xim vdd vss m mb cc_inv2
Xsi vdd vss mb c cb s cc_tg2
Xsf vdd vss a cb c s cc_tg
Xis vdd vss s q cc_inv2
Xia vdd vss q a cc_inv3
Nr m rst vss vss nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n $ 2 fins: clears m against the keeper while the slave is open
Ns s rstn vdd vdd pmos_lvt l=20n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=102n pdej=102n $ 3 fins: sets s against the closing gate while c is low
Cm m 0 {0.15f*wire*cscale}
Cmb mb 0 {0.15f*wire*cscale}
Cs s 0 {0.15f*wire*cscale}
.ends

.subckt cycle_counter vdd vss tap cnt_en cnt_rst_n count0 count1 count2 count3 count4 count5 count6 count7 count8 count9

* Tap buffer, rises when tap falls
Xtb vdd vss tap tb cc_inv2

* Clear
Xrst vdd vss cnt_rst_n rst cc_inv2

* Enable retimed on the falling tap edge, so it changes only while the gated clock is low.
* Its state is dynamic, which is harmless: with the ring stopped tap is low and the gated clock stays low.
Xen vdd vss tb cnt_en enb cc_retime

* Gated clock, high with tap while enabled, and its complement
Xg vdd vss tb enb gck cc_nor2
Xgb vdd vss gck gckb cc_inv2

* Ripple count
Xb0 vdd vss gck gckb rst cnt_rst_n a0 count0 cc_first
Xb1 vdd vss a0 count0 rst a1 count1 cc_bit
Xb2 vdd vss a1 count1 rst a2 count2 cc_bit
Xb3 vdd vss a2 count2 rst a3 count3 cc_bit
Xb4 vdd vss a3 count3 rst a4 count4 cc_bit
Xb5 vdd vss a4 count4 rst a5 count5 cc_bit
Xb6 vdd vss a5 count5 rst a6 count6 cc_bit
Xb7 vdd vss a6 count6 rst a7 count7 cc_bit
Xb8 vdd vss a7 count7 rst a8 count8 cc_bit
Xb9 vdd vss a8 count8 rst a9 count9 cc_bit

* Wire loads
Cw1 tb 0 {0.5f*wire*cscale}
Cw2 rst 0 {0.5f*wire*cscale}
Cw3 enb 0 {0.5f*wire*cscale}
Cw4 gck 0 {0.5f*wire*cscale}
Cw5 gckb 0 {0.5f*wire*cscale}
Cw6 a0 0 {0.5f*wire*cscale}
Cw7 a1 0 {0.5f*wire*cscale}
Cw8 a2 0 {0.5f*wire*cscale}
Cw9 a3 0 {0.5f*wire*cscale}
Cw10 a4 0 {0.5f*wire*cscale}
Cw11 a5 0 {0.5f*wire*cscale}
Cw12 a6 0 {0.5f*wire*cscale}
Cw13 a7 0 {0.5f*wire*cscale}
Cw14 a8 0 {0.5f*wire*cscale}
Cw15 a9 0 {0.5f*wire*cscale}
.ends

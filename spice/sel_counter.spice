* Select counter

* Inverters
.subckt sc_inv1 vdd vss a y
Np y a vdd vdd pmos_lvt l=20n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=34n pdej=34n $ 1 fin: pulse-width delay
Nn y a vss vss nmos_lvt l=20n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=34n pdej=34n $ 1 fin
.ends

.subckt sc_inv2 vdd vss a y
Np y a vdd vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n $ 2 fins: tap buffer and light logic loads
Nn y a vss vss nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n $ 2 fins
.ends

.subckt sc_inv3 vdd vss a y
Np y a vdd vdd pmos_lvt l=20n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=102n pdej=102n $ 3 fins: clock of the toggle stage, 10 fins
Nn y a vss vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=102n pdej=102n $ 3 fins
.ends

.subckt sc_inv4 vdd vss a y
Np y a vdd vdd pmos_lvt l=20n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=136n pdej=136n $ 4 fins: drives a replica stage input, 14 fins
Nn y a vss vss nmos_lvt l=20n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=136n pdej=136n $ 4 fins
.ends

.subckt sc_inv5 vdd vss a y
Np y a vdd vdd pmos_lvt l=20n nfin=5 asej=2.295e-15 adej=2.295e-15 psej=170n pdej=170n $ 5 fins: half-rate clock of five flip-flops, 50 fins
Nn y a vss vss nmos_lvt l=20n nfin=5 asej=2.295e-15 adej=2.295e-15 psej=170n pdej=170n $ 5 fins
.ends

* Inverter with a slow rise, the pMOS a stack of 2
.subckt sc_inv1_slow_rise vdd vss a y
Np1 y a x vdd pmos_lvt l=20n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=34n pdej=34n $ 1 fin: stack of 2, trims sel's width
Np2 x a vdd vdd pmos_lvt l=20n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=34n pdej=34n $ 1 fin
Nn y a vss vss nmos_lvt l=20n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=34n pdej=34n $ 1 fin
Cx x 0 {0.15f*wire*cscale}
.ends

* Gates
.subckt sc_nand2 vdd vss a b y
Np1 y a vdd vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n $ 2 fins
Np2 y b vdd vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n $ 2 fins
Nn1 y a x vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=102n pdej=102n $ 3 fins: stack of 2, a is the late input
Nn2 x b vss vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=102n pdej=102n $ 3 fins
Cx x 0 {0.15f*wire*cscale}
.ends

* y = not (a and b and c), a next to the output
.subckt sc_nand3 vdd vss a b c y
Np1 y a vdd vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n $ 2 fins: a is the window edge, the others are levels
Np2 y b vdd vdd pmos_lvt l=20n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=34n pdej=34n $ 1 fin
Np3 y c vdd vdd pmos_lvt l=20n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=34n pdej=34n $ 1 fin
Nn1 y a x1 vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=102n pdej=102n $ 3 fins: stack of 3
Nn2 x1 b x2 vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=102n pdej=102n $ 3 fins
Nn3 x2 c vss vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=102n pdej=102n $ 3 fins
Cx1 x1 0 {0.15f*wire*cscale}
Cx2 x2 0 {0.15f*wire*cscale}
.ends

.subckt sc_nor2 vdd vss a b y
Np1 y a x vdd pmos_lvt l=20n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=102n pdej=102n $ 3 fins: stack of 2
Np2 x b vdd vdd pmos_lvt l=20n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=102n pdej=102n $ 3 fins
Nn1 y a vss vss nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n $ 2 fins
Nn2 y b vss vss nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n $ 2 fins
Cx x 0 {0.15f*wire*cscale}
.ends

* y = not (a and b or c)
.subckt sc_aoi21 vdd vss a b c y
Np1 x a vdd vdd pmos_lvt l=20n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=102n pdej=102n $ 3 fins: stack of 2
Np2 x b vdd vdd pmos_lvt l=20n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=102n pdej=102n $ 3 fins
Np3 y c x vdd pmos_lvt l=20n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=102n pdej=102n $ 3 fins
Nn1 y a z vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=102n pdej=102n $ 3 fins: stack of 2
Nn2 z b vss vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=102n pdej=102n $ 3 fins
Nn3 y c vss vss nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n $ 2 fins
Cx x 0 {0.15f*wire*cscale}
Cz z 0 {0.15f*wire*cscale}
.ends

* Transmission gate, on while en is high
.subckt sc_tg vdd vss a en enb y
Nn y en a vss nmos_lvt l=20n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=34n pdej=34n $ 1 fin: static select, the feedback has a whole half-rate period
Np y enb a vdd pmos_lvt l=20n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=34n pdej=34n $ 1 fin
.ends

* Clocked inverter, y = not a while ck is low, dynamic while ck is high
.subckt sc_latch vdd vss a ck ckb y
Np1 x a vdd vdd pmos_lvt l=20n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=34n pdej=34n $ 1 fin: a level, the latch has half a period
Np2 y ck x vdd pmos_lvt l=20n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=34n pdej=34n $ 1 fin
Nn2 y ckb z vss nmos_lvt l=20n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=34n pdej=34n $ 1 fin
Nn1 z a vss vss nmos_lvt l=20n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=34n pdej=34n $ 1 fin
Cx x 0 {0.15f*wire*cscale}
Cz z 0 {0.15f*wire*cscale}
.ends

* TSPC divide-by-2, t toggles on every rising ck, t = 1 in reset
.subckt sc_toggle vdd vss ck rst t
Np1 x1 t vdd vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n $ 2 fins: as tspc_dff, d is its own output
Np2 n1 ck x1 vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n $ 2 fins
Nn1 n1 t vss vss nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n $ 2 fins
Np3r x2 rst vdd vdd pmos_lvt l=20n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=102n pdej=102n $ 3 fins: reset blocks the precharge
Np3 n2 ck x2 vdd pmos_lvt l=20n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=102n pdej=102n $ 3 fins
Nn2 n2 n1 y2 vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=102n pdej=102n $ 3 fins
Nn3 y2 ck vss vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=102n pdej=102n $ 3 fins
Nn2r n2 rst vss vss nmos_lvt l=20n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=34n pdej=34n $ 1 fin: holds n2 low in reset
Np4 t n2 vdd vdd pmos_lvt l=20n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=102n pdej=102n $ 3 fins: t drives the half-rate clock buffer and the window gate
Nn5 t n2 y3 vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=102n pdej=102n $ 3 fins
Nn4 y3 ck vss vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=102n pdej=102n $ 3 fins
Cx1 x1 0 {0.15f*wire*cscale}
Cn1 n1 0 {0.15f*wire*cscale}
Cx2 x2 0 {0.15f*wire*cscale}
Cn2 n2 0 {0.15f*wire*cscale}
Cy2 y2 0 {0.15f*wire*cscale}
Cy3 y3 0 {0.15f*wire*cscale}
.ends

* Replica stage: a delay cell with its own band bank, as one ring stage but without a tap buffer on its outputs
.subckt sc_replica vdd vss vctrl b0 b1 b2 b3 b4 b5 in_p in_n out_p out_n
Xcell vdd vss vctrl in_p in_n out_p out_n delay_cell
Xbank vss out_p out_n b0 b1 b2 b3 b4 b5 band_bank
Cwp out_p 0 {0.5f*wire*cscale}
Cwn out_n 0 {0.5f*wire*cscale}
.ends

* sel: the window from the tap1b rise to the tap1 rise inside ws, delayed to bracket fb_d. It also buffers tap1
* and tap1b and makes the clear delay (rd3, rd4) that sc_select uses for msel.
.subckt sc_sel vdd vss tap1 tap1b ws t1b a rd3 rd4 sel sb
Nbp t1b tap1 vdd vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n $ 2 fins: tap buffer
Nbn t1b tap1 vss vss nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n $ 2 fins: tap buffer
Nap a tap1b vdd vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n $ 2 fins: tap buffer
Nan a tap1b vss vss nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n $ 2 fins: tap buffer

* Clear delay
Xrd1 vdd vss t1b rd1 sc_inv1
Xrd2 vdd vss rd1 rd2 sc_inv1
Xrd3 vdd vss rd2 rd3 sc_inv1
Xrd4 vdd vss rd3 rd4 sc_inv1

* Window latch. Both edges are fast rising taps half a ring period apart, so a calibration pulse carries
* Icp T/2. A latch holds the window, because tap1 is still high when tap1b rises.
Xwa1 vdd vss a wa1 sc_inv1
Xwa2 vdd vss wa1 wa2 sc_inv1
Xwa3 vdd vss wa2 wa3 sc_inv1
Xwc vdd vss t1b wc sc_inv1
Nwop2 wu wa3 vdd vdd pmos_lvt l=20n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=102n pdej=102n $ 3 fins: stack of 2, wa3 is low before the edge
Nwop1 wo a wu vdd pmos_lvt l=20n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=102n pdej=102n $ 3 fins: opens on the tap1b rise
Nwon1 wo wc wd vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=102n pdej=102n $ 3 fins: closes on the tap1 rise
Nwon2 wd rd4 vss vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=102n pdej=102n $ 3 fins: stack of 2, rd4 is high before the edge
Nkwop wob wo vdd vdd pmos_lvt l=20n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=34n pdej=34n $ 1 fin: keeper, loses to both writes
Nkwon wob wo vss vss nmos_lvt l=20n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=34n pdej=34n $ 1 fin
Nkwbp wo wob vdd vdd pmos_lvt l=20n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=34n pdej=34n $ 1 fin: keeper
Nkwbn wo wob wk vss nmos_lvt l=20n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=34n pdej=34n $ 1 fin: stack of 2
Nkwa wk a vss vss nmos_lvt l=20n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=34n pdej=34n $ 1 fin: off while a is low, so the set does not fight the keeper

* Gate with ws
Ns1p sg wo vdd vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n $ 2 fins: sel fall
Ns2p sg ws vdd vdd pmos_lvt l=20n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=34n pdej=34n $ 1 fin: ws is a level around the window
Ns1n sg wo xsb vss nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n $ 2 fins: stack of 2, wo next to the output
Ns2n xsb ws vss vss nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n $ 2 fins

* Delay both edges through six 1-fin inverters, so that sel brackets fb_d behind the replicas as it bracketed
* the ring edge before them. The replicas put fb_d 48 to 59 ps behind the ring edge from ff to ss, because the
* lock band offsets the corner, while a gate chain grows 1.5 times from tt to ss. Six stages leave sel opening
* about 10 ps ahead of fb_d at ss and closing about 50 ps after it at ff. The chain sits after the gate,
* so no tap carries it and ws still covers the latch's own window. The first stage rises slowly and opens sel
* about 4 ps later than it closes it, because with the driver moved off the gate sel came out about 3 ps wider
* than half a ring period.
Xsd1 vdd vss sg sd1 sc_inv1_slow_rise
Xsd2 vdd vss sd1 sd2 sc_inv1
Xsd3 vdd vss sd2 sd3 sc_inv1
Xsd4 vdd vss sd3 sd4 sc_inv1
Xsd5 vdd vss sd4 sd5 sc_inv1
Xsd6 vdd vss sd5 sb sc_inv1

* Driver
Nsp sel sb vdd vdd pmos_lvt l=20n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=136n pdej=136n $ 4 fins: pfd gate and a wire
Nsn sel sb vss vss nmos_lvt l=20n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=136n pdej=136n $ 4 fins
Ct1b t1b 0 {0.15f*wire*cscale}
Ca a 0 {0.15f*wire*cscale}
Crd1 rd1 0 {0.15f*wire*cscale}
Crd2 rd2 0 {0.15f*wire*cscale}
Crd3 rd3 0 {0.15f*wire*cscale}
Crd4 rd4 0 {0.15f*wire*cscale}
Cxsb xsb 0 {0.15f*wire*cscale}
Cwa1 wa1 0 {0.15f*wire*cscale}
Cwa2 wa2 0 {0.15f*wire*cscale}
Cwa3 wa3 0 {0.15f*wire*cscale}
Cwu wu 0 {0.15f*wire*cscale}
Cwd wd 0 {0.15f*wire*cscale}
Cwo wo 0 {0.15f*wire*cscale}
Cwob wob 0 {0.15f*wire*cscale}
Cwc wc 0 {0.15f*wire*cscale}
Cwk wk 0 {0.15f*wire*cscale}
Csd1 sd1 0 {0.15f*wire*cscale}
Csd2 sd2 0 {0.15f*wire*cscale}
Csd3 sd3 0 {0.15f*wire*cscale}
Csd4 sd4 0 {0.15f*wire*cscale}
Csd5 sd5 0 {0.15f*wire*cscale}
Csg sg 0 {0.15f*wire*cscale}
.ends

* Select cell. msel rises on a tap1 rise half a ring period earlier, carried through five replica stages, so its
* delay follows the ring period. It falls on the tap1 rise after the injected edge, through a short fixed path,
* so the fall follows the injected edge. A sixth replica stage closes a window whose ring has stopped. Only
* rising edges are used, because a delay cell's single-ended fall is slow.
.subckt sc_select vdd vss vctrl b0 b1 b2 b3 b4 b5 tap1 tap1b g ws align msel mselb sel sb

* Drive the replica half ring, p side following tap1
Xdp vdd vss t1b chain_p sc_inv4
Xdn vdd vss a chain_n sc_inv4

* Replica half ring, replica_p following tap1 half a period late
Xr1 vdd vss vctrl b0 b1 b2 b3 b4 b5 chain_p chain_n r1p r1n sc_replica
Xr2 vdd vss vctrl b0 b1 b2 b3 b4 b5 r1p r1n r2p r2n sc_replica
Xr3 vdd vss vctrl b0 b1 b2 b3 b4 b5 r2p r2n r3p r3n sc_replica
Xr4 vdd vss vctrl b0 b1 b2 b3 b4 b5 r3p r3n r4p r4n sc_replica
Xr5 vdd vss vctrl b0 b1 b2 b3 b4 b5 r4p r4n replica_p replica_n sc_replica

* Load r3, the stage for cell4, with the ring replica of the multiplexer, as the detector's inputs load out_n/out_p
Xr3_mux vdd vss r3n r3p vss vdd vss vdd r3_mux_p r3_mux_n injmux
Cr3_mux_p r3_mux_p 0 {0.5f*wire*cscale}
Cr3_mux_n r3_mux_n 0 {0.5f*wire*cscale}

* Release stage, one stage after replica_n
Xr6 vdd vss vctrl b0 b1 b2 b3 b4 b5 replica_p replica_n release_p release_n sc_replica

* Restart flag: set by align, cleared once align has fallen and msel is clear
Xrmr vdd vss align q rmr sc_nor2
Xrm vdd vss rmr rmb rm sc_nor2
Xrmb vdd vss align rm rmb sc_nor2

* Set and release sources. replica_p pulls qb down itself. The release passes a NAND that blocks it while the
* restart flag is up.
Nsbp a2 replica_p vdd vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n $ 2 fins: starts the pulse width and the q write
Nsbn a2 replica_p vss vss nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n $ 2 fins
Xcb vdd vss release_n rmb c2 sc_nand2

* Delayed complements, the pulse widths; da3 stays high while g is low, which blocks the set. The set is five
* gates long because at ss the window opens with the set edge and cuts the pulse's start.
Xda1 vdd vss a2 da1 sc_inv1
Xda2 vdd vss da1 da2 sc_inv1
Xda4 vdd vss da2 da4 sc_inv1
Xda5 vdd vss da4 da5 sc_inv1
Xda3 vdd vss da5 g da3 sc_nand2
Xsen vdd vss da3 sen sc_inv2
Xdb1 vdd vss c2 db1 sc_inv1
Xdb2 vdd vss db1 db2 sc_inv1
Xdb3 vdd vss db2 db3 sc_inv1

* Release pulse r = not ((c2 or db3) and g), high after release_n rises or while g is low. While the restart
* flag is up, g low does not clear, so msel falls on the ring's restart and not when align is released.
Nrp2 xr db3 vdd vdd pmos_lvt l=20n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=136n pdej=136n $ 4 fins: stack of 2
Nrp1 r c2 xr vdd pmos_lvt l=20n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=136n pdej=136n $ 4 fins: c2 is the critical input
Nrp3 r g xg vdd pmos_lvt l=20n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=34n pdej=34n $ 1 fin: g low clears the latch, not timed
Nrp4 xg rm vdd vdd pmos_lvt l=20n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=34n pdej=34n $ 1 fin: except while the restart flag is up
Nrn1 r c2 yr vss nmos_lvt l=20n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=34n pdej=34n $ 1 fin
Nrn2 r db3 yr vss nmos_lvt l=20n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=34n pdej=34n $ 1 fin
Nrn3 yr g vss vss nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n $ 2 fins
Nrn4 yr rm vss vss nmos_lvt l=20n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=34n pdej=34n $ 1 fin: holds r low while the restart flag is up, not timed

* Latch q, qb with weak keepers. Each edge writes both nodes straight from its sources, so the second node
* doesn't wait for the first: set pulls qb down through replica_p and sen and q up through a2 and da3, release
* pulls qb up through c2 and db3 and q down through r. g low holds the clear outside the restart.
Nqbn1 qb replica_p wb vss nmos_lvt l=20n nfin=8 asej=3.672e-15 adej=3.672e-15 psej=272n pdej=272n $ 8 fins: stack of 2 into the msel driver, replica_p next to qb
Nqbn2 wb sen vss vss nmos_lvt l=20n nfin=8 asej=3.672e-15 adej=3.672e-15 psej=272n pdej=272n $ 8 fins: sen is high before the edge
Nqbp2 wq db3 vdd vdd pmos_lvt l=20n nfin=5 asej=2.295e-15 adej=2.295e-15 psej=170n pdej=170n $ 5 fins: stack of 2, db3 is low before the edge
Nqbp1 qb c2 wq vdd pmos_lvt l=20n nfin=5 asej=2.295e-15 adej=2.295e-15 psej=170n pdej=170n $ 5 fins: c2 is the critical input
Nqbp3 qb g xgb vdd pmos_lvt l=20n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=34n pdej=34n $ 1 fin: g low clears, not timed
Nqbp4 xgb rm vdd vdd pmos_lvt l=20n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=34n pdej=34n $ 1 fin: except while the restart flag is up
Nqp2 uq da3 vdd vdd pmos_lvt l=20n nfin=6 asej=2.754e-15 adej=2.754e-15 psej=204n pdej=204n $ 6 fins: stack of 2, da3 is low before the edge
Nqp1 q a2 uq vdd pmos_lvt l=20n nfin=6 asej=2.754e-15 adej=2.754e-15 psej=204n pdej=204n $ 6 fins: a2 is the critical input
Nqn1 q r vss vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=102n pdej=102n $ 3 fins: into the mselb driver, sized to centre the mselb rise
Nkqp q qb vdd vdd pmos_lvt l=20n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=34n pdej=34n $ 1 fin: keeper, loses to every write
Nkqn q qb vss vss nmos_lvt l=20n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=34n pdej=34n $ 1 fin
Nkbp qb q vdd vdd pmos_lvt l=20n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=34n pdej=34n $ 1 fin: keeper
Nkbn qb q vss vss nmos_lvt l=20n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=34n pdej=34n $ 1 fin

* Clear on each tap1 rise, the fall of every window and of the align step's. It must be a pulse, because tap1
* falls slowly and is still high when align sets msel. rd3 and rd4 come from sc_sel.
Nrqp2 wr rd3 vdd vdd pmos_lvt l=20n nfin=8 asej=3.672e-15 adej=3.672e-15 psej=272n pdej=272n $ 8 fins: stack of 2, rd3 is low before the edge
Nrqp1 qb t1b wr vdd pmos_lvt l=20n nfin=8 asej=3.672e-15 adej=3.672e-15 psej=272n pdej=272n $ 8 fins: t1b is the critical input
Nrqn1 q chain_p vr vss nmos_lvt l=20n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=136n pdej=136n $ 4 fins: stack of 2 into the mselb driver
Nrqn2 vr rd4 vss vss nmos_lvt l=20n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=136n pdej=136n $ 4 fins: rd4 is high before the edge

* Select drivers into 42 fins of mux enables each
Nmp msel qb vdd vdd pmos_lvt l=20n nfin=12 asej=5.508e-15 adej=5.508e-15 psej=408n pdej=408n $ 12 fins: msel rise, the set edge
Nmn msel qb vss vss nmos_lvt l=20n nfin=8 asej=3.672e-15 adej=3.672e-15 psej=272n pdej=272n $ 8 fins: msel fall
Nmbp mselb q vdd vdd pmos_lvt l=20n nfin=12 asej=5.508e-15 adej=5.508e-15 psej=408n pdej=408n $ 12 fins: mselb rise, the clear edge
Nmbn mselb q vss vss nmos_lvt l=20n nfin=8 asej=3.672e-15 adej=3.672e-15 psej=272n pdej=272n $ 8 fins: mselb fall

* Buffered taps, clear delay and sel
Xwin vdd vss tap1 tap1b ws t1b a rd3 rd4 sel sb sc_sel

Cchain_p chain_p 0 {0.15f*wire*cscale}
Cchain_n chain_n 0 {0.15f*wire*cscale}
Ca2 a2 0 {0.15f*wire*cscale}
Cc2 c2 0 {0.15f*wire*cscale}
Csen sen 0 {0.15f*wire*cscale}
Cwb wb 0 {0.15f*wire*cscale}
Crmr rmr 0 {0.15f*wire*cscale}
Crm rm 0 {0.15f*wire*cscale}
Crmb rmb 0 {0.15f*wire*cscale}
Cda1 da1 0 {0.15f*wire*cscale}
Cda2 da2 0 {0.15f*wire*cscale}
Cda3 da3 0 {0.15f*wire*cscale}
Cda4 da4 0 {0.15f*wire*cscale}
Cda5 da5 0 {0.15f*wire*cscale}
Cdb1 db1 0 {0.15f*wire*cscale}
Cdb2 db2 0 {0.15f*wire*cscale}
Cdb3 db3 0 {0.15f*wire*cscale}
Cxr xr 0 {0.15f*wire*cscale}
Cyr yr 0 {0.15f*wire*cscale}
Cr r 0 {0.15f*wire*cscale}
Cwq wq 0 {0.15f*wire*cscale}
Cxg xg 0 {0.15f*wire*cscale}
Cxgb xgb 0 {0.15f*wire*cscale}
Cuq uq 0 {0.15f*wire*cscale}
Cwr wr 0 {0.15f*wire*cscale}
Cvr vr 0 {0.15f*wire*cscale}
Cq q 0 {0.15f*wire*cscale}
Cqb qb 0 {0.15f*wire*cscale}
.ends

.subckt sel_counter vdd vss vctrl b0 b1 b2 b3 b4 b5 tap1 tap2 tap3 tap4 tap1b rst_n n0 n1 inj_en align ref_clk sel msel mselb div

* Tap2 buffer and the full-rate clock, rising with tap2; tap1 and tap1b are buffered inside sc_select,
* tap3 and tap4 stay unloaded
Xtb2 vdd vss tap2 t2b sc_inv2
Xck vdd vss t2b ck sc_inv3

* Reset, also while align is high and ref_clk low, so that the restart edge itself releases the count, about 70 ps
* ahead of the ring's first ck edge. The logic lets align fall a flip-flop's delay after that edge: released by
* align, the count at tt left reset 7 ps ahead of that ck edge, and the toggle missed the edge.
Xalb vdd vss align alb sc_inv2
Xrcb vdd vss ref_clk rcb sc_inv2
Xhold vdd vss rcb align holdb sc_nand2
Xrst vdd vss holdb rst_n rst sc_nand2

* Divide by 2, then a half-rate twisted-ring count of M = N/2 = 6 to 9 on the falling t; its first stage is div
Xt vdd vss ck rst t sc_toggle
Xtck vdd vss t tck sc_inv5

* Keep t while ck is low, when the toggle leaves it floating with only gate loads. The keeper is off while ck is
* high, so it does not slow the toggle: a plain keeper delayed the window's end at ss until the next replica_p
* rise, which set msel again for 7 ps.
Nktp2 kp tck vdd vdd pmos_lvt l=20n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=34n pdej=34n $ 1 fin: keeper, stack of 2
Nktp1 t ck kp vdd pmos_lvt l=20n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=34n pdej=34n $ 1 fin: on while ck is low
Nktn1 t t2b kn vss nmos_lvt l=20n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=34n pdej=34n $ 1 fin: on while ck is low
Nktn2 kn tck vss vss nmos_lvt l=20n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=34n pdej=34n $ 1 fin: keeper, stack of 2
Ckp kp 0 {0.15f*wire*cscale}
Ckn kn 0 {0.15f*wire*cscale}
Xj0 vdd vss tck rst d0 div tspc_dff
Xj1 vdd vss tck rst div j1 tspc_dff
Xj2 vdd vss tck rst j1 j2 tspc_dff
Xj3 vdd vss tck rst j2 j3 tspc_dff
Xj4 vdd vss tck rst j3 j4 tspc_dff

* Feedback d0 = not (ja or n0 and jb), ja = j2 or j3 and jb = j3 or j4 by n1; M = 6, 7, 8, 9
Xn1b vdd vss n1 n1b sc_inv2
Xa2 vdd vss j2 n1b n1 ja sc_tg
Xa3 vdd vss j3 n1 n1b ja sc_tg
Xb3 vdd vss j3 n1b n1 jb sc_tg
Xb4 vdd vss j4 n1 n1b jb sc_tg
Xfb vdd vss n0 jb ja d0 sc_aoi21
Xd0b vdd vss d0 d0b sc_inv2

* Window while every stage is low and t is high; reset leaves that state, so the first window comes N periods
* after the restart
Xwp vdd vss div d0b wp sc_nor2

* inj_en latched while t is low, so it never changes during a window; cleared in reset, which also gives the
* latch node a DC path while t is held high
Xlat vdd vss inj_en t tck enab sc_latch
Xrstb vdd vss rst rstb sc_inv2
Nclr enab rstb vdd vdd pmos_lvt l=20n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=34n pdej=34n $ 1 fin: the latch is closed while t is high in reset
Xena vdd vss enab ena sc_inv2

* Gates: ws = window or align for sel, g = window and ena or align for msel
Xwsb vdd vss t wp wsb sc_nand2
Xws vdd vss wsb alb ws sc_nand2
Xgb vdd vss t wp ena gb sc_nand3
Xg vdd vss gb alb g sc_nand2
Xsel vdd vss vctrl b0 b1 b2 b3 b4 b5 tap1 tap1b g ws align msel mselb sel selb sc_select

* Wire loads
Cw1 t2b 0 {0.5f*wire*cscale}
Cw2 ck 0 {0.5f*wire*cscale}
Cw3 alb 0 {0.5f*wire*cscale}
Cw4 rst 0 {0.5f*wire*cscale}
Cw5 t 0 {0.5f*wire*cscale}
Cw6 tck 0 {0.5f*wire*cscale}
Cw7 d0 0 {0.5f*wire*cscale}
Cw8 j1 0 {0.5f*wire*cscale}
Cw9 j2 0 {0.5f*wire*cscale}
Cw10 j3 0 {0.5f*wire*cscale}
Cw11 j4 0 {0.5f*wire*cscale}
Cw12 n1b 0 {0.5f*wire*cscale}
Cw13 ja 0 {0.5f*wire*cscale}
Cw14 jb 0 {0.5f*wire*cscale}
Cw15 d0b 0 {0.5f*wire*cscale}
Cw16 wp 0 {0.5f*wire*cscale}
Cw17 enab 0 {0.5f*wire*cscale}
Cw18 ena 0 {0.5f*wire*cscale}
Cw25 selb 0 {0.5f*wire*cscale}
Cw26 rstb 0 {0.5f*wire*cscale}
Cw27 rcb 0 {0.5f*wire*cscale}
Cw28 holdb 0 {0.5f*wire*cscale}
Cw20 wsb 0 {0.5f*wire*cscale}
Cw21 ws 0 {0.5f*wire*cscale}
Cw22 gb 0 {0.5f*wire*cscale}
Cw23 g 0 {0.5f*wire*cscale}
.ends

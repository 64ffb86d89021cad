* Stand-in ring for counter benches

* Tristate inverter, enabled while en is high
.subckt sr_tinv vdd vss in en enb out
Np1 x in vdd vdd pmos_lvt l=20n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=136n pdej=136n $ 4 fins: as the cell inverters
Np2 out enb x vdd pmos_lvt l=20n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=136n pdej=136n $ 4 fins: enable in the stack
Nn2 out en y vss nmos_lvt l=20n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=136n pdej=136n $ 4 fins: enable in the stack
Nn1 y in vss vss nmos_lvt l=20n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=136n pdej=136n $ 4 fins
Cx x 0 {0.15f*wire*cscale}
Cy y 0 {0.15f*wire*cscale}
.ends

.subckt sr_inv vdd vss a y
Np y a vdd vdd pmos_lvt l=20n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=102n pdej=102n $ 3 fins: stage driver
Nn y a vss vss nmos_lvt l=20n nfin=3 asej=1.377e-15 adej=1.377e-15 psej=102n pdej=102n $ 3 fins
.ends

.subckt sr_keep vdd vss a y
Np y a vdd vdd pmos_lvt l=20n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=34n pdej=34n $ 1 fin: cross-coupled keeper
Nn y a vss vss nmos_lvt l=20n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=34n pdej=34n $ 1 fin
.ends

.subckt sr_tap vdd vss a y
Np y a vdd vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n $ 2 fins: tap buffer size
Nn y a vss vss nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n $ 2 fins
.ends

* Delay cell with cross-coupled keepers and a band-bank load
.subckt sr_cell vdd vss in_p in_n out_p out_n
Xa vdd vss in_p out_n sr_inv
Xb vdd vss in_n out_p sr_inv
Xk1 vdd vss out_p out_n sr_keep
Xk2 vdd vss out_n out_p sr_keep
Cp out_p 0 {cring*cscale} $ sets about 4 GHz at tt
Cn out_n 0 {cring*cscale}
.ends

* Ring with the injection multiplexer as its first stage, ports as the real ring
.subckt ring_standin vdd vss vctrl ref_p ref_n msel mselb out_p out_n tap1 tap2 tap3 tap4 tap1b b0 b1 b2 b3 b4 b5
Xr1 vdd vss ring_p mselb msel m_n sr_tinv
Xr2 vdd vss ref_p msel mselb m_n sr_tinv
Xr3 vdd vss ring_n mselb msel m_p sr_tinv
Xr4 vdd vss ref_n msel mselb m_p sr_tinv
Xk1 vdd vss m_p m_n sr_keep
Xk2 vdd vss m_n m_p sr_keep
Cmp m_p 0 {cring*cscale}
Cmn m_n 0 {cring*cscale}
Xc1 vdd vss m_p m_n tap1 tap1b sr_cell
Xc2 vdd vss tap1 tap1b tap2 c2n sr_cell
Xc3 vdd vss tap2 c2n tap3 c3n sr_cell
Xc4 vdd vss tap3 c3n out_p out_n sr_cell

* Close the loop crossed
Vfp out_n ring_p 0
Vfn out_p ring_n 0

* Balance the out_n side of the taps; tap1b is loaded outside
Xd2 vdd vss c2n d2 sr_tap
Xd3 vdd vss c3n d3 sr_tap
.ends

* Reference buffer stand-in
.subckt sr_refbuf vdd vss ref_in ref_p ref_n
Xa vdd vss ref_in ref_n sr_inv
Xb vdd vss ref_in x sr_tap
Xc vdd vss x ref_p sr_inv
Xk1 vdd vss ref_p ref_n sr_keep
Xk2 vdd vss ref_n ref_p sr_keep
Cx x 0 {0.15f*wire*cscale}
.ends

delay_cell: ring of four cells with stage loads at vctrl = vdd/2

* tap buffer on every ring node
.subckt cell_tap vdd vss in out
Np out in vdd vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n
Nn out in vss vss nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n
.ends

Vcell vddc 0 {vdd}
Vtap vddt 0 {vdd}
Vctrl vctrl 0 {vdd/2}

* ring, feedback crossed
X1 vddc 0 vctrl n4 p4 p1 n1 delay_cell
X2 vddc 0 vctrl p1 n1 p2 n2 delay_cell
X3 vddc 0 vctrl p2 n2 p3 n3 delay_cell
X4 vddc 0 vctrl p3 n3 p4 n4 delay_cell

* stage loads: tap buffer, 0.15 fF + 0.5 fF of wire, 1 fF of band bank switches
Xtp1 vddt 0 p1 tp1 cell_tap
Xtn1 vddt 0 n1 tn1 cell_tap
Xtp2 vddt 0 p2 tp2 cell_tap
Xtn2 vddt 0 n2 tn2 cell_tap
Xtp3 vddt 0 p3 tp3 cell_tap
Xtn3 vddt 0 n3 tn3 cell_tap
Xtp4 vddt 0 p4 tp4 cell_tap
Xtn4 vddt 0 n4 tn4 cell_tap
Cwp1 p1 0 {0.65f*wire*cscale}
Cwn1 n1 0 {0.65f*wire*cscale}
Cwp2 p2 0 {0.65f*wire*cscale}
Cwn2 n2 0 {0.65f*wire*cscale}
Cwp3 p3 0 {0.65f*wire*cscale}
Cwn3 n3 0 {0.65f*wire*cscale}
Cwp4 p4 0 {0.65f*wire*cscale}
Cwn4 n4 0 {0.65f*wire*cscale}
Cbp1 p1 0 {1f*cscale}
Cbn1 n1 0 {1f*cscale}
Cbp2 p2 0 {1f*cscale}
Cbn2 n2 0 {1f*cscale}
Cbp3 p3 0 {1f*cscale}
Cbn3 n3 0 {1f*cscale}
Cbp4 p4 0 {1f*cscale}
Cbn4 n4 0 {1f*cscale}
Cwt1 tp1 0 {0.5f*wire*cscale}
Cwt2 tn1 0 {0.5f*wire*cscale}
Cwt3 tp2 0 {0.5f*wire*cscale}
Cwt4 tn2 0 {0.5f*wire*cscale}
Cwt5 tp3 0 {0.5f*wire*cscale}
Cwt6 tn3 0 {0.5f*wire*cscale}
Cwt7 tp4 0 {0.5f*wire*cscale}
Cwt8 tn4 0 {0.5f*wire*cscale}

.ic v(p1)=0 v(n1)={vdd}
.options method=trap
.tran 0.5p 2n uic

* frequency over ten periods and the cells' own supply current
.meas tran t_first when v(p4)={vdd/2} rise=5
.meas tran t_last when v(p4)={vdd/2} rise=15
.meas tran f_ghz param='10/(t_last-t_first)/1e9'
.meas tran i_cells avg i(vcell) from=0.6n to=2n
.meas tran i_cells_ua param='-i_cells*1e6'
.meas tran swing_v pp v(p4) from=0.6n to=2n
.end

Bias: reference current, preset level and start-up

* supply ramp, enable high through a kit-sized inverter
Vdd vdd 0 pwl(0 0 2n {vdd})
Vss vss 0 0
Ven_src en_src 0 0
Npen en en_src vdd vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n
Nnen en en_src vss vss nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n

* reference into an idle pump at code 0, current probe in the ibias line
Xbias vdd vss en ibias_probe vpre bias
Vprobe ibias ibias_probe 0
Nplo lo hi_src vdd vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n
Nnlo lo hi_src vss vss nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n
Nphi hi lo_src vdd vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n
Nnhi hi lo_src vss vss nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n
Vhi_src hi_src 0 pwl(0 0 2n {vdd})
Vlo_src lo_src 0 0
Xcp vdd vss lo hi lo hi ibias lo lo lo lo lo vpre vctrl cp
Cibias ibias 0 {0.5f*wire*cscale}
Cvpre vpre 0 {0.5f*wire*cscale}
Cvctrl vctrl 0 {0.5f*wire*cscale}
.ic v(vctrl)=0.35

.options method=trap
.tran 10p 40n

* settled values after the ramp
.meas tran ibias_ua find i(vprobe) at=39n
.meas tran vpre_mv find v(vpre) at=39n
.meas tran vpre_error_mv param='(vpre_mv - vdd/2)*1000'
.meas tran ibias_ua_scaled param='ibias_ua*1e6'
.meas tran start_ns when i(vprobe)=6u rise=1
.end

Charge pump: up and down currents at three vctrl levels, leakage, full scale

* supply ramp
Vdd vdd 0 pwl(0 0 1n {vdd})
Vss vss 0 0

* switch drives through inverters: up alone 11 to 11.3 ns, down alone 13 to 13.3 ns, both 15 to 15.3 ns
Vup_src up_src 0 pwl(0 0 1n {vdd} 10.99n {vdd} 11.01n 0 11.29n 0 11.31n {vdd} 14.99n {vdd} 15.01n 0 15.29n 0 15.31n {vdd})
Vdn_src dn_src 0 pwl(0 0 1n {vdd} 12.99n {vdd} 13.01n 0 13.29n 0 13.31n {vdd} 14.99n {vdd} 15.01n 0 15.29n 0 15.31n {vdd})
Npup up up_src vdd vdd pmos_lvt l=20n nfin=4
Nnup up up_src vss vss nmos_lvt l=20n nfin=4
Npupb upb up vdd vdd pmos_lvt l=20n nfin=4
Nnupb upb up vss vss nmos_lvt l=20n nfin=4
Npdn dn dn_src vdd vdd pmos_lvt l=20n nfin=4
Nndn dn dn_src vss vss nmos_lvt l=20n nfin=4
Npdnb dnb dn vdd vdd pmos_lvt l=20n nfin=4
Nndnb dnb dn vss vss nmos_lvt l=20n nfin=4

* static levels: enable high, preset low, trim code from Vtrim (0 V gives code 0)
Vlo_src lo_src 0 pwl(0 0 1n {vdd})
Nplo lo lo_src vdd vdd pmos_lvt l=20n nfin=2
Nnlo lo lo_src vss vss nmos_lvt l=20n nfin=2
Npen en lo vdd vdd pmos_lvt l=20n nfin=2
Nnen en lo vss vss nmos_lvt l=20n nfin=2
Vtrim trim_src 0 0
Nptrimb trimb trim_src vdd vdd pmos_lvt l=20n nfin=2
Nntrimb trimb trim_src vss vss nmos_lvt l=20n nfin=2
Nptrim trim trimb vdd vdd pmos_lvt l=20n nfin=2
Nntrim trim trimb vss vss nmos_lvt l=20n nfin=2

* reference and pump, vctrl held by Vc
Xbias vdd vss en ibias vpre bias
Xcp vdd vss up upb dn dnb ibias trim trim trim trim lo vpre vctrl cp
Vc vctrl 0 0.2
Cw_up up 0 {0.5f*wire*cscale}
Cw_upb upb 0 {0.5f*wire*cscale}
Cw_dn dn 0 {0.5f*wire*cscale}
Cw_dnb dnb 0 {0.5f*wire*cscale}
Cw_ibias ibias 0 {0.5f*wire*cscale}
Cw_vpre vpre 0 {0.5f*wire*cscale}

.options method=trap
.control
* code 0 at vctrl 0.2 V, vdd/2 and vdd - 0.2 V
alter vc dc = 0.2
tran 1p 16n
meas tran leak find i(vc) at=10.9n
meas tran iup avg i(vc) from=11.15n to=11.28n
meas tran idn avg i(vc) from=13.15n to=13.28n
meas tran inet avg i(vc) from=15.15n to=15.28n
let leak_low_pa = leak * 1e12
let up_low_ua = iup * 1e6
let dn_low_ua = -idn * 1e6
let net_low_ua = inet * 1e6
let match_low_pct = 100 * net_low_ua / dn_low_ua
print leak_low_pa up_low_ua dn_low_ua net_low_ua match_low_pct

alter vc dc = 0.35
tran 1p 16n
meas tran leak find i(vc) at=10.9n
meas tran iup avg i(vc) from=11.15n to=11.28n
meas tran idn avg i(vc) from=13.15n to=13.28n
meas tran inet avg i(vc) from=15.15n to=15.28n
let leak_mid_pa = leak * 1e12
let up_mid_ua = iup * 1e6
let dn_mid_ua = -idn * 1e6
let net_mid_ua = inet * 1e6
let match_mid_pct = 100 * net_mid_ua / dn_mid_ua
print leak_mid_pa up_mid_ua dn_mid_ua net_mid_ua match_mid_pct

alter vc dc = 0.5
tran 1p 16n
meas tran leak find i(vc) at=10.9n
meas tran iup avg i(vc) from=11.15n to=11.28n
meas tran idn avg i(vc) from=13.15n to=13.28n
meas tran inet avg i(vc) from=15.15n to=15.28n
let leak_high_pa = leak * 1e12
let up_high_ua = iup * 1e6
let dn_high_ua = -idn * 1e6
let net_high_ua = inet * 1e6
let match_high_pct = 100 * net_high_ua / dn_high_ua
print leak_high_pa up_high_ua dn_high_ua net_high_ua match_high_pct

* code 15 at vdd/2
alter vc dc = 0.35
alter vtrim dc = 0.7
tran 1p 16n
meas tran iup avg i(vc) from=11.15n to=11.28n
meas tran idn avg i(vc) from=13.15n to=13.28n
let up_full_ua = iup * 1e6
let dn_full_ua = -idn * 1e6
print up_full_ua dn_full_ua
.endc
.end

Charge pump: up and down currents and idle leakage

* supply and static inputs
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vpre pre 0 0
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0

* switch drives through inverters: up alone 2.0 to 2.4 ns, down alone 4.0 to 4.4 ns
Vup_src up_src 0 pwl(0 {vdd} 1.99n {vdd} 2.01n 0 2.39n 0 2.41n {vdd})
Vdn_src dn_src 0 pwl(0 {vdd} 3.99n {vdd} 4.01n 0 4.39n 0 4.41n {vdd})
Npup up up_src vdd vdd pmos_lvt l=20n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=136n pdej=136n
Nnup up up_src vss vss nmos_lvt l=20n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=136n pdej=136n
Npupb upb up vdd vdd pmos_lvt l=20n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=136n pdej=136n
Nnupb upb up vss vss nmos_lvt l=20n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=136n pdej=136n
Npdn dn dn_src vdd vdd pmos_lvt l=20n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=136n pdej=136n
Nndn dn dn_src vss vss nmos_lvt l=20n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=136n pdej=136n
Npdnb dnb dn vdd vdd pmos_lvt l=20n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=136n pdej=136n
Nndnb dnb dn vss vss nmos_lvt l=20n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=136n pdej=136n

* reference and pump, vctrl held by Vc
Xbias vdd vss en ibias vpre bias
Xcp vdd vss up upb dn dnb ibias t0 t1 t2 t3 pre vpre vctrl cp
Vc vctrl 0 0.2
Cw_up up 0 {0.5f*wire*cscale}
Cw_upb upb 0 {0.5f*wire*cscale}
Cw_dn dn 0 {0.5f*wire*cscale}
Cw_dnb dnb 0 {0.5f*wire*cscale}
Cw_ibias ibias 0 {0.5f*wire*cscale}
Cw_vpre vpre 0 {0.5f*wire*cscale}

* Gear integration: with trap the current of the 1 pF control capacitor rings by about 1 uA in i(vc)
.options method=gear
.control
op
let level_mid = v(vdd) / 2
let level_high = v(vdd) - 0.2
let supply = v(vdd)
set mid = "$&level_mid"
set high = "$&level_high"
set vsup = "$&supply"

foreach code 0 7 15
  * set the trim bits
  let bit0 = ($code - 2 * floor($code / 2)) * $vsup
  let bit1 = (floor($code / 2) - 2 * floor($code / 4)) * $vsup
  let bit2 = (floor($code / 4) - 2 * floor($code / 8)) * $vsup
  let bit3 = floor($code / 8) * $vsup
  alter vt0 dc = $&bit0
  alter vt1 dc = $&bit1
  alter vt2 dc = $&bit2
  alter vt3 dc = $&bit3

  foreach level 0.2 $mid $high
    * idle leakage, then the flat part of each 400 ps pulse
    alter vc dc = $level
    tran 1p 5n 0 2p
    meas tran leak avg i(vc) from=1n to=1.9n
    meas tran iup avg i(vc) from=2.1n to=2.38n
    meas tran idn avg i(vc) from=4.1n to=4.38n
    let up_ua = iup * 1e6
    let dn_ua = -idn * 1e6
    let match_pct = 200 * (up_ua - dn_ua) / (up_ua + dn_ua)
    let leak_pa = leak * 1e12
    echo "code $code, vctrl $level V"
    print up_ua dn_ua match_pct leak_pa
  end
end
.endc
.end

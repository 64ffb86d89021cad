vmon leaf testbench
.options method=trap chgtol=1e-16

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* ref_clk at 250 MHz from a 4+4 inverter, as the reference buffer drives it
Vck ckb 0 pulse({vdd} 0 1n 20p 20p 1.98n 4n)
Nckn ref_clk ckb vss vss nmos_lvt l=20n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=136n pdej=136n
Nckp ref_clk ckb vdd vdd pmos_lvt l=20n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=136n pdej=136n
Cck ref_clk 0 {3.5f*cscale}

* vctrl from a 10 kohm source into the 1 pF control capacitor: hold, then slow ramps through each threshold
Vramp ramp 0 pwl(0 0.35 40n 0.35 50n 0.17 190n 0.24 200n 0.45 340n 0.56)
Rsrc ramp vctrl 10k
Cctrl vctrl 0 {1p*cscale}
Cwire vctrl 0 {0.5f*wire*cscale}

Xmon vdd vss ref_clk vctrl vlow vhigh vmon
Clow vlow 0 {1f*cscale}
Chigh vhigh 0 {1f*cscale}

.tran 2p 340n 0 5p

* trip points
.meas tran low_trip find v(vctrl) when v(vlow)='vdd/2' fall=1 td=50n
.meas tran high_trip find v(vctrl) when v(vhigh)='vdd/2' rise=1 td=200n
.meas tran low_trip_mv param='low_trip*1e3'
.meas tran high_trip_mv param='high_trip*1e3'
.meas tran low_error_mv param='(low_trip-0.2)*1e3'
.meas tran high_error_mv param='(high_trip-(vdd-0.2))*1e3'

* supply power over four cycles at vctrl = 0.35 V
.meas tran supply avg par('-i(vdd)*vdd') from=21n to=37n
.meas tran supply_uw param='supply*1e6'

.end

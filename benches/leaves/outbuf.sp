outbuf leaf testbench
.options method=trap

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vdd4 vdd4 0 {vdd}

* ring-like taps at 3.0, 4.0 and 4.5 GHz: a 2+2 inverter with a ring node's load
Vs3 s3 0 pulse(0 {vdd} 0 25p 25p 141.67p 333.33p)
Vs4 s4 0 pulse(0 {vdd} 0 25p 25p 100p 250p)
Vs45 s45 0 pulse(0 {vdd} 0 25p 25p 86.11p 222.22p)
Nr3n in3 s3 vss vss nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n
Nr3p in3 s3 vdd vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n
Nr4n in4 s4 vss vss nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n
Nr4p in4 s4 vdd vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n
Nr45n in45 s45 vss vss nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n
Nr45p in45 s45 vdd vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n
Cn3 in3 0 {1.5f*cscale}
Cn4 in4 0 {1.5f*cscale}
Cn45 in45 0 {1.5f*cscale}

* buffers into 20 fF each
X3 vdd vss in3 out3 outbuf
X4 vdd4 vss in4 out4 outbuf
X45 vdd vss in45 out45 outbuf
Cl3 out3 0 {20f*cscale}
Cl4 out4 0 {20f*cscale}
Cl45 out45 0 {20f*cscale}

.tran 0.5p 3n

* duty cycle, first two edges after 2 ns
.meas tran out3_r1 when v(out3)='vdd/2' rise=1 td=2n
.meas tran out3_r2 when v(out3)='vdd/2' rise=2 td=2n
.meas tran out3_f1 when v(out3)='vdd/2' fall=1 td=2n
.meas tran out3_f2 when v(out3)='vdd/2' fall=2 td=2n
.meas tran in3_r1 when v(in3)='vdd/2' rise=1 td=2n
.meas tran in3_r2 when v(in3)='vdd/2' rise=2 td=2n
.meas tran in3_f1 when v(in3)='vdd/2' fall=1 td=2n
.meas tran in3_f2 when v(in3)='vdd/2' fall=2 td=2n
.meas tran duty_3g_pct param='100*((out3_f1 > out3_r1) ? (out3_f1 - out3_r1) : (out3_f2 - out3_r1))/(out3_r2 - out3_r1)'
.meas tran duty_in_3g_pct param='100*((in3_f1 > in3_r1) ? (in3_f1 - in3_r1) : (in3_f2 - in3_r1))/(in3_r2 - in3_r1)'
.meas tran out4_r1 when v(out4)='vdd/2' rise=1 td=2n
.meas tran out4_r2 when v(out4)='vdd/2' rise=2 td=2n
.meas tran out4_f1 when v(out4)='vdd/2' fall=1 td=2n
.meas tran out4_f2 when v(out4)='vdd/2' fall=2 td=2n
.meas tran in4_r1 when v(in4)='vdd/2' rise=1 td=2n
.meas tran in4_r2 when v(in4)='vdd/2' rise=2 td=2n
.meas tran in4_f1 when v(in4)='vdd/2' fall=1 td=2n
.meas tran in4_f2 when v(in4)='vdd/2' fall=2 td=2n
.meas tran duty_4g_pct param='100*((out4_f1 > out4_r1) ? (out4_f1 - out4_r1) : (out4_f2 - out4_r1))/(out4_r2 - out4_r1)'
.meas tran duty_in_4g_pct param='100*((in4_f1 > in4_r1) ? (in4_f1 - in4_r1) : (in4_f2 - in4_r1))/(in4_r2 - in4_r1)'
.meas tran out45_r1 when v(out45)='vdd/2' rise=1 td=2n
.meas tran out45_r2 when v(out45)='vdd/2' rise=2 td=2n
.meas tran out45_f1 when v(out45)='vdd/2' fall=1 td=2n
.meas tran out45_f2 when v(out45)='vdd/2' fall=2 td=2n
.meas tran in45_r1 when v(in45)='vdd/2' rise=1 td=2n
.meas tran in45_r2 when v(in45)='vdd/2' rise=2 td=2n
.meas tran in45_f1 when v(in45)='vdd/2' fall=1 td=2n
.meas tran in45_f2 when v(in45)='vdd/2' fall=2 td=2n
.meas tran duty_4g5_pct param='100*((out45_f1 > out45_r1) ? (out45_f1 - out45_r1) : (out45_f2 - out45_r1))/(out45_r2 - out45_r1)'
.meas tran duty_in_4g5_pct param='100*((in45_f1 > in45_r1) ? (in45_f1 - in45_r1) : (in45_f2 - in45_r1))/(in45_r2 - in45_r1)'

* 10-90 % edges at 4 GHz
.meas tran rise4 trig v(out4) val='0.1*vdd' rise=1 td=2n targ v(out4) val='0.9*vdd' rise=1 td=2n
.meas tran fall4 trig v(out4) val='0.9*vdd' fall=1 td=2n targ v(out4) val='0.1*vdd' fall=1 td=2n
.meas tran rise_4g_ps param='rise4*1e12'
.meas tran fall_4g_ps param='fall4*1e12'
.meas tran rise45 trig v(out45) val='0.1*vdd' rise=1 td=2n targ v(out45) val='0.9*vdd' rise=1 td=2n
.meas tran fall45 trig v(out45) val='0.9*vdd' fall=1 td=2n targ v(out45) val='0.1*vdd' fall=1 td=2n
.meas tran rise_4g5_ps param='rise45*1e12'
.meas tran fall_4g5_ps param='fall45*1e12'
.meas tran in_rise4 trig v(in4) val='0.1*vdd' rise=1 td=2n targ v(in4) val='0.9*vdd' rise=1 td=2n
.meas tran in_rise_4g_ps param='in_rise4*1e12'

* supply power at 4 GHz beyond the load's CV^2f
.meas tran p4 avg par('-i(vdd4)*vdd') from=1n to=3n
.meas tran power_4g_uw param='(p4 - 20f*cscale*vdd*vdd*4e9)*1e6'

.end

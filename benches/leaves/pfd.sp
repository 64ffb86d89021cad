PFD: pulse widths, reset pulse, near and far

* supplies and drivers
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref_src ref_src 0 pwl(0 {vdd} 0.9900n {vdd} 1.0100n 0 1.2400n 0 1.2600n {vdd} 1.5200n {vdd} 1.5400n 0 1.7700n 0 1.7900n {vdd} 1.9900n {vdd} 2.0100n 0 2.2400n 0 2.2600n {vdd} 2.4900n {vdd} 2.5100n 0 2.7400n 0 2.7600n {vdd} 2.9900n {vdd} 3.0100n 0 3.2400n 0 3.2600n {vdd} 3.4900n {vdd} 3.5100n 0 3.7400n 0 3.7600n {vdd} 3.9900n {vdd} 4.0100n 0 4.2400n 0 4.2600n {vdd} 4.4900n {vdd} 4.5100n 0 4.7400n 0 4.7600n {vdd} 4.9900n {vdd} 5.0100n 0 5.2400n 0 5.2600n {vdd} 5.4900n {vdd} 5.5100n 0 5.7400n 0 5.7600n {vdd} 5.9900n {vdd} 6.0100n 0 6.2400n 0 6.2600n {vdd})
Vfb_src fb_src 0 pwl(0 {vdd} 1.0200n {vdd} 1.0400n 0 1.1450n 0 1.1650n {vdd} 1.4900n {vdd} 1.5100n 0 1.6150n 0 1.6350n {vdd} 1.9900n {vdd} 2.0100n 0 2.1150n 0 2.1350n {vdd} 2.4950n {vdd} 2.5150n 0 2.6200n 0 2.6400n {vdd} 3.0000n {vdd} 3.0200n 0 3.1250n 0 3.1450n {vdd} 3.5050n {vdd} 3.5250n 0 3.6300n 0 3.6500n {vdd} 4.0100n {vdd} 4.0300n 0 4.1350n 0 4.1550n {vdd} 4.5150n {vdd} 4.5350n 0 4.6400n 0 4.6600n {vdd} 5.0200n {vdd} 5.0400n 0 5.1450n 0 5.1650n {vdd} 5.5250n {vdd} 5.5450n 0 5.6500n 0 5.6700n {vdd} 6.0300n {vdd} 6.0500n 0 6.1550n 0 6.1750n {vdd})
Vsel_src sel_src 0 pwl(0 {vdd} 0.9575n {vdd} 0.9775n 0 1.0825n 0 1.1025n {vdd} 1.4275n {vdd} 1.4475n 0 1.5525n 0 1.5725n {vdd} 1.9275n {vdd} 1.9475n 0 2.0525n 0 2.0725n {vdd} 2.4325n {vdd} 2.4525n 0 2.5575n 0 2.5775n {vdd} 2.9375n {vdd} 2.9575n 0 3.0625n 0 3.0825n {vdd} 3.4425n {vdd} 3.4625n 0 3.5675n 0 3.5875n {vdd} 3.9475n {vdd} 3.9675n 0 4.0725n 0 4.0925n {vdd} 4.4525n {vdd} 4.4725n 0 4.5775n 0 4.5975n {vdd} 4.9575n {vdd} 4.9775n 0 5.0825n 0 5.1025n {vdd} 5.4625n {vdd} 5.4825n 0 5.5875n 0 5.6075n {vdd} 5.9675n {vdd} 5.9875n 0 6.0925n 0 6.1125n {vdd})
Vlow low_src 0 {vdd}
Ven en_src 0 pwl(0 {vdd} 0.4n {vdd} 0.42n 0)
Npref ref ref_src vdd vdd pmos_lvt l=20n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=136n pdej=136n
Nnref ref ref_src vss vss nmos_lvt l=20n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=136n pdej=136n
Npfb fb fb_src vdd vdd pmos_lvt l=20n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=136n pdej=136n
Nnfb fb fb_src vss vss nmos_lvt l=20n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=136n pdej=136n
Npsel sel sel_src vdd vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n
Nnsel sel sel_src vss vss nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n
Npen pfd_en en_src vdd vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n
Nnen pfd_en en_src vss vss nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n
Npcal cal_off low_src vdd vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n
Nncal cal_off low_src vss vss nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n

* detector, pump-switch loads on the outputs
Xpfd vdd vss ref fb sel pfd_en cal_off cal_off up upb dn dnb near far pfd
Cup up 0 {1f*cscale}
Cupb upb 0 {1f*cscale}
Cdn dn 0 {1f*cscale}
Cdnb dnb 0 {1f*cscale}
Cnear near 0 {0.5f*wire*cscale}
Cfar far 0 {0.5f*wire*cscale}

.options method=trap
* start the detector's latches from their reset state, without which the operating point fails at ff
.nodeset v(xpfd.ref_q)=0 v(xpfd.fb_q)=0 v(xpfd.rst)={vdd} v(up)=0 v(dn)=0
.tran 1p 6.490n

* pulse widths, ref early and late by 30 ps
.meas tran up_early_ps trig v(up) val={vdd/2} rise=1 targ v(up) val={vdd/2} fall=1
.meas tran dn_early_ps trig v(dn) val={vdd/2} rise=1 targ v(dn) val={vdd/2} fall=1
.meas tran up_late_ps trig v(up) val={vdd/2} rise=2 targ v(up) val={vdd/2} fall=2
.meas tran dn_late_ps trig v(dn) val={vdd/2} rise=2 targ v(dn) val={vdd/2} fall=2

* reset pulse, path delays and complement lag with the edges together
.meas tran reset_pulse_ps trig v(up) val={vdd/2} rise=3 targ v(up) val={vdd/2} fall=3
.meas tran reset_pulse_dn_ps trig v(dn) val={vdd/2} rise=3 targ v(dn) val={vdd/2} fall=3
.meas tran rst_high_ps trig v(xpfd.rst) val={vdd/2} rise=3 targ v(xpfd.rst) val={vdd/2} fall=4
.meas tran ref_to_up_ps trig v(ref) val={vdd/2} rise=3 targ v(up) val={vdd/2} rise=3
.meas tran fb_to_dn_ps trig v(fb) val={vdd/2} rise=3 targ v(dn) val={vdd/2} rise=3
.meas tran upb_lag_ps trig v(up) val={vdd/2} rise=3 targ v(upb) val={vdd/2} fall=3
.meas tran dnb_lag_ps trig v(dn) val={vdd/2} rise=3 targ v(dnb) val={vdd/2} fall=3

* near and far with fb late by 5 to 40 ps
.meas tran near_0ps find v(near) at=2.400n
.meas tran far_0ps find v(far) at=2.400n
.meas tran near_5ps find v(near) at=2.905n
.meas tran far_5ps find v(far) at=2.905n
.meas tran near_10ps find v(near) at=3.410n
.meas tran far_10ps find v(far) at=3.410n
.meas tran near_15ps find v(near) at=3.915n
.meas tran far_15ps find v(far) at=3.915n
.meas tran near_20ps find v(near) at=4.420n
.meas tran far_20ps find v(far) at=4.420n
.meas tran near_25ps find v(near) at=4.925n
.meas tran far_25ps find v(far) at=4.925n
.meas tran near_30ps find v(near) at=5.430n
.meas tran far_30ps find v(far) at=5.430n
.meas tran near_35ps find v(near) at=5.935n
.meas tran far_35ps find v(far) at=5.935n
.meas tran near_40ps find v(near) at=6.440n
.meas tran far_40ps find v(far) at=6.440n

.end

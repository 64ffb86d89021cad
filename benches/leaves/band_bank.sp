* band bank, switched capacitance of a few codes
.options method=trap

* one bank for each code, out_p ramped through 50 ohm
Vdd vdd 0 {vdd}
Vdrive0 drive0 0 pwl(0 0 0.1n 0 0.13n {vdd})
Rdrive0 drive0 node0 {50*rscale}
Xbank0 0 node0 quiet 0 0 0 0 0 0 band_bank
Vdrive1 drive1 0 pwl(0 0 0.1n 0 0.13n {vdd})
Rdrive1 drive1 node1 {50*rscale}
Xbank1 0 node1 quiet vdd 0 0 0 0 0 band_bank
Vdrive2 drive2 0 pwl(0 0 0.1n 0 0.13n {vdd})
Rdrive2 drive2 node2 {50*rscale}
Xbank2 0 node2 quiet 0 vdd 0 0 0 0 band_bank
Vdrive4 drive4 0 pwl(0 0 0.1n 0 0.13n {vdd})
Rdrive4 drive4 node4 {50*rscale}
Xbank4 0 node4 quiet 0 0 vdd 0 0 0 band_bank
Vdrive8 drive8 0 pwl(0 0 0.1n 0 0.13n {vdd})
Rdrive8 drive8 node8 {50*rscale}
Xbank8 0 node8 quiet 0 0 0 vdd 0 0 band_bank
Vdrive16 drive16 0 pwl(0 0 0.1n 0 0.13n {vdd})
Rdrive16 drive16 node16 {50*rscale}
Xbank16 0 node16 quiet 0 0 0 0 vdd 0 band_bank
Vdrive32 drive32 0 pwl(0 0 0.1n 0 0.13n {vdd})
Rdrive32 drive32 node32 {50*rscale}
Xbank32 0 node32 quiet 0 0 0 0 0 vdd band_bank
Vdrive63 drive63 0 pwl(0 0 0.1n 0 0.13n {vdd})
Rdrive63 drive63 node63 {50*rscale}
Xbank63 0 node63 quiet vdd vdd vdd vdd vdd vdd band_bank
Vquiet quiet 0 {vdd/2}

.tran 0.2p 0.6n

* charge drawn over the ramp, as capacitance in fF
.meas tran charge0 integ i(Vdrive0) from=0.05n to=0.55n
.meas tran c_code0_ff param='-charge0/vdd*1e15'
.meas tran charge1 integ i(Vdrive1) from=0.05n to=0.55n
.meas tran c_code1_ff param='-charge1/vdd*1e15'
.meas tran charge2 integ i(Vdrive2) from=0.05n to=0.55n
.meas tran c_code2_ff param='-charge2/vdd*1e15'
.meas tran charge4 integ i(Vdrive4) from=0.05n to=0.55n
.meas tran c_code4_ff param='-charge4/vdd*1e15'
.meas tran charge8 integ i(Vdrive8) from=0.05n to=0.55n
.meas tran c_code8_ff param='-charge8/vdd*1e15'
.meas tran charge16 integ i(Vdrive16) from=0.05n to=0.55n
.meas tran c_code16_ff param='-charge16/vdd*1e15'
.meas tran charge32 integ i(Vdrive32) from=0.05n to=0.55n
.meas tran c_code32_ff param='-charge32/vdd*1e15'
.meas tran charge63 integ i(Vdrive63) from=0.05n to=0.55n
.meas tran c_code63_ff param='-charge63/vdd*1e15'
.end

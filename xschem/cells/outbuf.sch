v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -280 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -260 0 0 {name=p3 lab=in}
C {devices/opin.sym} -200 -240 0 0 {name=p4 lab=clk_out}
C {devices/nmos_lvt.sym} 100 0 0 0 {name=Ntn nfin=2}
T {tap buffer: exactly 2+2 on a ring node} 140 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l1 lab=a}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 120 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 lab=vss}
C {devices/pmos_lvt.sym} 420 0 0 0 {name=Ntp nfin=2}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=a}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=vdd}
C {devices/nmos_lvt.sym} 740 0 0 0 {name=Nbn nfin=4}
T {4+5: fan-out 2.5} 780 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 760 -30 0 1 {name=l9 lab=b}
C {devices/lab_pin.sym} 720 0 0 0 {name=l10 lab=a}
C {devices/lab_pin.sym} 760 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 760 0 0 1 {name=l12 lab=vss}
C {devices/pmos_lvt.sym} 1060 0 0 0 {name=Nbp nfin=5}
C {devices/lab_pin.sym} 1080 -30 0 1 {name=l13 lab=b}
C {devices/lab_pin.sym} 1040 0 0 0 {name=l14 lab=a}
C {devices/lab_pin.sym} 1080 30 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1080 0 0 1 {name=l16 lab=vdd}
C {devices/nmos_lvt.sym} 1380 0 0 0 {name=Ncn nfin=10}
T {10+13: fan-out 3} 1420 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 -30 0 1 {name=l17 lab=c}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l18 lab=b}
C {devices/lab_pin.sym} 1400 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1400 0 0 1 {name=l20 lab=vss}
C {devices/pmos_lvt.sym} 1700 0 0 0 {name=Ncp nfin=13}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l21 lab=c}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l22 lab=b}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l24 lab=vdd}
C {devices/nmos_lvt.sym} 100 160 0 0 {name=Ndn nfin=30}
T {30+40: 20 fF with 23 ps edges at ss} 140 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 130 0 1 {name=l25 lab=clk_out}
C {devices/lab_pin.sym} 80 160 0 0 {name=l26 lab=c}
C {devices/lab_pin.sym} 120 190 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 120 160 0 1 {name=l28 lab=vss}
C {devices/pmos_lvt.sym} 420 160 0 0 {name=Ndp nfin=40}
C {devices/lab_pin.sym} 440 130 0 1 {name=l29 lab=clk_out}
C {devices/lab_pin.sym} 400 160 0 0 {name=l30 lab=c}
C {devices/lab_pin.sym} 440 190 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 440 160 0 1 {name=l32 lab=vdd}
C {devices/wire_load.sym} 740 160 0 0 {name=CW_a}
C {devices/lab_pin.sym} 740 160 0 1 {name=l33 lab=a}
C {devices/wire_load.sym} 1060 160 0 0 {name=CW_b}
C {devices/lab_pin.sym} 1060 160 0 1 {name=l34 lab=b}
C {devices/wire_load.sym} 1380 160 0 0 {name=CW_c}
C {devices/lab_pin.sym} 1380 160 0 1 {name=l35 lab=c}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -280 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -260 0 0 {name=p3 lab=in_p}
C {devices/ipin.sym} -200 -240 0 0 {name=p4 lab=in_n}
C {devices/opin.sym} -200 -220 0 0 {name=p5 lab=out}
C {devices/pmos_lvt.sym} 100 0 0 0 {name=Np1 nfin=9}
T {9 fins: the delay cell's input, so a replica of the multiplexer carries the load of mux_p} 40 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l1 lab=xn}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 lab=in_p}
C {devices/lab_pin.sym} 120 30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 lab=vdd}
C {devices/nmos_lvt.sym} 400 0 0 0 {name=Nn1 nfin=10}
T {10 fins: the delay cell's input} 340 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=xn}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=in_p}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=src}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
C {devices/pmos_lvt.sym} 700 0 0 0 {name=Np2 nfin=9}
T {9 fins: mirror of Np1} 640 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l9 lab=xp}
C {devices/lab_pin.sym} 680 0 0 0 {name=l10 lab=in_n}
C {devices/lab_pin.sym} 720 30 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 720 0 0 1 {name=l12 lab=vdd}
C {devices/nmos_lvt.sym} 1000 0 0 0 {name=Nn2 nfin=10}
T {10 fins: mirror of Nn1} 940 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l13 lab=xp}
C {devices/lab_pin.sym} 980 0 0 0 {name=l14 lab=in_n}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l15 lab=src}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l16 lab=vss}
C {devices/pmos_lvt.sym} 100 250 0 0 {name=Nlp1 nfin=4}
T {4 fins: the delay cell's pMOS pair, so the stage turns at the crossing of in_p and in_n as cell1 does} 40 300 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 120 220 0 1 {name=l17 lab=xn}
C {devices/lab_pin.sym} 80 250 0 0 {name=l18 lab=xp}
C {devices/lab_pin.sym} 120 280 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 120 250 0 1 {name=l20 lab=vdd}
C {devices/pmos_lvt.sym} 400 250 0 0 {name=Nlp2 nfin=4}
T {4 fins: mirror of Nlp1} 340 300 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 220 0 1 {name=l21 lab=xp}
C {devices/lab_pin.sym} 380 250 0 0 {name=l22 lab=xn}
C {devices/lab_pin.sym} 420 280 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 420 250 0 1 {name=l24 lab=vdd}
C {devices/nmos_lvt.sym} 700 250 0 0 {name=Nln1 nfin=4}
T {4 fins: the delay cell's nMOS pair} 640 300 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 720 220 0 1 {name=l25 lab=xn}
C {devices/lab_pin.sym} 680 250 0 0 {name=l26 lab=xp}
C {devices/lab_pin.sym} 720 280 0 1 {name=l27 lab=src}
C {devices/lab_pin.sym} 720 250 0 1 {name=l28 lab=vss}
C {devices/nmos_lvt.sym} 1000 250 0 0 {name=Nln2 nfin=4}
T {4 fins: mirror of Nln1} 940 300 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 220 0 1 {name=l29 lab=xp}
C {devices/lab_pin.sym} 980 250 0 0 {name=l30 lab=xn}
C {devices/lab_pin.sym} 1020 280 0 1 {name=l31 lab=src}
C {devices/lab_pin.sym} 1020 250 0 1 {name=l32 lab=vss}
C {devices/nmos_lvt.sym} 100 500 0 0 {name=Nf nfin=19}
T {19 fins: the delay cell's footer and bypass held on, so the input devices see its source node but the stage does not follow vctrl} 40 550 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 120 470 0 1 {name=l33 lab=src}
C {devices/lab_pin.sym} 80 500 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 120 530 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 120 500 0 1 {name=l36 lab=vss}
C {devices/pmos_lvt.sym} 400 500 0 0 {name=Nop nfin=4}
T {4 fins: drives the detector's 2-fin input and a wire; xn falls on a rising in_p, so out rises with it} 340 550 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 470 0 1 {name=l37 lab=out}
C {devices/lab_pin.sym} 380 500 0 0 {name=l38 lab=xn}
C {devices/lab_pin.sym} 420 530 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 420 500 0 1 {name=l40 lab=vdd}
C {devices/nmos_lvt.sym} 700 500 0 0 {name=Non nfin=3}
T {3 fins: the falling output is not compared} 640 550 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 720 470 0 1 {name=l41 lab=out}
C {devices/lab_pin.sym} 680 500 0 0 {name=l42 lab=xn}
C {devices/lab_pin.sym} 720 530 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 720 500 0 1 {name=l44 lab=vss}
C {devices/pmos_lvt.sym} 1000 500 0 0 {name=Ndp nfin=4}
T {4 fins: dummy of Nop, so xp carries the load of xn} 940 550 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 470 0 1 {name=l45 lab=dummy}
C {devices/lab_pin.sym} 980 500 0 0 {name=l46 lab=xp}
C {devices/lab_pin.sym} 1020 530 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1020 500 0 1 {name=l48 lab=vdd}
C {devices/nmos_lvt.sym} 1300 500 0 0 {name=Ndn nfin=3}
T {3 fins: dummy of Non} 1240 550 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1320 470 0 1 {name=l49 lab=dummy}
C {devices/lab_pin.sym} 1280 500 0 0 {name=l50 lab=xp}
C {devices/lab_pin.sym} 1320 530 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1320 500 0 1 {name=l52 lab=vss}
C {devices/wire_load.sym} 100 700 0 0 {name=CW_xn}
C {devices/lab_pin.sym} 100 700 0 1 {name=l53 lab=xn}
C {devices/wire_load.sym} 400 700 0 0 {name=CW_xp}
C {devices/lab_pin.sym} 400 700 0 1 {name=l54 lab=xp}
C {devices/wire_load.sym} 700 700 0 0 {name=CW_src}
C {devices/lab_pin.sym} 700 700 0 1 {name=l55 lab=src}
C {devices/wire_load.sym} 1000 700 0 0 {name=CW_dummy}
C {devices/lab_pin.sym} 1000 700 0 1 {name=l56 lab=dummy}
T {Differential to single-ended stage of the detector's inputs} -200 -400 0 0 0.3 0.3 {}

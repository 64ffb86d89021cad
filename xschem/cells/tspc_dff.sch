v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -180 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -160 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} 0 -140 0 0 {name=p4 lab=rst}
C {devices/ipin.sym} 0 -120 0 0 {name=p5 lab=d}
C {devices/opin.sym} 0 -100 0 0 {name=p6 lab=q}
C {devices/pmos_lvt.sym} 200 100 0 0 {name=Np1 nfin=2}
T {2 fins: input pull-up, stacked with the clock} 260 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 70 0 1 {name=l1 lab=x1}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=d}
C {devices/lab_pin.sym} 220 130 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 220 100 0 1 {name=l4 lab=vdd}
C {devices/pmos_lvt.sym} 600 100 0 0 {name=Np2 nfin=2}
T {2 fins: input stage off while clk is high} 660 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 70 0 1 {name=l5 lab=n1}
C {devices/lab_pin.sym} 580 100 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 620 130 0 1 {name=l7 lab=x1}
C {devices/lab_pin.sym} 620 100 0 1 {name=l8 lab=vdd}
C {devices/nmos_lvt.sym} 1000 100 0 0 {name=Nn1 nfin=2}
T {2 fins: input pull-down} 1060 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l9 lab=n1}
C {devices/lab_pin.sym} 980 100 0 0 {name=l10 lab=d}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l12 lab=vss}
C {devices/pmos_lvt.sym} 1000 300 0 0 {name=Np3r nfin=3}
T {3 fins: reset blocks the precharge} 1060 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l25 lab=x2}
C {devices/lab_pin.sym} 980 300 0 0 {name=l26 lab=rst}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l28 lab=vdd}
C {devices/pmos_lvt.sym} 1400 300 0 0 {name=Np3 nfin=3}
T {3 fins: precharge within a 60 ps low phase} 1460 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l29 lab=n2}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l30 lab=clk}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l31 lab=x2}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l32 lab=vdd}
C {devices/nmos_lvt.sym} 200 500 0 0 {name=Nn2 nfin=3}
T {3 fins: n2 falls before qb can dip} 260 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 470 0 1 {name=l33 lab=n2}
C {devices/lab_pin.sym} 180 500 0 0 {name=l34 lab=n1}
C {devices/lab_pin.sym} 220 530 0 1 {name=l35 lab=y2}
C {devices/lab_pin.sym} 220 500 0 1 {name=l36 lab=vss}
C {devices/nmos_lvt.sym} 600 500 0 0 {name=Nn3 nfin=3}
T {3 fins: evaluate foot, as Nn2} 660 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 470 0 1 {name=l37 lab=y2}
C {devices/lab_pin.sym} 580 500 0 0 {name=l38 lab=clk}
C {devices/lab_pin.sym} 620 530 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 620 500 0 1 {name=l40 lab=vss}
C {devices/nmos_lvt.sym} 1000 500 0 0 {name=Nn2r nfin=1}
T {1 fin: holds n2 low in reset} 1060 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 470 0 1 {name=l41 lab=n2}
C {devices/lab_pin.sym} 980 500 0 0 {name=l42 lab=rst}
C {devices/lab_pin.sym} 1020 530 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1020 500 0 1 {name=l44 lab=vss}
C {devices/pmos_lvt.sym} 1000 700 0 0 {name=Np4 nfin=2}
T {2 fins: qb rise} 1060 740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 670 0 1 {name=l57 lab=qb}
C {devices/lab_pin.sym} 980 700 0 0 {name=l58 lab=n2}
C {devices/lab_pin.sym} 1020 730 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1020 700 0 1 {name=l60 lab=vdd}
C {devices/nmos_lvt.sym} 1400 700 0 0 {name=Nn5 nfin=2}
T {2 fins: qb fall, weaker than stage 2 to limit the glitch} 1460 740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 670 0 1 {name=l61 lab=qb}
C {devices/lab_pin.sym} 1380 700 0 0 {name=l62 lab=n2}
C {devices/lab_pin.sym} 1420 730 0 1 {name=l63 lab=y3}
C {devices/lab_pin.sym} 1420 700 0 1 {name=l64 lab=vss}
C {devices/nmos_lvt.sym} 200 900 0 0 {name=Nn4 nfin=2}
T {2 fins: clocked foot of the output stage} 260 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 870 0 1 {name=l65 lab=y3}
C {devices/lab_pin.sym} 180 900 0 0 {name=l66 lab=clk}
C {devices/lab_pin.sym} 220 930 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 220 900 0 1 {name=l68 lab=vss}
C {devices/pmos_lvt.sym} 600 1100 0 0 {name=Npo nfin=2}
T {2 fins: output inverter drives the next stage} 660 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1070 0 1 {name=l85 lab=q}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l86 lab=qb}
C {devices/lab_pin.sym} 620 1130 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 620 1100 0 1 {name=l88 lab=vdd}
C {devices/nmos_lvt.sym} 1000 1100 0 0 {name=Nno nfin=2}
T {2 fins: output inverter} 1060 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 1070 0 1 {name=l89 lab=q}
C {devices/lab_pin.sym} 980 1100 0 0 {name=l90 lab=qb}
C {devices/lab_pin.sym} 1020 1130 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1020 1100 0 1 {name=l92 lab=vss}
C {devices/wire_load.sym} 200 1300 0 0 {name=CW1}
C {devices/lab_pin.sym} 200 1300 0 0 {name=l93 lab=x1}
C {devices/wire_load.sym} 320 1300 0 0 {name=CW2}
C {devices/lab_pin.sym} 320 1300 0 0 {name=l94 lab=n1}
C {devices/wire_load.sym} 440 1300 0 0 {name=CW3}
C {devices/lab_pin.sym} 440 1300 0 0 {name=l95 lab=x2}
C {devices/wire_load.sym} 560 1300 0 0 {name=CW4}
C {devices/lab_pin.sym} 560 1300 0 0 {name=l96 lab=n2}
C {devices/wire_load.sym} 680 1300 0 0 {name=CW5}
C {devices/lab_pin.sym} 680 1300 0 0 {name=l97 lab=y2}
C {devices/wire_load.sym} 800 1300 0 0 {name=CW6}
C {devices/lab_pin.sym} 800 1300 0 0 {name=l98 lab=qb}
C {devices/wire_load.sym} 920 1300 0 0 {name=CW7}
C {devices/lab_pin.sym} 920 1300 0 0 {name=l99 lab=y3}
C {devices/pmos_lvt.sym} 600 900 0 0 {name=Npk1 nfin=1}
T {1 fin, stack of 2: weak keeper holds qb while clk is low} 660 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 870 0 1 {name=l69 lab=k1}
C {devices/lab_pin.sym} 580 900 0 0 {name=l70 lab=q}
C {devices/lab_pin.sym} 620 930 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 620 900 0 1 {name=l72 lab=vdd}
C {devices/pmos_lvt.sym} 1000 900 0 0 {name=Npk2 nfin=1}
T {1 fin: keeper stack} 1060 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 870 0 1 {name=l73 lab=qb}
C {devices/lab_pin.sym} 980 900 0 0 {name=l74 lab=q}
C {devices/lab_pin.sym} 1020 930 0 1 {name=l75 lab=k1}
C {devices/lab_pin.sym} 1020 900 0 1 {name=l76 lab=vdd}
C {devices/nmos_lvt.sym} 1400 900 0 0 {name=Nnk1 nfin=1}
T {1 fin, stack of 2: weak keeper holds qb while clk is low} 1460 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 870 0 1 {name=l77 lab=qb}
C {devices/lab_pin.sym} 1380 900 0 0 {name=l78 lab=q}
C {devices/lab_pin.sym} 1420 930 0 1 {name=l79 lab=k2}
C {devices/lab_pin.sym} 1420 900 0 1 {name=l80 lab=vss}
C {devices/nmos_lvt.sym} 200 1100 0 0 {name=Nnk2 nfin=1}
T {1 fin: keeper stack} 260 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 1070 0 1 {name=l81 lab=k2}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l82 lab=q}
C {devices/lab_pin.sym} 220 1130 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 220 1100 0 1 {name=l84 lab=vss}
C {devices/wire_load.sym} 1040 1300 0 0 {name=CW8}
C {devices/lab_pin.sym} 1040 1300 0 0 {name=l100 lab=k1}
C {devices/wire_load.sym} 1160 1300 0 0 {name=CW9}
C {devices/lab_pin.sym} 1160 1300 0 0 {name=l101 lab=k2}
T {Positive-edge TSPC flip-flop with asynchronous reset (q = 0)} 0 -320 0 0 0.3 0.3 {}
T {Only qb has a keeper, for a clock held low. With the clock held high n1 and n2 are dynamic for a few ns,} 0 -290 0 0 0.3 0.3 {}
T {so a clock stopped high must coincide with reset} 0 -260 0 0 0.3 0.3 {}

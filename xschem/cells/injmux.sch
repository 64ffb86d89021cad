v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -180 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -160 0 0 {name=p3 lab=ring_p}
C {devices/ipin.sym} 0 -140 0 0 {name=p4 lab=ring_n}
C {devices/ipin.sym} 0 -120 0 0 {name=p5 lab=ref_p}
C {devices/ipin.sym} 0 -100 0 0 {name=p6 lab=ref_n}
C {devices/ipin.sym} 0 -80 0 0 {name=p7 lab=msel}
C {devices/ipin.sym} 0 -60 0 0 {name=p8 lab=mselb}
C {devices/opin.sym} 0 -40 0 0 {name=p9 lab=out_p}
C {devices/opin.sym} 0 -20 0 0 {name=p10 lab=out_n}
C {devices/pmos_lvt.sym} 200 100 0 0 {name=Np_ringp nfin=6}
C {devices/lab_pin.sym} 220 70 0 1 {name=l1 lab=ringp_p}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=ring_p}
C {devices/lab_pin.sym} 220 130 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 220 100 0 1 {name=l4 lab=vdd}
T {6 fins: input load of a delay cell, so cell4 sees the load of the other stages} 250 140 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 400 100 0 0 {name=Np_ringp_en nfin=9}
C {devices/lab_pin.sym} 420 70 0 1 {name=l5 lab=out_n}
C {devices/lab_pin.sym} 380 100 0 0 {name=l6 lab=msel}
C {devices/lab_pin.sym} 420 130 0 1 {name=l7 lab=ringp_p}
C {devices/lab_pin.sym} 420 100 0 1 {name=l8 lab=vdd}
T {9 fins: static gate, 1.5x the input device to hide the stack} 450 140 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 600 100 0 0 {name=Nn_ringp_en nfin=12}
C {devices/lab_pin.sym} 620 70 0 1 {name=l9 lab=out_n}
C {devices/lab_pin.sym} 580 100 0 0 {name=l10 lab=mselb}
C {devices/lab_pin.sym} 620 130 0 1 {name=l11 lab=ringp_n}
C {devices/lab_pin.sym} 620 100 0 1 {name=l12 lab=vss}
T {12 fins: static gate, 1.5x the input device to hide the stack} 650 140 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 800 100 0 0 {name=Nn_ringp nfin=8}
C {devices/lab_pin.sym} 820 70 0 1 {name=l13 lab=ringp_n}
C {devices/lab_pin.sym} 780 100 0 0 {name=l14 lab=ring_p}
C {devices/lab_pin.sym} 820 130 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 820 100 0 1 {name=l16 lab=vss}
T {8 fins: input load of a delay cell, so cell4 sees the load of the other stages} 850 140 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1000 100 0 0 {name=Np_ringn nfin=6}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l17 lab=ringn_p}
C {devices/lab_pin.sym} 980 100 0 0 {name=l18 lab=ring_n}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l20 lab=vdd}
T {6 fins: input load of a delay cell, so cell4 sees the load of the other stages} 1050 140 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1200 100 0 0 {name=Np_ringn_en nfin=9}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l21 lab=out_p}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l22 lab=msel}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l23 lab=ringn_p}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l24 lab=vdd}
T {9 fins: static gate, 1.5x the input device to hide the stack} 1250 140 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1400 100 0 0 {name=Nn_ringn_en nfin=12}
C {devices/lab_pin.sym} 1420 70 0 1 {name=l25 lab=out_p}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l26 lab=mselb}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l27 lab=ringn_n}
C {devices/lab_pin.sym} 1420 100 0 1 {name=l28 lab=vss}
T {12 fins: static gate, 1.5x the input device to hide the stack} 1450 140 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1600 100 0 0 {name=Nn_ringn nfin=8}
C {devices/lab_pin.sym} 1620 70 0 1 {name=l29 lab=ringn_n}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l30 lab=ring_n}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l32 lab=vss}
T {8 fins: input load of a delay cell, so cell4 sees the load of the other stages} 1650 140 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 200 260 0 0 {name=Np_refp nfin=6}
C {devices/lab_pin.sym} 220 230 0 1 {name=l33 lab=refp_p}
C {devices/lab_pin.sym} 180 260 0 0 {name=l34 lab=ref_p}
C {devices/lab_pin.sym} 220 290 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 220 260 0 1 {name=l36 lab=vdd}
T {6 fins: input load of a delay cell, so cell4 sees the load of the other stages} 250 300 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 400 260 0 0 {name=Np_refp_en nfin=9}
C {devices/lab_pin.sym} 420 230 0 1 {name=l37 lab=out_n}
C {devices/lab_pin.sym} 380 260 0 0 {name=l38 lab=mselb}
C {devices/lab_pin.sym} 420 290 0 1 {name=l39 lab=refp_p}
C {devices/lab_pin.sym} 420 260 0 1 {name=l40 lab=vdd}
T {9 fins: static gate, 1.5x the input device to hide the stack} 450 300 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 600 260 0 0 {name=Nn_refp_en nfin=12}
C {devices/lab_pin.sym} 620 230 0 1 {name=l41 lab=out_n}
C {devices/lab_pin.sym} 580 260 0 0 {name=l42 lab=msel}
C {devices/lab_pin.sym} 620 290 0 1 {name=l43 lab=refp_n}
C {devices/lab_pin.sym} 620 260 0 1 {name=l44 lab=vss}
T {12 fins: static gate, 1.5x the input device to hide the stack} 650 300 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 800 260 0 0 {name=Nn_refp nfin=8}
C {devices/lab_pin.sym} 820 230 0 1 {name=l45 lab=refp_n}
C {devices/lab_pin.sym} 780 260 0 0 {name=l46 lab=ref_p}
C {devices/lab_pin.sym} 820 290 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 820 260 0 1 {name=l48 lab=vss}
T {8 fins: input load of a delay cell, so cell4 sees the load of the other stages} 850 300 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1000 260 0 0 {name=Np_refn nfin=6}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l49 lab=refn_p}
C {devices/lab_pin.sym} 980 260 0 0 {name=l50 lab=ref_n}
C {devices/lab_pin.sym} 1020 290 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1020 260 0 1 {name=l52 lab=vdd}
T {6 fins: input load of a delay cell, so cell4 sees the load of the other stages} 1050 300 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1200 260 0 0 {name=Np_refn_en nfin=9}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l53 lab=out_p}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l54 lab=mselb}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l55 lab=refn_p}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l56 lab=vdd}
T {9 fins: static gate, 1.5x the input device to hide the stack} 1250 300 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1400 260 0 0 {name=Nn_refn_en nfin=12}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l57 lab=out_p}
C {devices/lab_pin.sym} 1380 260 0 0 {name=l58 lab=msel}
C {devices/lab_pin.sym} 1420 290 0 1 {name=l59 lab=refn_n}
C {devices/lab_pin.sym} 1420 260 0 1 {name=l60 lab=vss}
T {12 fins: static gate, 1.5x the input device to hide the stack} 1450 300 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1600 260 0 0 {name=Nn_refn nfin=8}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l61 lab=refn_n}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l62 lab=ref_n}
C {devices/lab_pin.sym} 1620 290 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1620 260 0 1 {name=l64 lab=vss}
T {8 fins: input load of a delay cell, so cell4 sees the load of the other stages} 1650 300 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 200 420 0 0 {name=Np_hold_p nfin=2}
C {devices/lab_pin.sym} 220 390 0 1 {name=l65 lab=out_p}
C {devices/lab_pin.sym} 180 420 0 0 {name=l66 lab=out_n}
C {devices/lab_pin.sym} 220 450 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 220 420 0 1 {name=l68 lab=vdd}
T {2 fins: pMOS hold pair, ratioless, a third of the inputs so it holds the state through msel edges without slowing the stage} 250 460 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 400 420 0 0 {name=Np_hold_n nfin=2}
C {devices/lab_pin.sym} 420 390 0 1 {name=l69 lab=out_n}
C {devices/lab_pin.sym} 380 420 0 0 {name=l70 lab=out_p}
C {devices/lab_pin.sym} 420 450 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 420 420 0 1 {name=l72 lab=vdd}
T {2 fins: pMOS hold pair, ratioless, a third of the inputs so it holds the state through msel edges without slowing the stage} 450 460 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 600 420 0 0 {name=Nn_hold_p nfin=3}
C {devices/lab_pin.sym} 620 390 0 1 {name=l73 lab=out_p}
C {devices/lab_pin.sym} 580 420 0 0 {name=l74 lab=out_n}
C {devices/lab_pin.sym} 620 450 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 620 420 0 1 {name=l76 lab=vss}
T {3 fins: nMOS hold pair, ratioless, a third of the inputs so it holds the state through msel edges without slowing the stage} 650 460 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 800 420 0 0 {name=Nn_hold_n nfin=3}
C {devices/lab_pin.sym} 820 390 0 1 {name=l77 lab=out_n}
C {devices/lab_pin.sym} 780 420 0 0 {name=l78 lab=out_p}
C {devices/lab_pin.sym} 820 450 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 820 420 0 1 {name=l80 lab=vss}
T {3 fins: nMOS hold pair, ratioless, a third of the inputs so it holds the state through msel edges without slowing the stage} 850 460 0 0 0.2 0.2 {}
C {devices/wire_load.sym} 1000 420 0 0 {name=CW_ringp_p}
C {devices/lab_pin.sym} 1000 420 0 1 {name=l81 lab=ringp_p}
C {devices/wire_load.sym} 1200 420 0 0 {name=CW_ringp_n}
C {devices/lab_pin.sym} 1200 420 0 1 {name=l82 lab=ringp_n}
C {devices/wire_load.sym} 1400 420 0 0 {name=CW_ringn_p}
C {devices/lab_pin.sym} 1400 420 0 1 {name=l83 lab=ringn_p}
C {devices/wire_load.sym} 1600 420 0 0 {name=CW_ringn_n}
C {devices/lab_pin.sym} 1600 420 0 1 {name=l84 lab=ringn_n}
C {devices/wire_load.sym} 200 580 0 0 {name=CW_refp_p}
C {devices/lab_pin.sym} 200 580 0 1 {name=l85 lab=refp_p}
C {devices/wire_load.sym} 400 580 0 0 {name=CW_refp_n}
C {devices/lab_pin.sym} 400 580 0 1 {name=l86 lab=refp_n}
C {devices/wire_load.sym} 600 580 0 0 {name=CW_refn_p}
C {devices/lab_pin.sym} 600 580 0 1 {name=l87 lab=refn_p}
C {devices/wire_load.sym} 800 580 0 0 {name=CW_refn_n}
C {devices/lab_pin.sym} 800 580 0 1 {name=l88 lab=refn_n}
T {Injection multiplexer: clocked inverters with a cross-coupled hold pair} 0 -320 0 0 0.3 0.3 {}
T {msel = 1 passes ref_p/ref_n, msel = 0 passes ring_p/ring_n, each path non-inverting differentially} 0 -290 0 0 0.3 0.3 {}
T {Enable devices sit next to the outputs, so a disabled input can't share charge onto them} 0 -260 0 0 0.3 0.3 {}

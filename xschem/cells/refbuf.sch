v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -280 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -260 0 0 {name=p3 lab=ref_in}
C {devices/opin.sym} -200 -240 0 0 {name=p4 lab=ref_p}
C {devices/opin.sym} -200 -220 0 0 {name=p5 lab=ref_n}
C {devices/opin.sym} -200 -200 0 0 {name=p6 lab=ref_clk}
C {devices/nmos_lvt.sym} 100 0 0 0 {name=Ninn nfin=2}
T {2+2: light load on the 50 ohm line} 140 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l1 lab=a}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 lab=ref_in}
C {devices/lab_pin.sym} 120 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 lab=vss}
C {devices/pmos_lvt.sym} 420 0 0 0 {name=Ninp nfin=2}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=a}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=ref_in}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=vdd}
C {devices/nmos_lvt.sym} 740 0 0 0 {name=Nshn nfin=4}
T {4+6: sharpens the 50 ps input edge} 780 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 760 -30 0 1 {name=l9 lab=s}
C {devices/lab_pin.sym} 720 0 0 0 {name=l10 lab=a}
C {devices/lab_pin.sym} 760 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 760 0 0 1 {name=l12 lab=vss}
C {devices/pmos_lvt.sym} 1060 0 0 0 {name=Nshp nfin=6}
C {devices/lab_pin.sym} 1080 -30 0 1 {name=l13 lab=s}
C {devices/lab_pin.sym} 1040 0 0 0 {name=l14 lab=a}
C {devices/lab_pin.sym} 1080 30 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1080 0 0 1 {name=l16 lab=vdd}
C {devices/nmos_lvt.sym} 1380 0 0 0 {name=Nsan nfin=4}
T {4+4: inverting half of the splitter} 1420 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 -30 0 1 {name=l17 lab=xa}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l18 lab=s}
C {devices/lab_pin.sym} 1400 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1400 0 0 1 {name=l20 lab=vss}
C {devices/pmos_lvt.sym} 1700 0 0 0 {name=Nsap nfin=4}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l21 lab=xa}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l22 lab=s}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l24 lab=vdd}
C {devices/nmos_lvt.sym} 100 160 0 0 {name=Ntgn nfin=4}
T {4+4 pass gate: delay of the splitter inverter} 140 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 130 0 1 {name=l25 lab=xb}
C {devices/lab_pin.sym} 80 160 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 120 190 0 1 {name=l27 lab=s}
C {devices/lab_pin.sym} 120 160 0 1 {name=l28 lab=vss}
C {devices/pmos_lvt.sym} 420 160 0 0 {name=Ntgp nfin=4}
C {devices/lab_pin.sym} 440 130 0 1 {name=l29 lab=xb}
C {devices/lab_pin.sym} 400 160 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 440 190 0 1 {name=l31 lab=s}
C {devices/lab_pin.sym} 440 160 0 1 {name=l32 lab=vdd}
C {devices/nmos_lvt.sym} 740 160 0 0 {name=Nxan nfin=2}
T {2+2 cross pair aligns the xa/xb crossing} 780 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 760 130 0 1 {name=l33 lab=xa}
C {devices/lab_pin.sym} 720 160 0 0 {name=l34 lab=xb}
C {devices/lab_pin.sym} 760 190 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 760 160 0 1 {name=l36 lab=vss}
C {devices/pmos_lvt.sym} 1060 160 0 0 {name=Nxap nfin=2}
C {devices/lab_pin.sym} 1080 130 0 1 {name=l37 lab=xa}
C {devices/lab_pin.sym} 1040 160 0 0 {name=l38 lab=xb}
C {devices/lab_pin.sym} 1080 190 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1080 160 0 1 {name=l40 lab=vdd}
C {devices/nmos_lvt.sym} 1380 160 0 0 {name=Nxbn nfin=2}
C {devices/lab_pin.sym} 1400 130 0 1 {name=l41 lab=xb}
C {devices/lab_pin.sym} 1360 160 0 0 {name=l42 lab=xa}
C {devices/lab_pin.sym} 1400 190 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1400 160 0 1 {name=l44 lab=vss}
C {devices/pmos_lvt.sym} 1700 160 0 0 {name=Nxbp nfin=2}
C {devices/lab_pin.sym} 1720 130 0 1 {name=l45 lab=xb}
C {devices/lab_pin.sym} 1680 160 0 0 {name=l46 lab=xa}
C {devices/lab_pin.sym} 1720 190 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1720 160 0 1 {name=l48 lab=vdd}
C {devices/nmos_lvt.sym} 100 320 0 0 {name=Nyan nfin=6}
T {6+8: fan-out 4 into two drivers} 140 360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 290 0 1 {name=l49 lab=ya}
C {devices/lab_pin.sym} 80 320 0 0 {name=l50 lab=xa}
C {devices/lab_pin.sym} 120 350 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 120 320 0 1 {name=l52 lab=vss}
C {devices/pmos_lvt.sym} 420 320 0 0 {name=Nyap nfin=8}
C {devices/lab_pin.sym} 440 290 0 1 {name=l53 lab=ya}
C {devices/lab_pin.sym} 400 320 0 0 {name=l54 lab=xa}
C {devices/lab_pin.sym} 440 350 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 440 320 0 1 {name=l56 lab=vdd}
C {devices/nmos_lvt.sym} 740 320 0 0 {name=Nybn nfin=6}
C {devices/lab_pin.sym} 760 290 0 1 {name=l57 lab=yb}
C {devices/lab_pin.sym} 720 320 0 0 {name=l58 lab=xb}
C {devices/lab_pin.sym} 760 350 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 760 320 0 1 {name=l60 lab=vss}
C {devices/pmos_lvt.sym} 1060 320 0 0 {name=Nybp nfin=8}
C {devices/lab_pin.sym} 1080 290 0 1 {name=l61 lab=yb}
C {devices/lab_pin.sym} 1040 320 0 0 {name=l62 lab=xb}
C {devices/lab_pin.sym} 1080 350 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1080 320 0 1 {name=l64 lab=vdd}
C {devices/nmos_lvt.sym} 1380 320 0 0 {name=Ncyan nfin=2}
T {2+2 cross pair aligns the ya/yb crossing} 1420 360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 290 0 1 {name=l65 lab=ya}
C {devices/lab_pin.sym} 1360 320 0 0 {name=l66 lab=yb}
C {devices/lab_pin.sym} 1400 350 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1400 320 0 1 {name=l68 lab=vss}
C {devices/pmos_lvt.sym} 1700 320 0 0 {name=Ncyap nfin=2}
C {devices/lab_pin.sym} 1720 290 0 1 {name=l69 lab=ya}
C {devices/lab_pin.sym} 1680 320 0 0 {name=l70 lab=yb}
C {devices/lab_pin.sym} 1720 350 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 1720 320 0 1 {name=l72 lab=vdd}
C {devices/nmos_lvt.sym} 100 480 0 0 {name=Ncybn nfin=2}
C {devices/lab_pin.sym} 120 450 0 1 {name=l73 lab=yb}
C {devices/lab_pin.sym} 80 480 0 0 {name=l74 lab=ya}
C {devices/lab_pin.sym} 120 510 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 120 480 0 1 {name=l76 lab=vss}
C {devices/pmos_lvt.sym} 420 480 0 0 {name=Ncybp nfin=2}
C {devices/lab_pin.sym} 440 450 0 1 {name=l77 lab=yb}
C {devices/lab_pin.sym} 400 480 0 0 {name=l78 lab=ya}
C {devices/lab_pin.sym} 440 510 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 440 480 0 1 {name=l80 lab=vdd}
C {devices/nmos_lvt.sym} 740 480 0 0 {name=Ndpn nfin=12}
T {12+16: 4.5 fF with 9 ps edges at tt} 780 520 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 760 450 0 1 {name=l81 lab=ref_p}
C {devices/lab_pin.sym} 720 480 0 0 {name=l82 lab=yb}
C {devices/lab_pin.sym} 760 510 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 760 480 0 1 {name=l84 lab=vss}
C {devices/pmos_lvt.sym} 1060 480 0 0 {name=Ndpp nfin=16}
C {devices/lab_pin.sym} 1080 450 0 1 {name=l85 lab=ref_p}
C {devices/lab_pin.sym} 1040 480 0 0 {name=l86 lab=yb}
C {devices/lab_pin.sym} 1080 510 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1080 480 0 1 {name=l88 lab=vdd}
C {devices/nmos_lvt.sym} 1380 480 0 0 {name=Ndcn nfin=12}
T {same driver and 4.5 fF load as ref_p} 1420 520 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 450 0 1 {name=l89 lab=ref_clk}
C {devices/lab_pin.sym} 1360 480 0 0 {name=l90 lab=yb}
C {devices/lab_pin.sym} 1400 510 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1400 480 0 1 {name=l92 lab=vss}
C {devices/pmos_lvt.sym} 1700 480 0 0 {name=Ndcp nfin=16}
C {devices/lab_pin.sym} 1720 450 0 1 {name=l93 lab=ref_clk}
C {devices/lab_pin.sym} 1680 480 0 0 {name=l94 lab=yb}
C {devices/lab_pin.sym} 1720 510 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 1720 480 0 1 {name=l96 lab=vdd}
C {devices/nmos_lvt.sym} 100 640 0 0 {name=Ndnn nfin=12}
C {devices/lab_pin.sym} 120 610 0 1 {name=l97 lab=ref_n}
C {devices/lab_pin.sym} 80 640 0 0 {name=l98 lab=ya}
C {devices/lab_pin.sym} 120 670 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 120 640 0 1 {name=l100 lab=vss}
C {devices/pmos_lvt.sym} 420 640 0 0 {name=Ndnp nfin=16}
C {devices/lab_pin.sym} 440 610 0 1 {name=l101 lab=ref_n}
C {devices/lab_pin.sym} 400 640 0 0 {name=l102 lab=ya}
C {devices/lab_pin.sym} 440 670 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 440 640 0 1 {name=l104 lab=vdd}
C {devices/nmos_lvt.sym} 740 640 0 0 {name=Nddn nfin=12}
T {dummy driver: loads ya as ref_clk loads yb} 780 680 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 760 610 0 1 {name=l105 lab=dummy}
C {devices/lab_pin.sym} 720 640 0 0 {name=l106 lab=ya}
C {devices/lab_pin.sym} 760 670 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 760 640 0 1 {name=l108 lab=vss}
C {devices/pmos_lvt.sym} 1060 640 0 0 {name=Nddp nfin=16}
C {devices/lab_pin.sym} 1080 610 0 1 {name=l109 lab=dummy}
C {devices/lab_pin.sym} 1040 640 0 0 {name=l110 lab=ya}
C {devices/lab_pin.sym} 1080 670 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 1080 640 0 1 {name=l112 lab=vdd}
C {devices/cap.sym} 1380 640 0 0 {name=Cpad_p value=3.7f}
T {3.7 fF pad: mux gate and wire plus this make the 4.5 fF of ref_clk} 1420 680 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 610 0 1 {name=l113 lab=ref_p}
C {devices/lab_pin.sym} 1380 670 0 1 {name=l114 lab=vss}
C {devices/cap.sym} 1700 640 0 0 {name=Cpad_n value=3.7f}
T {3.7 fF pad: mux gate and wire plus this make the 4.5 fF of ref_clk} 1740 680 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1700 610 0 1 {name=l115 lab=ref_n}
C {devices/lab_pin.sym} 1700 670 0 1 {name=l116 lab=vss}
C {devices/cap.sym} 100 800 0 0 {name=Cpad_d value=4.5f}
T {ref_clk load copied on the dummy} 140 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 100 770 0 1 {name=l117 lab=dummy}
C {devices/lab_pin.sym} 100 830 0 1 {name=l118 lab=vss}
C {devices/wire_load.sym} 420 800 0 0 {name=CW_a}
C {devices/lab_pin.sym} 420 800 0 1 {name=l119 lab=a}
C {devices/wire_load.sym} 740 800 0 0 {name=CW_s}
C {devices/lab_pin.sym} 740 800 0 1 {name=l120 lab=s}
C {devices/wire_load.sym} 1060 800 0 0 {name=CW_xa}
C {devices/lab_pin.sym} 1060 800 0 1 {name=l121 lab=xa}
C {devices/wire_load.sym} 1380 800 0 0 {name=CW_xb}
C {devices/lab_pin.sym} 1380 800 0 1 {name=l122 lab=xb}
C {devices/wire_load.sym} 1700 800 0 0 {name=CW_ya}
C {devices/lab_pin.sym} 1700 800 0 1 {name=l123 lab=ya}
C {devices/wire_load.sym} 100 960 0 0 {name=CW_yb}
C {devices/lab_pin.sym} 100 960 0 1 {name=l124 lab=yb}
C {devices/wire_load.sym} 420 960 0 0 {name=CW_dummy}
C {devices/lab_pin.sym} 420 960 0 1 {name=l125 lab=dummy}

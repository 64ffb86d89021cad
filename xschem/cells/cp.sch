v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -380 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -360 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -340 0 0 {name=p3 lab=up}
C {devices/ipin.sym} 0 -320 0 0 {name=p4 lab=upb}
C {devices/ipin.sym} 0 -300 0 0 {name=p5 lab=dn}
C {devices/ipin.sym} 0 -280 0 0 {name=p6 lab=dnb}
C {devices/ipin.sym} 0 -260 0 0 {name=p7 lab=ibias}
C {devices/ipin.sym} 0 -240 0 0 {name=p8 lab=t0}
C {devices/ipin.sym} 0 -220 0 0 {name=p9 lab=t1}
C {devices/ipin.sym} 0 -200 0 0 {name=p10 lab=t2}
C {devices/ipin.sym} 0 -180 0 0 {name=p11 lab=t3}
C {devices/ipin.sym} 0 -160 0 0 {name=p12 lab=pre}
C {devices/ipin.sym} 0 -140 0 0 {name=p13 lab=vpre}
C {devices/iopin.sym} 0 -120 0 0 {name=p14 lab=vctrl}
C {devices/pmos_lvt.sym} 200 100 0 0 {name=Np_in_en nfin=4}
T {always on: copies the leg enable} 240 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 70 0 1 {name=l1 lab=in_s}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 220 130 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 220 100 0 1 {name=l4 lab=vdd}
C {devices/pmos_lvt.sym} 540 100 0 0 {name=Np_in_a nfin=2}
T {two in series: a 40 nm channel for the mirrors} 580 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 70 0 1 {name=l5 lab=in_m}
C {devices/lab_pin.sym} 520 100 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 560 130 0 1 {name=l7 lab=in_s}
C {devices/lab_pin.sym} 560 100 0 1 {name=l8 lab=vdd}
C {devices/pmos_lvt.sym} 880 100 0 0 {name=Np_in_b nfin=2}
C {devices/lab_pin.sym} 900 70 0 1 {name=l9 lab=ibias}
C {devices/lab_pin.sym} 860 100 0 0 {name=l10 lab=ibias}
C {devices/lab_pin.sym} 900 130 0 1 {name=l11 lab=in_m}
C {devices/lab_pin.sym} 900 100 0 1 {name=l12 lab=vdd}
C {devices/pmos_lvt.sym} 1220 100 0 0 {name=Np_nb_en nfin=4}
T {always on: copies the leg enable} 1260 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1240 70 0 1 {name=l13 lab=nb_s}
C {devices/lab_pin.sym} 1200 100 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 1240 130 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1240 100 0 1 {name=l16 lab=vdd}
C {devices/pmos_lvt.sym} 1560 100 0 0 {name=Np_nb_a nfin=2}
T {copies ibias into the nMOS diode} 1600 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 70 0 1 {name=l17 lab=nb_m}
C {devices/lab_pin.sym} 1540 100 0 0 {name=l18 lab=ibias}
C {devices/lab_pin.sym} 1580 130 0 1 {name=l19 lab=nb_s}
C {devices/lab_pin.sym} 1580 100 0 1 {name=l20 lab=vdd}
C {devices/pmos_lvt.sym} 1900 100 0 0 {name=Np_nb_b nfin=2}
C {devices/lab_pin.sym} 1920 70 0 1 {name=l21 lab=vbn}
C {devices/lab_pin.sym} 1880 100 0 0 {name=l22 lab=ibias}
C {devices/lab_pin.sym} 1920 130 0 1 {name=l23 lab=nb_m}
C {devices/lab_pin.sym} 1920 100 0 1 {name=l24 lab=vdd}
C {devices/nmos_lvt.sym} 200 300 0 0 {name=Nn_bn_b nfin=2}
T {nMOS diode: 8 uA unit} 240 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 270 0 1 {name=l25 lab=vbn}
C {devices/lab_pin.sym} 180 300 0 0 {name=l26 lab=vbn}
C {devices/lab_pin.sym} 220 330 0 1 {name=l27 lab=bn_m}
C {devices/lab_pin.sym} 220 300 0 1 {name=l28 lab=vss}
C {devices/nmos_lvt.sym} 540 300 0 0 {name=Nn_bn_a nfin=2}
C {devices/lab_pin.sym} 560 270 0 1 {name=l29 lab=bn_m}
C {devices/lab_pin.sym} 520 300 0 0 {name=l30 lab=vbn}
C {devices/lab_pin.sym} 560 330 0 1 {name=l31 lab=bn_s}
C {devices/lab_pin.sym} 560 300 0 1 {name=l32 lab=vss}
C {devices/nmos_lvt.sym} 880 300 0 0 {name=Nn_bn_en nfin=4}
T {always on: copies the leg enable} 920 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 270 0 1 {name=l33 lab=bn_s}
C {devices/lab_pin.sym} 860 300 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 900 330 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 900 300 0 1 {name=l36 lab=vss}
C {devices/pmos_lvt.sym} 1220 300 0 0 {name=Np_bp_a nfin=2}
T {pMOS diode: 8 uA unit, no enable copy, as the base leg} 1260 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1240 270 0 1 {name=l37 lab=bp_m}
C {devices/lab_pin.sym} 1200 300 0 0 {name=l38 lab=vbp}
C {devices/lab_pin.sym} 1240 330 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1240 300 0 1 {name=l40 lab=vdd}
C {devices/pmos_lvt.sym} 1560 300 0 0 {name=Np_bp_b nfin=2}
C {devices/lab_pin.sym} 1580 270 0 1 {name=l41 lab=vbp}
C {devices/lab_pin.sym} 1540 300 0 0 {name=l42 lab=vbp}
C {devices/lab_pin.sym} 1580 330 0 1 {name=l43 lab=bp_m}
C {devices/lab_pin.sym} 1580 300 0 1 {name=l44 lab=vdd}
C {devices/nmos_lvt.sym} 1900 300 0 0 {name=Nn_base_b nfin=2}
T {sinks the unit from the pMOS diode} 1940 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1920 270 0 1 {name=l45 lab=vbp}
C {devices/lab_pin.sym} 1880 300 0 0 {name=l46 lab=vbn}
C {devices/lab_pin.sym} 1920 330 0 1 {name=l47 lab=base_m}
C {devices/lab_pin.sym} 1920 300 0 1 {name=l48 lab=vss}
C {devices/nmos_lvt.sym} 200 500 0 0 {name=Nn_base_a nfin=2}
C {devices/lab_pin.sym} 220 470 0 1 {name=l49 lab=base_m}
C {devices/lab_pin.sym} 180 500 0 0 {name=l50 lab=vbn}
C {devices/lab_pin.sym} 220 530 0 1 {name=l51 lab=base_s}
C {devices/lab_pin.sym} 220 500 0 1 {name=l52 lab=vss}
C {devices/nmos_lvt.sym} 540 500 0 0 {name=Nn_base_en nfin=4}
T {always on: copies the leg enable} 580 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 470 0 1 {name=l53 lab=base_s}
C {devices/lab_pin.sym} 520 500 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 560 530 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 560 500 0 1 {name=l56 lab=vss}
C {devices/cap.sym} 880 500 0 0 {name=Cvbp value=100f}
T {slows the balance loop below one pulse} 920 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 880 470 0 1 {name=l57 lab=vbp}
C {devices/lab_pin.sym} 880 530 0 1 {name=l58 lab=vdd}
C {devices/nmos_lvt.sym} 1220 500 0 0 {name=Nn_ota_tail nfin=2}
T {balance amplifier, nMOS input half for low vctrl} 1260 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1240 470 0 1 {name=l59 lab=ntail}
C {devices/lab_pin.sym} 1200 500 0 0 {name=l60 lab=vbn}
C {devices/lab_pin.sym} 1240 530 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1240 500 0 1 {name=l62 lab=vss}
C {devices/nmos_lvt.sym} 1560 500 0 0 {name=Nn_ota_dum nfin=16}
T {16 fins: low offset} 1600 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 470 0 1 {name=l63 lab=nl1}
C {devices/lab_pin.sym} 1540 500 0 0 {name=l64 lab=vdum}
C {devices/lab_pin.sym} 1580 530 0 1 {name=l65 lab=ntail}
C {devices/lab_pin.sym} 1580 500 0 1 {name=l66 lab=vss}
C {devices/nmos_lvt.sym} 1900 500 0 0 {name=Nn_ota_ctl nfin=16}
C {devices/lab_pin.sym} 1920 470 0 1 {name=l67 lab=nl2}
C {devices/lab_pin.sym} 1880 500 0 0 {name=l68 lab=vctrl}
C {devices/lab_pin.sym} 1920 530 0 1 {name=l69 lab=ntail}
C {devices/lab_pin.sym} 1920 500 0 1 {name=l70 lab=vss}
C {devices/pmos_lvt.sym} 200 700 0 0 {name=Np_ota_l1 nfin=8}
C {devices/lab_pin.sym} 220 670 0 1 {name=l71 lab=nl1}
C {devices/lab_pin.sym} 180 700 0 0 {name=l72 lab=nl1}
C {devices/lab_pin.sym} 220 730 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 220 700 0 1 {name=l74 lab=vdd}
C {devices/pmos_lvt.sym} 540 700 0 0 {name=Np_ota_l2 nfin=8}
C {devices/lab_pin.sym} 560 670 0 1 {name=l75 lab=nl2}
C {devices/lab_pin.sym} 520 700 0 0 {name=l76 lab=nl2}
C {devices/lab_pin.sym} 560 730 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 560 700 0 1 {name=l78 lab=vdd}
C {devices/pmos_lvt.sym} 880 700 0 0 {name=Np_ota_m1 nfin=8}
C {devices/lab_pin.sym} 900 670 0 1 {name=l79 lab=vbp}
C {devices/lab_pin.sym} 860 700 0 0 {name=l80 lab=nl1}
C {devices/lab_pin.sym} 900 730 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 900 700 0 1 {name=l82 lab=vdd}
C {devices/pmos_lvt.sym} 1220 700 0 0 {name=Np_ota_m2 nfin=8}
C {devices/lab_pin.sym} 1240 670 0 1 {name=l83 lab=nx2}
C {devices/lab_pin.sym} 1200 700 0 0 {name=l84 lab=nl2}
C {devices/lab_pin.sym} 1240 730 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1240 700 0 1 {name=l86 lab=vdd}
C {devices/nmos_lvt.sym} 1560 700 0 0 {name=Nn_ota_x2 nfin=2}
C {devices/lab_pin.sym} 1580 670 0 1 {name=l87 lab=nx2}
C {devices/lab_pin.sym} 1540 700 0 0 {name=l88 lab=nx2}
C {devices/lab_pin.sym} 1580 730 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 1580 700 0 1 {name=l90 lab=vss}
C {devices/nmos_lvt.sym} 1900 700 0 0 {name=Nn_ota_c2 nfin=2}
C {devices/lab_pin.sym} 1920 670 0 1 {name=l91 lab=vbp}
C {devices/lab_pin.sym} 1880 700 0 0 {name=l92 lab=nx2}
C {devices/lab_pin.sym} 1920 730 0 1 {name=l93 lab=vss}
C {devices/lab_pin.sym} 1920 700 0 1 {name=l94 lab=vss}
C {devices/pmos_lvt.sym} 200 900 0 0 {name=Np_ota_tail nfin=2}
T {pMOS input half for high vctrl} 240 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 870 0 1 {name=l95 lab=ptail}
C {devices/lab_pin.sym} 180 900 0 0 {name=l96 lab=ibias}
C {devices/lab_pin.sym} 220 930 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 220 900 0 1 {name=l98 lab=vdd}
C {devices/pmos_lvt.sym} 540 900 0 0 {name=Np_ota_dum nfin=16}
C {devices/lab_pin.sym} 560 870 0 1 {name=l99 lab=pl1}
C {devices/lab_pin.sym} 520 900 0 0 {name=l100 lab=vdum}
C {devices/lab_pin.sym} 560 930 0 1 {name=l101 lab=ptail}
C {devices/lab_pin.sym} 560 900 0 1 {name=l102 lab=vdd}
C {devices/pmos_lvt.sym} 880 900 0 0 {name=Np_ota_ctl nfin=16}
C {devices/lab_pin.sym} 900 870 0 1 {name=l103 lab=pl2}
C {devices/lab_pin.sym} 860 900 0 0 {name=l104 lab=vctrl}
C {devices/lab_pin.sym} 900 930 0 1 {name=l105 lab=ptail}
C {devices/lab_pin.sym} 900 900 0 1 {name=l106 lab=vdd}
C {devices/nmos_lvt.sym} 1220 900 0 0 {name=Nn_ota_l1 nfin=8}
C {devices/lab_pin.sym} 1240 870 0 1 {name=l107 lab=pl1}
C {devices/lab_pin.sym} 1200 900 0 0 {name=l108 lab=pl1}
C {devices/lab_pin.sym} 1240 930 0 1 {name=l109 lab=vss}
C {devices/lab_pin.sym} 1240 900 0 1 {name=l110 lab=vss}
C {devices/nmos_lvt.sym} 1560 900 0 0 {name=Nn_ota_l2 nfin=8}
C {devices/lab_pin.sym} 1580 870 0 1 {name=l111 lab=pl2}
C {devices/lab_pin.sym} 1540 900 0 0 {name=l112 lab=pl2}
C {devices/lab_pin.sym} 1580 930 0 1 {name=l113 lab=vss}
C {devices/lab_pin.sym} 1580 900 0 1 {name=l114 lab=vss}
C {devices/nmos_lvt.sym} 1900 900 0 0 {name=Nn_ota_c1 nfin=8}
C {devices/lab_pin.sym} 1920 870 0 1 {name=l115 lab=vbp}
C {devices/lab_pin.sym} 1880 900 0 0 {name=l116 lab=pl1}
C {devices/lab_pin.sym} 1920 930 0 1 {name=l117 lab=vss}
C {devices/lab_pin.sym} 1920 900 0 1 {name=l118 lab=vss}
C {devices/nmos_lvt.sym} 200 1100 0 0 {name=Nn_ota_q2 nfin=8}
C {devices/lab_pin.sym} 220 1070 0 1 {name=l119 lab=px2}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l120 lab=pl2}
C {devices/lab_pin.sym} 220 1130 0 1 {name=l121 lab=vss}
C {devices/lab_pin.sym} 220 1100 0 1 {name=l122 lab=vss}
C {devices/pmos_lvt.sym} 540 1100 0 0 {name=Np_ota_x2 nfin=2}
C {devices/lab_pin.sym} 560 1070 0 1 {name=l123 lab=px2}
C {devices/lab_pin.sym} 520 1100 0 0 {name=l124 lab=px2}
C {devices/lab_pin.sym} 560 1130 0 1 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 560 1100 0 1 {name=l126 lab=vdd}
C {devices/pmos_lvt.sym} 880 1100 0 0 {name=Np_ota_p2 nfin=2}
C {devices/lab_pin.sym} 900 1070 0 1 {name=l127 lab=vbp}
C {devices/lab_pin.sym} 860 1100 0 0 {name=l128 lab=px2}
C {devices/lab_pin.sym} 900 1130 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 900 1100 0 1 {name=l130 lab=vdd}
C {devices/cap.sym} 1220 1100 0 0 {name=Cdum value=200f}
T {dummy node: follows vctrl through the amplifier} 1260 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l131 lab=vdum}
C {devices/lab_pin.sym} 1220 1130 0 1 {name=l132 lab=vss}
C {devices/pmos_lvt.sym} 1560 1100 0 0 {name=Np_t0 nfin=1}
T {trim bit inverters for the pMOS enables} 1600 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 1070 0 1 {name=l133 lab=t0b}
C {devices/lab_pin.sym} 1540 1100 0 0 {name=l134 lab=t0}
C {devices/lab_pin.sym} 1580 1130 0 1 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 1580 1100 0 1 {name=l136 lab=vdd}
C {devices/nmos_lvt.sym} 1900 1100 0 0 {name=Nn_t0 nfin=1}
C {devices/lab_pin.sym} 1920 1070 0 1 {name=l137 lab=t0b}
C {devices/lab_pin.sym} 1880 1100 0 0 {name=l138 lab=t0}
C {devices/lab_pin.sym} 1920 1130 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 1920 1100 0 1 {name=l140 lab=vss}
C {devices/pmos_lvt.sym} 200 1300 0 0 {name=Np_t1 nfin=1}
C {devices/lab_pin.sym} 220 1270 0 1 {name=l141 lab=t1b}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l142 lab=t1}
C {devices/lab_pin.sym} 220 1330 0 1 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 220 1300 0 1 {name=l144 lab=vdd}
C {devices/nmos_lvt.sym} 540 1300 0 0 {name=Nn_t1 nfin=1}
C {devices/lab_pin.sym} 560 1270 0 1 {name=l145 lab=t1b}
C {devices/lab_pin.sym} 520 1300 0 0 {name=l146 lab=t1}
C {devices/lab_pin.sym} 560 1330 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 560 1300 0 1 {name=l148 lab=vss}
C {devices/pmos_lvt.sym} 880 1300 0 0 {name=Np_t2 nfin=1}
C {devices/lab_pin.sym} 900 1270 0 1 {name=l149 lab=t2b}
C {devices/lab_pin.sym} 860 1300 0 0 {name=l150 lab=t2}
C {devices/lab_pin.sym} 900 1330 0 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 900 1300 0 1 {name=l152 lab=vdd}
C {devices/nmos_lvt.sym} 1220 1300 0 0 {name=Nn_t2 nfin=1}
C {devices/lab_pin.sym} 1240 1270 0 1 {name=l153 lab=t2b}
C {devices/lab_pin.sym} 1200 1300 0 0 {name=l154 lab=t2}
C {devices/lab_pin.sym} 1240 1330 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 1240 1300 0 1 {name=l156 lab=vss}
C {devices/pmos_lvt.sym} 1560 1300 0 0 {name=Np_t3 nfin=1}
C {devices/lab_pin.sym} 1580 1270 0 1 {name=l157 lab=t3b}
C {devices/lab_pin.sym} 1540 1300 0 0 {name=l158 lab=t3}
C {devices/lab_pin.sym} 1580 1330 0 1 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 1580 1300 0 1 {name=l160 lab=vdd}
C {devices/nmos_lvt.sym} 1900 1300 0 0 {name=Nn_t3 nfin=1}
C {devices/lab_pin.sym} 1920 1270 0 1 {name=l161 lab=t3b}
C {devices/lab_pin.sym} 1880 1300 0 0 {name=l162 lab=t3}
C {devices/lab_pin.sym} 1920 1330 0 1 {name=l163 lab=vss}
C {devices/lab_pin.sym} 1920 1300 0 1 {name=l164 lab=vss}
C {devices/pmos_lvt.sym} 200 1500 0 0 {name=Np_u_a nfin=2}
T {base leg, 8 uA at every code: no enable, for headroom at vdd - 0.2 V} 240 1540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 1470 0 1 {name=l165 lab=pu_m}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l166 lab=vbp}
C {devices/lab_pin.sym} 220 1530 0 1 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 220 1500 0 1 {name=l168 lab=vdd}
C {devices/pmos_lvt.sym} 540 1500 0 0 {name=Np_u_b nfin=2}
C {devices/lab_pin.sym} 560 1470 0 1 {name=l169 lab=su}
C {devices/lab_pin.sym} 520 1500 0 0 {name=l170 lab=vbp}
C {devices/lab_pin.sym} 560 1530 0 1 {name=l171 lab=pu_m}
C {devices/lab_pin.sym} 560 1500 0 1 {name=l172 lab=vdd}
C {devices/nmos_lvt.sym} 880 1500 0 0 {name=Nn_d_b nfin=2}
C {devices/lab_pin.sym} 900 1470 0 1 {name=l173 lab=sd}
C {devices/lab_pin.sym} 860 1500 0 0 {name=l174 lab=vbn}
C {devices/lab_pin.sym} 900 1530 0 1 {name=l175 lab=nd_m}
C {devices/lab_pin.sym} 900 1500 0 1 {name=l176 lab=vss}
C {devices/nmos_lvt.sym} 1220 1500 0 0 {name=Nn_d_a nfin=2}
C {devices/lab_pin.sym} 1240 1470 0 1 {name=l177 lab=nd_m}
C {devices/lab_pin.sym} 1200 1500 0 0 {name=l178 lab=vbn}
C {devices/lab_pin.sym} 1240 1530 0 1 {name=l179 lab=nd_s}
C {devices/lab_pin.sym} 1240 1500 0 1 {name=l180 lab=vss}
C {devices/nmos_lvt.sym} 1560 1500 0 0 {name=Nn_d_en nfin=4}
C {devices/lab_pin.sym} 1580 1470 0 1 {name=l181 lab=nd_s}
C {devices/lab_pin.sym} 1540 1500 0 0 {name=l182 lab=vdd}
C {devices/lab_pin.sym} 1580 1530 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 1580 1500 0 1 {name=l184 lab=vss}
C {devices/nmos_lvt.sym} 1900 1500 0 0 {name=Nn_up nfin=1}
T {1+1 switches of the base leg alone: least charge at the lowest code} 1940 1540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1920 1470 0 1 {name=l185 lab=vctrl}
C {devices/lab_pin.sym} 1880 1500 0 0 {name=l186 lab=up}
C {devices/lab_pin.sym} 1920 1530 0 1 {name=l187 lab=su}
C {devices/lab_pin.sym} 1920 1500 0 1 {name=l188 lab=vss}
C {devices/pmos_lvt.sym} 200 1700 0 0 {name=Np_up nfin=1}
C {devices/lab_pin.sym} 220 1670 0 1 {name=l189 lab=vctrl}
C {devices/lab_pin.sym} 180 1700 0 0 {name=l190 lab=upb}
C {devices/lab_pin.sym} 220 1730 0 1 {name=l191 lab=su}
C {devices/lab_pin.sym} 220 1700 0 1 {name=l192 lab=vdd}
C {devices/nmos_lvt.sym} 540 1700 0 0 {name=Nn_up_dum nfin=1}
T {dummy side: the leg's current goes to vdum between pulses} 580 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 1670 0 1 {name=l193 lab=vdum}
C {devices/lab_pin.sym} 520 1700 0 0 {name=l194 lab=upb}
C {devices/lab_pin.sym} 560 1730 0 1 {name=l195 lab=su}
C {devices/lab_pin.sym} 560 1700 0 1 {name=l196 lab=vss}
C {devices/pmos_lvt.sym} 880 1700 0 0 {name=Np_up_dum nfin=1}
C {devices/lab_pin.sym} 900 1670 0 1 {name=l197 lab=vdum}
C {devices/lab_pin.sym} 860 1700 0 0 {name=l198 lab=up}
C {devices/lab_pin.sym} 900 1730 0 1 {name=l199 lab=su}
C {devices/lab_pin.sym} 900 1700 0 1 {name=l200 lab=vdd}
C {devices/nmos_lvt.sym} 1220 1700 0 0 {name=Nn_dn nfin=1}
C {devices/lab_pin.sym} 1240 1670 0 1 {name=l201 lab=vctrl}
C {devices/lab_pin.sym} 1200 1700 0 0 {name=l202 lab=dn}
C {devices/lab_pin.sym} 1240 1730 0 1 {name=l203 lab=sd}
C {devices/lab_pin.sym} 1240 1700 0 1 {name=l204 lab=vss}
C {devices/pmos_lvt.sym} 1560 1700 0 0 {name=Np_dn nfin=1}
C {devices/lab_pin.sym} 1580 1670 0 1 {name=l205 lab=vctrl}
C {devices/lab_pin.sym} 1540 1700 0 0 {name=l206 lab=dnb}
C {devices/lab_pin.sym} 1580 1730 0 1 {name=l207 lab=sd}
C {devices/lab_pin.sym} 1580 1700 0 1 {name=l208 lab=vdd}
C {devices/nmos_lvt.sym} 1900 1700 0 0 {name=Nn_dn_dum nfin=1}
C {devices/lab_pin.sym} 1920 1670 0 1 {name=l209 lab=vdum}
C {devices/lab_pin.sym} 1880 1700 0 0 {name=l210 lab=dnb}
C {devices/lab_pin.sym} 1920 1730 0 1 {name=l211 lab=sd}
C {devices/lab_pin.sym} 1920 1700 0 1 {name=l212 lab=vss}
C {devices/pmos_lvt.sym} 200 1900 0 0 {name=Np_dn_dum nfin=1}
C {devices/lab_pin.sym} 220 1870 0 1 {name=l213 lab=vdum}
C {devices/lab_pin.sym} 180 1900 0 0 {name=l214 lab=dn}
C {devices/lab_pin.sym} 220 1930 0 1 {name=l215 lab=sd}
C {devices/lab_pin.sym} 220 1900 0 1 {name=l216 lab=vdd}
C {devices/pmos_lvt.sym} 540 1900 0 0 {name=Np_w1_en nfin=4}
T {t0: 8 uA more} 580 1940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 1870 0 1 {name=l217 lab=pw1_s}
C {devices/lab_pin.sym} 520 1900 0 0 {name=l218 lab=t0b}
C {devices/lab_pin.sym} 560 1930 0 1 {name=l219 lab=vdd}
C {devices/lab_pin.sym} 560 1900 0 1 {name=l220 lab=vdd}
C {devices/pmos_lvt.sym} 880 1900 0 0 {name=Np_w1_a nfin=2}
C {devices/lab_pin.sym} 900 1870 0 1 {name=l221 lab=pw1_m}
C {devices/lab_pin.sym} 860 1900 0 0 {name=l222 lab=vbp}
C {devices/lab_pin.sym} 900 1930 0 1 {name=l223 lab=pw1_s}
C {devices/lab_pin.sym} 900 1900 0 1 {name=l224 lab=vdd}
C {devices/pmos_lvt.sym} 1220 1900 0 0 {name=Np_w1_b nfin=2}
C {devices/lab_pin.sym} 1240 1870 0 1 {name=l225 lab=swu}
C {devices/lab_pin.sym} 1200 1900 0 0 {name=l226 lab=vbp}
C {devices/lab_pin.sym} 1240 1930 0 1 {name=l227 lab=pw1_m}
C {devices/lab_pin.sym} 1240 1900 0 1 {name=l228 lab=vdd}
C {devices/nmos_lvt.sym} 1560 1900 0 0 {name=Nn_w1_b nfin=2}
C {devices/lab_pin.sym} 1580 1870 0 1 {name=l229 lab=swd}
C {devices/lab_pin.sym} 1540 1900 0 0 {name=l230 lab=vbn}
C {devices/lab_pin.sym} 1580 1930 0 1 {name=l231 lab=nw1_m}
C {devices/lab_pin.sym} 1580 1900 0 1 {name=l232 lab=vss}
C {devices/nmos_lvt.sym} 1900 1900 0 0 {name=Nn_w1_a nfin=2}
C {devices/lab_pin.sym} 1920 1870 0 1 {name=l233 lab=nw1_m}
C {devices/lab_pin.sym} 1880 1900 0 0 {name=l234 lab=vbn}
C {devices/lab_pin.sym} 1920 1930 0 1 {name=l235 lab=nw1_s}
C {devices/lab_pin.sym} 1920 1900 0 1 {name=l236 lab=vss}
C {devices/nmos_lvt.sym} 200 2100 0 0 {name=Nn_w1_en nfin=4}
C {devices/lab_pin.sym} 220 2070 0 1 {name=l237 lab=nw1_s}
C {devices/lab_pin.sym} 180 2100 0 0 {name=l238 lab=t0}
C {devices/lab_pin.sym} 220 2130 0 1 {name=l239 lab=vss}
C {devices/lab_pin.sym} 220 2100 0 1 {name=l240 lab=vss}
C {devices/pmos_lvt.sym} 540 2100 0 0 {name=Np_w2_en nfin=8}
T {t1: 16 uA} 580 2140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 2070 0 1 {name=l241 lab=pw2_s}
C {devices/lab_pin.sym} 520 2100 0 0 {name=l242 lab=t1b}
C {devices/lab_pin.sym} 560 2130 0 1 {name=l243 lab=vdd}
C {devices/lab_pin.sym} 560 2100 0 1 {name=l244 lab=vdd}
C {devices/pmos_lvt.sym} 880 2100 0 0 {name=Np_w2_a nfin=4}
C {devices/lab_pin.sym} 900 2070 0 1 {name=l245 lab=pw2_m}
C {devices/lab_pin.sym} 860 2100 0 0 {name=l246 lab=vbp}
C {devices/lab_pin.sym} 900 2130 0 1 {name=l247 lab=pw2_s}
C {devices/lab_pin.sym} 900 2100 0 1 {name=l248 lab=vdd}
C {devices/pmos_lvt.sym} 1220 2100 0 0 {name=Np_w2_b nfin=4}
C {devices/lab_pin.sym} 1240 2070 0 1 {name=l249 lab=swu}
C {devices/lab_pin.sym} 1200 2100 0 0 {name=l250 lab=vbp}
C {devices/lab_pin.sym} 1240 2130 0 1 {name=l251 lab=pw2_m}
C {devices/lab_pin.sym} 1240 2100 0 1 {name=l252 lab=vdd}
C {devices/nmos_lvt.sym} 1560 2100 0 0 {name=Nn_w2_b nfin=4}
C {devices/lab_pin.sym} 1580 2070 0 1 {name=l253 lab=swd}
C {devices/lab_pin.sym} 1540 2100 0 0 {name=l254 lab=vbn}
C {devices/lab_pin.sym} 1580 2130 0 1 {name=l255 lab=nw2_m}
C {devices/lab_pin.sym} 1580 2100 0 1 {name=l256 lab=vss}
C {devices/nmos_lvt.sym} 1900 2100 0 0 {name=Nn_w2_a nfin=4}
C {devices/lab_pin.sym} 1920 2070 0 1 {name=l257 lab=nw2_m}
C {devices/lab_pin.sym} 1880 2100 0 0 {name=l258 lab=vbn}
C {devices/lab_pin.sym} 1920 2130 0 1 {name=l259 lab=nw2_s}
C {devices/lab_pin.sym} 1920 2100 0 1 {name=l260 lab=vss}
C {devices/nmos_lvt.sym} 200 2300 0 0 {name=Nn_w2_en nfin=8}
C {devices/lab_pin.sym} 220 2270 0 1 {name=l261 lab=nw2_s}
C {devices/lab_pin.sym} 180 2300 0 0 {name=l262 lab=t1}
C {devices/lab_pin.sym} 220 2330 0 1 {name=l263 lab=vss}
C {devices/lab_pin.sym} 220 2300 0 1 {name=l264 lab=vss}
C {devices/pmos_lvt.sym} 540 2300 0 0 {name=Np_w4_en nfin=16}
T {t2: 32 uA} 580 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 2270 0 1 {name=l265 lab=pw4_s}
C {devices/lab_pin.sym} 520 2300 0 0 {name=l266 lab=t2b}
C {devices/lab_pin.sym} 560 2330 0 1 {name=l267 lab=vdd}
C {devices/lab_pin.sym} 560 2300 0 1 {name=l268 lab=vdd}
C {devices/pmos_lvt.sym} 880 2300 0 0 {name=Np_w4_a nfin=8}
C {devices/lab_pin.sym} 900 2270 0 1 {name=l269 lab=pw4_m}
C {devices/lab_pin.sym} 860 2300 0 0 {name=l270 lab=vbp}
C {devices/lab_pin.sym} 900 2330 0 1 {name=l271 lab=pw4_s}
C {devices/lab_pin.sym} 900 2300 0 1 {name=l272 lab=vdd}
C {devices/pmos_lvt.sym} 1220 2300 0 0 {name=Np_w4_b nfin=8}
C {devices/lab_pin.sym} 1240 2270 0 1 {name=l273 lab=swu}
C {devices/lab_pin.sym} 1200 2300 0 0 {name=l274 lab=vbp}
C {devices/lab_pin.sym} 1240 2330 0 1 {name=l275 lab=pw4_m}
C {devices/lab_pin.sym} 1240 2300 0 1 {name=l276 lab=vdd}
C {devices/nmos_lvt.sym} 1560 2300 0 0 {name=Nn_w4_b nfin=8}
C {devices/lab_pin.sym} 1580 2270 0 1 {name=l277 lab=swd}
C {devices/lab_pin.sym} 1540 2300 0 0 {name=l278 lab=vbn}
C {devices/lab_pin.sym} 1580 2330 0 1 {name=l279 lab=nw4_m}
C {devices/lab_pin.sym} 1580 2300 0 1 {name=l280 lab=vss}
C {devices/nmos_lvt.sym} 1900 2300 0 0 {name=Nn_w4_a nfin=8}
C {devices/lab_pin.sym} 1920 2270 0 1 {name=l281 lab=nw4_m}
C {devices/lab_pin.sym} 1880 2300 0 0 {name=l282 lab=vbn}
C {devices/lab_pin.sym} 1920 2330 0 1 {name=l283 lab=nw4_s}
C {devices/lab_pin.sym} 1920 2300 0 1 {name=l284 lab=vss}
C {devices/nmos_lvt.sym} 200 2500 0 0 {name=Nn_w4_en nfin=16}
C {devices/lab_pin.sym} 220 2470 0 1 {name=l285 lab=nw4_s}
C {devices/lab_pin.sym} 180 2500 0 0 {name=l286 lab=t2}
C {devices/lab_pin.sym} 220 2530 0 1 {name=l287 lab=vss}
C {devices/lab_pin.sym} 220 2500 0 1 {name=l288 lab=vss}
C {devices/pmos_lvt.sym} 540 2500 0 0 {name=Np_w8_en nfin=32}
T {t3: 64 uA} 580 2540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 2470 0 1 {name=l289 lab=pw8_s}
C {devices/lab_pin.sym} 520 2500 0 0 {name=l290 lab=t3b}
C {devices/lab_pin.sym} 560 2530 0 1 {name=l291 lab=vdd}
C {devices/lab_pin.sym} 560 2500 0 1 {name=l292 lab=vdd}
C {devices/pmos_lvt.sym} 880 2500 0 0 {name=Np_w8_a nfin=16}
C {devices/lab_pin.sym} 900 2470 0 1 {name=l293 lab=pw8_m}
C {devices/lab_pin.sym} 860 2500 0 0 {name=l294 lab=vbp}
C {devices/lab_pin.sym} 900 2530 0 1 {name=l295 lab=pw8_s}
C {devices/lab_pin.sym} 900 2500 0 1 {name=l296 lab=vdd}
C {devices/pmos_lvt.sym} 1220 2500 0 0 {name=Np_w8_b nfin=16}
C {devices/lab_pin.sym} 1240 2470 0 1 {name=l297 lab=swu}
C {devices/lab_pin.sym} 1200 2500 0 0 {name=l298 lab=vbp}
C {devices/lab_pin.sym} 1240 2530 0 1 {name=l299 lab=pw8_m}
C {devices/lab_pin.sym} 1240 2500 0 1 {name=l300 lab=vdd}
C {devices/nmos_lvt.sym} 1560 2500 0 0 {name=Nn_w8_b nfin=16}
C {devices/lab_pin.sym} 1580 2470 0 1 {name=l301 lab=swd}
C {devices/lab_pin.sym} 1540 2500 0 0 {name=l302 lab=vbn}
C {devices/lab_pin.sym} 1580 2530 0 1 {name=l303 lab=nw8_m}
C {devices/lab_pin.sym} 1580 2500 0 1 {name=l304 lab=vss}
C {devices/nmos_lvt.sym} 1900 2500 0 0 {name=Nn_w8_a nfin=16}
C {devices/lab_pin.sym} 1920 2470 0 1 {name=l305 lab=nw8_m}
C {devices/lab_pin.sym} 1880 2500 0 0 {name=l306 lab=vbn}
C {devices/lab_pin.sym} 1920 2530 0 1 {name=l307 lab=nw8_s}
C {devices/lab_pin.sym} 1920 2500 0 1 {name=l308 lab=vss}
C {devices/nmos_lvt.sym} 200 2700 0 0 {name=Nn_w8_en nfin=32}
C {devices/lab_pin.sym} 220 2670 0 1 {name=l309 lab=nw8_s}
C {devices/lab_pin.sym} 180 2700 0 0 {name=l310 lab=t3}
C {devices/lab_pin.sym} 220 2730 0 1 {name=l311 lab=vss}
C {devices/lab_pin.sym} 220 2700 0 1 {name=l312 lab=vss}
C {devices/pmos_lvt.sym} 540 2700 0 0 {name=Np_any_a nfin=1}
T {NAND4: some trimmed leg is on} 580 2740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 2670 0 1 {name=l313 lab=any}
C {devices/lab_pin.sym} 520 2700 0 0 {name=l314 lab=t0b}
C {devices/lab_pin.sym} 560 2730 0 1 {name=l315 lab=vdd}
C {devices/lab_pin.sym} 560 2700 0 1 {name=l316 lab=vdd}
C {devices/pmos_lvt.sym} 880 2700 0 0 {name=Np_any_b nfin=1}
C {devices/lab_pin.sym} 900 2670 0 1 {name=l317 lab=any}
C {devices/lab_pin.sym} 860 2700 0 0 {name=l318 lab=t1b}
C {devices/lab_pin.sym} 900 2730 0 1 {name=l319 lab=vdd}
C {devices/lab_pin.sym} 900 2700 0 1 {name=l320 lab=vdd}
C {devices/pmos_lvt.sym} 1220 2700 0 0 {name=Np_any_c nfin=1}
C {devices/lab_pin.sym} 1240 2670 0 1 {name=l321 lab=any}
C {devices/lab_pin.sym} 1200 2700 0 0 {name=l322 lab=t2b}
C {devices/lab_pin.sym} 1240 2730 0 1 {name=l323 lab=vdd}
C {devices/lab_pin.sym} 1240 2700 0 1 {name=l324 lab=vdd}
C {devices/pmos_lvt.sym} 1560 2700 0 0 {name=Np_any_d nfin=1}
C {devices/lab_pin.sym} 1580 2670 0 1 {name=l325 lab=any}
C {devices/lab_pin.sym} 1540 2700 0 0 {name=l326 lab=t3b}
C {devices/lab_pin.sym} 1580 2730 0 1 {name=l327 lab=vdd}
C {devices/lab_pin.sym} 1580 2700 0 1 {name=l328 lab=vdd}
C {devices/nmos_lvt.sym} 1900 2700 0 0 {name=Nn_any_a nfin=1}
C {devices/lab_pin.sym} 1920 2670 0 1 {name=l329 lab=any}
C {devices/lab_pin.sym} 1880 2700 0 0 {name=l330 lab=t0b}
C {devices/lab_pin.sym} 1920 2730 0 1 {name=l331 lab=any_m1}
C {devices/lab_pin.sym} 1920 2700 0 1 {name=l332 lab=vss}
C {devices/nmos_lvt.sym} 200 2900 0 0 {name=Nn_any_b nfin=1}
C {devices/lab_pin.sym} 220 2870 0 1 {name=l333 lab=any_m1}
C {devices/lab_pin.sym} 180 2900 0 0 {name=l334 lab=t1b}
C {devices/lab_pin.sym} 220 2930 0 1 {name=l335 lab=any_m2}
C {devices/lab_pin.sym} 220 2900 0 1 {name=l336 lab=vss}
C {devices/nmos_lvt.sym} 540 2900 0 0 {name=Nn_any_c nfin=1}
C {devices/lab_pin.sym} 560 2870 0 1 {name=l337 lab=any_m2}
C {devices/lab_pin.sym} 520 2900 0 0 {name=l338 lab=t2b}
C {devices/lab_pin.sym} 560 2930 0 1 {name=l339 lab=any_m3}
C {devices/lab_pin.sym} 560 2900 0 1 {name=l340 lab=vss}
C {devices/nmos_lvt.sym} 880 2900 0 0 {name=Nn_any_d nfin=1}
C {devices/lab_pin.sym} 900 2870 0 1 {name=l341 lab=any_m3}
C {devices/lab_pin.sym} 860 2900 0 0 {name=l342 lab=t3b}
C {devices/lab_pin.sym} 900 2930 0 1 {name=l343 lab=vss}
C {devices/lab_pin.sym} 900 2900 0 1 {name=l344 lab=vss}
C {devices/pmos_lvt.sym} 1220 2900 0 0 {name=Np_anyb nfin=1}
C {devices/lab_pin.sym} 1240 2870 0 1 {name=l345 lab=anyb}
C {devices/lab_pin.sym} 1200 2900 0 0 {name=l346 lab=any}
C {devices/lab_pin.sym} 1240 2930 0 1 {name=l347 lab=vdd}
C {devices/lab_pin.sym} 1240 2900 0 1 {name=l348 lab=vdd}
C {devices/nmos_lvt.sym} 1560 2900 0 0 {name=Nn_anyb nfin=1}
C {devices/lab_pin.sym} 1580 2870 0 1 {name=l349 lab=anyb}
C {devices/lab_pin.sym} 1540 2900 0 0 {name=l350 lab=any}
C {devices/lab_pin.sym} 1580 2930 0 1 {name=l351 lab=vss}
C {devices/lab_pin.sym} 1580 2900 0 1 {name=l352 lab=vss}
C {devices/pmos_lvt.sym} 1900 2900 0 0 {name=Np_wup_a nfin=4}
T {NOR2: shared switches stay still at code 0, so they inject nothing} 1940 2940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1920 2870 0 1 {name=l353 lab=wup_m}
C {devices/lab_pin.sym} 1880 2900 0 0 {name=l354 lab=upb}
C {devices/lab_pin.sym} 1920 2930 0 1 {name=l355 lab=vdd}
C {devices/lab_pin.sym} 1920 2900 0 1 {name=l356 lab=vdd}
C {devices/pmos_lvt.sym} 200 3100 0 0 {name=Np_wup_b nfin=4}
C {devices/lab_pin.sym} 220 3070 0 1 {name=l357 lab=wup}
C {devices/lab_pin.sym} 180 3100 0 0 {name=l358 lab=anyb}
C {devices/lab_pin.sym} 220 3130 0 1 {name=l359 lab=wup_m}
C {devices/lab_pin.sym} 220 3100 0 1 {name=l360 lab=vdd}
C {devices/nmos_lvt.sym} 540 3100 0 0 {name=Nn_wup_a nfin=4}
C {devices/lab_pin.sym} 560 3070 0 1 {name=l361 lab=wup}
C {devices/lab_pin.sym} 520 3100 0 0 {name=l362 lab=upb}
C {devices/lab_pin.sym} 560 3130 0 1 {name=l363 lab=vss}
C {devices/lab_pin.sym} 560 3100 0 1 {name=l364 lab=vss}
C {devices/nmos_lvt.sym} 880 3100 0 0 {name=Nn_wup_b nfin=4}
C {devices/lab_pin.sym} 900 3070 0 1 {name=l365 lab=wup}
C {devices/lab_pin.sym} 860 3100 0 0 {name=l366 lab=anyb}
C {devices/lab_pin.sym} 900 3130 0 1 {name=l367 lab=vss}
C {devices/lab_pin.sym} 900 3100 0 1 {name=l368 lab=vss}
C {devices/pmos_lvt.sym} 1220 3100 0 0 {name=Np_wupb_a nfin=4}
T {NAND2: the complement, one gate from up as wup is} 1260 3140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1240 3070 0 1 {name=l369 lab=wupb}
C {devices/lab_pin.sym} 1200 3100 0 0 {name=l370 lab=up}
C {devices/lab_pin.sym} 1240 3130 0 1 {name=l371 lab=vdd}
C {devices/lab_pin.sym} 1240 3100 0 1 {name=l372 lab=vdd}
C {devices/pmos_lvt.sym} 1560 3100 0 0 {name=Np_wupb_b nfin=4}
C {devices/lab_pin.sym} 1580 3070 0 1 {name=l373 lab=wupb}
C {devices/lab_pin.sym} 1540 3100 0 0 {name=l374 lab=any}
C {devices/lab_pin.sym} 1580 3130 0 1 {name=l375 lab=vdd}
C {devices/lab_pin.sym} 1580 3100 0 1 {name=l376 lab=vdd}
C {devices/nmos_lvt.sym} 1900 3100 0 0 {name=Nn_wupb_a nfin=4}
C {devices/lab_pin.sym} 1920 3070 0 1 {name=l377 lab=wupb}
C {devices/lab_pin.sym} 1880 3100 0 0 {name=l378 lab=up}
C {devices/lab_pin.sym} 1920 3130 0 1 {name=l379 lab=wupb_m}
C {devices/lab_pin.sym} 1920 3100 0 1 {name=l380 lab=vss}
C {devices/nmos_lvt.sym} 200 3300 0 0 {name=Nn_wupb_b nfin=4}
C {devices/lab_pin.sym} 220 3270 0 1 {name=l381 lab=wupb_m}
C {devices/lab_pin.sym} 180 3300 0 0 {name=l382 lab=any}
C {devices/lab_pin.sym} 220 3330 0 1 {name=l383 lab=vss}
C {devices/lab_pin.sym} 220 3300 0 1 {name=l384 lab=vss}
C {devices/pmos_lvt.sym} 540 3300 0 0 {name=Np_wdn_a nfin=4}
T {same for the down switches} 580 3340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 3270 0 1 {name=l385 lab=wdn_m}
C {devices/lab_pin.sym} 520 3300 0 0 {name=l386 lab=dnb}
C {devices/lab_pin.sym} 560 3330 0 1 {name=l387 lab=vdd}
C {devices/lab_pin.sym} 560 3300 0 1 {name=l388 lab=vdd}
C {devices/pmos_lvt.sym} 880 3300 0 0 {name=Np_wdn_b nfin=4}
C {devices/lab_pin.sym} 900 3270 0 1 {name=l389 lab=wdn}
C {devices/lab_pin.sym} 860 3300 0 0 {name=l390 lab=anyb}
C {devices/lab_pin.sym} 900 3330 0 1 {name=l391 lab=wdn_m}
C {devices/lab_pin.sym} 900 3300 0 1 {name=l392 lab=vdd}
C {devices/nmos_lvt.sym} 1220 3300 0 0 {name=Nn_wdn_a nfin=4}
C {devices/lab_pin.sym} 1240 3270 0 1 {name=l393 lab=wdn}
C {devices/lab_pin.sym} 1200 3300 0 0 {name=l394 lab=dnb}
C {devices/lab_pin.sym} 1240 3330 0 1 {name=l395 lab=vss}
C {devices/lab_pin.sym} 1240 3300 0 1 {name=l396 lab=vss}
C {devices/nmos_lvt.sym} 1560 3300 0 0 {name=Nn_wdn_b nfin=4}
C {devices/lab_pin.sym} 1580 3270 0 1 {name=l397 lab=wdn}
C {devices/lab_pin.sym} 1540 3300 0 0 {name=l398 lab=anyb}
C {devices/lab_pin.sym} 1580 3330 0 1 {name=l399 lab=vss}
C {devices/lab_pin.sym} 1580 3300 0 1 {name=l400 lab=vss}
C {devices/pmos_lvt.sym} 1900 3300 0 0 {name=Np_wdnb_a nfin=4}
C {devices/lab_pin.sym} 1920 3270 0 1 {name=l401 lab=wdnb}
C {devices/lab_pin.sym} 1880 3300 0 0 {name=l402 lab=dn}
C {devices/lab_pin.sym} 1920 3330 0 1 {name=l403 lab=vdd}
C {devices/lab_pin.sym} 1920 3300 0 1 {name=l404 lab=vdd}
C {devices/pmos_lvt.sym} 200 3500 0 0 {name=Np_wdnb_b nfin=4}
C {devices/lab_pin.sym} 220 3470 0 1 {name=l405 lab=wdnb}
C {devices/lab_pin.sym} 180 3500 0 0 {name=l406 lab=any}
C {devices/lab_pin.sym} 220 3530 0 1 {name=l407 lab=vdd}
C {devices/lab_pin.sym} 220 3500 0 1 {name=l408 lab=vdd}
C {devices/nmos_lvt.sym} 540 3500 0 0 {name=Nn_wdnb_a nfin=4}
C {devices/lab_pin.sym} 560 3470 0 1 {name=l409 lab=wdnb}
C {devices/lab_pin.sym} 520 3500 0 0 {name=l410 lab=dn}
C {devices/lab_pin.sym} 560 3530 0 1 {name=l411 lab=wdnb_m}
C {devices/lab_pin.sym} 560 3500 0 1 {name=l412 lab=vss}
C {devices/nmos_lvt.sym} 880 3500 0 0 {name=Nn_wdnb_b nfin=4}
C {devices/lab_pin.sym} 900 3470 0 1 {name=l413 lab=wdnb_m}
C {devices/lab_pin.sym} 860 3500 0 0 {name=l414 lab=any}
C {devices/lab_pin.sym} 900 3530 0 1 {name=l415 lab=vss}
C {devices/lab_pin.sym} 900 3500 0 1 {name=l416 lab=vss}
C {devices/nmos_lvt.sym} 1220 3500 0 0 {name=Nn_wup nfin=8}
T {8+8 switches shared by the trimmed legs, up to 120 uA} 1260 3540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1240 3470 0 1 {name=l417 lab=vctrl}
C {devices/lab_pin.sym} 1200 3500 0 0 {name=l418 lab=wup}
C {devices/lab_pin.sym} 1240 3530 0 1 {name=l419 lab=swu}
C {devices/lab_pin.sym} 1240 3500 0 1 {name=l420 lab=vss}
C {devices/pmos_lvt.sym} 1560 3500 0 0 {name=Np_wup nfin=8}
C {devices/lab_pin.sym} 1580 3470 0 1 {name=l421 lab=vctrl}
C {devices/lab_pin.sym} 1540 3500 0 0 {name=l422 lab=wupb}
C {devices/lab_pin.sym} 1580 3530 0 1 {name=l423 lab=swu}
C {devices/lab_pin.sym} 1580 3500 0 1 {name=l424 lab=vdd}
C {devices/nmos_lvt.sym} 1900 3500 0 0 {name=Nn_wup_dum nfin=8}
C {devices/lab_pin.sym} 1920 3470 0 1 {name=l425 lab=vdum}
C {devices/lab_pin.sym} 1880 3500 0 0 {name=l426 lab=wupb}
C {devices/lab_pin.sym} 1920 3530 0 1 {name=l427 lab=swu}
C {devices/lab_pin.sym} 1920 3500 0 1 {name=l428 lab=vss}
C {devices/pmos_lvt.sym} 200 3700 0 0 {name=Np_wup_dum nfin=8}
C {devices/lab_pin.sym} 220 3670 0 1 {name=l429 lab=vdum}
C {devices/lab_pin.sym} 180 3700 0 0 {name=l430 lab=wup}
C {devices/lab_pin.sym} 220 3730 0 1 {name=l431 lab=swu}
C {devices/lab_pin.sym} 220 3700 0 1 {name=l432 lab=vdd}
C {devices/nmos_lvt.sym} 540 3700 0 0 {name=Nn_wdn nfin=8}
C {devices/lab_pin.sym} 560 3670 0 1 {name=l433 lab=vctrl}
C {devices/lab_pin.sym} 520 3700 0 0 {name=l434 lab=wdn}
C {devices/lab_pin.sym} 560 3730 0 1 {name=l435 lab=swd}
C {devices/lab_pin.sym} 560 3700 0 1 {name=l436 lab=vss}
C {devices/pmos_lvt.sym} 880 3700 0 0 {name=Np_wdn nfin=8}
C {devices/lab_pin.sym} 900 3670 0 1 {name=l437 lab=vctrl}
C {devices/lab_pin.sym} 860 3700 0 0 {name=l438 lab=wdnb}
C {devices/lab_pin.sym} 900 3730 0 1 {name=l439 lab=swd}
C {devices/lab_pin.sym} 900 3700 0 1 {name=l440 lab=vdd}
C {devices/nmos_lvt.sym} 1220 3700 0 0 {name=Nn_wdn_dum nfin=8}
C {devices/lab_pin.sym} 1240 3670 0 1 {name=l441 lab=vdum}
C {devices/lab_pin.sym} 1200 3700 0 0 {name=l442 lab=wdnb}
C {devices/lab_pin.sym} 1240 3730 0 1 {name=l443 lab=swd}
C {devices/lab_pin.sym} 1240 3700 0 1 {name=l444 lab=vss}
C {devices/pmos_lvt.sym} 1560 3700 0 0 {name=Np_wdn_dum nfin=8}
C {devices/lab_pin.sym} 1580 3670 0 1 {name=l445 lab=vdum}
C {devices/lab_pin.sym} 1540 3700 0 0 {name=l446 lab=wdn}
C {devices/lab_pin.sym} 1580 3730 0 1 {name=l447 lab=swd}
C {devices/lab_pin.sym} 1580 3700 0 1 {name=l448 lab=vdd}
C {devices/pmos_lvt.sym} 1900 3700 0 0 {name=Nppre nfin=1}
T {preset: T switch from vpre, its middle held at vdum when open} 1940 3740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1920 3670 0 1 {name=l449 lab=preb}
C {devices/lab_pin.sym} 1880 3700 0 0 {name=l450 lab=pre}
C {devices/lab_pin.sym} 1920 3730 0 1 {name=l451 lab=vdd}
C {devices/lab_pin.sym} 1920 3700 0 1 {name=l452 lab=vdd}
C {devices/nmos_lvt.sym} 200 3900 0 0 {name=Nnpre nfin=1}
C {devices/lab_pin.sym} 220 3870 0 1 {name=l453 lab=preb}
C {devices/lab_pin.sym} 180 3900 0 0 {name=l454 lab=pre}
C {devices/lab_pin.sym} 220 3930 0 1 {name=l455 lab=vss}
C {devices/lab_pin.sym} 220 3900 0 1 {name=l456 lab=vss}
C {devices/nmos_lvt.sym} 540 3900 0 0 {name=Nn_pre_a nfin=2}
C {devices/lab_pin.sym} 560 3870 0 1 {name=l457 lab=pre_m}
C {devices/lab_pin.sym} 520 3900 0 0 {name=l458 lab=pre}
C {devices/lab_pin.sym} 560 3930 0 1 {name=l459 lab=vpre}
C {devices/lab_pin.sym} 560 3900 0 1 {name=l460 lab=vss}
C {devices/pmos_lvt.sym} 880 3900 0 0 {name=Np_pre_a nfin=2}
C {devices/lab_pin.sym} 900 3870 0 1 {name=l461 lab=pre_m}
C {devices/lab_pin.sym} 860 3900 0 0 {name=l462 lab=preb}
C {devices/lab_pin.sym} 900 3930 0 1 {name=l463 lab=vpre}
C {devices/lab_pin.sym} 900 3900 0 1 {name=l464 lab=vdd}
C {devices/nmos_lvt.sym} 1220 3900 0 0 {name=Nn_pre_b nfin=2}
C {devices/lab_pin.sym} 1240 3870 0 1 {name=l465 lab=vctrl}
C {devices/lab_pin.sym} 1200 3900 0 0 {name=l466 lab=pre}
C {devices/lab_pin.sym} 1240 3930 0 1 {name=l467 lab=pre_m}
C {devices/lab_pin.sym} 1240 3900 0 1 {name=l468 lab=vss}
C {devices/pmos_lvt.sym} 1560 3900 0 0 {name=Np_pre_b nfin=2}
C {devices/lab_pin.sym} 1580 3870 0 1 {name=l469 lab=vctrl}
C {devices/lab_pin.sym} 1540 3900 0 0 {name=l470 lab=preb}
C {devices/lab_pin.sym} 1580 3930 0 1 {name=l471 lab=pre_m}
C {devices/lab_pin.sym} 1580 3900 0 1 {name=l472 lab=vdd}
C {devices/nmos_lvt.sym} 1900 3900 0 0 {name=Nn_pre_c nfin=1}
C {devices/lab_pin.sym} 1920 3870 0 1 {name=l473 lab=vdum}
C {devices/lab_pin.sym} 1880 3900 0 0 {name=l474 lab=preb}
C {devices/lab_pin.sym} 1920 3930 0 1 {name=l475 lab=pre_m}
C {devices/lab_pin.sym} 1920 3900 0 1 {name=l476 lab=vss}
C {devices/pmos_lvt.sym} 200 4100 0 0 {name=Np_pre_c nfin=1}
C {devices/lab_pin.sym} 220 4070 0 1 {name=l477 lab=vdum}
C {devices/lab_pin.sym} 180 4100 0 0 {name=l478 lab=pre}
C {devices/lab_pin.sym} 220 4130 0 1 {name=l479 lab=pre_m}
C {devices/lab_pin.sym} 220 4100 0 1 {name=l480 lab=vdd}
C {devices/cap.sym} 540 4100 0 0 {name=Cctrl value=1p}
T {C_ctrl} 580 4140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 4070 0 1 {name=l481 lab=vctrl}
C {devices/lab_pin.sym} 540 4130 0 1 {name=l482 lab=vss}
C {devices/wire_load.sym} 200 4500 0 0 {name=CW1}
C {devices/lab_pin.sym} 200 4500 0 1 {name=l483 lab=any}
C {devices/wire_load.sym} 320 4500 0 0 {name=CW2}
C {devices/lab_pin.sym} 320 4500 0 1 {name=l484 lab=any_m1}
C {devices/wire_load.sym} 440 4500 0 0 {name=CW3}
C {devices/lab_pin.sym} 440 4500 0 1 {name=l485 lab=any_m2}
C {devices/wire_load.sym} 560 4500 0 0 {name=CW4}
C {devices/lab_pin.sym} 560 4500 0 1 {name=l486 lab=any_m3}
C {devices/wire_load.sym} 680 4500 0 0 {name=CW5}
C {devices/lab_pin.sym} 680 4500 0 1 {name=l487 lab=anyb}
C {devices/wire_load.sym} 800 4500 0 0 {name=CW6}
C {devices/lab_pin.sym} 800 4500 0 1 {name=l488 lab=base_m}
C {devices/wire_load.sym} 920 4500 0 0 {name=CW7}
C {devices/lab_pin.sym} 920 4500 0 1 {name=l489 lab=base_s}
C {devices/wire_load.sym} 1040 4500 0 0 {name=CW8}
C {devices/lab_pin.sym} 1040 4500 0 1 {name=l490 lab=bn_m}
C {devices/wire_load.sym} 1160 4500 0 0 {name=CW9}
C {devices/lab_pin.sym} 1160 4500 0 1 {name=l491 lab=bn_s}
C {devices/wire_load.sym} 1280 4500 0 0 {name=CW10}
C {devices/lab_pin.sym} 1280 4500 0 1 {name=l492 lab=bp_m}
C {devices/wire_load.sym} 1400 4500 0 0 {name=CW11}
C {devices/lab_pin.sym} 1400 4500 0 1 {name=l493 lab=in_m}
C {devices/wire_load.sym} 1520 4500 0 0 {name=CW12}
C {devices/lab_pin.sym} 1520 4500 0 1 {name=l494 lab=in_s}
C {devices/wire_load.sym} 200 4580 0 0 {name=CW13}
C {devices/lab_pin.sym} 200 4580 0 1 {name=l495 lab=nb_m}
C {devices/wire_load.sym} 320 4580 0 0 {name=CW14}
C {devices/lab_pin.sym} 320 4580 0 1 {name=l496 lab=nb_s}
C {devices/wire_load.sym} 440 4580 0 0 {name=CW15}
C {devices/lab_pin.sym} 440 4580 0 1 {name=l497 lab=nd_m}
C {devices/wire_load.sym} 560 4580 0 0 {name=CW16}
C {devices/lab_pin.sym} 560 4580 0 1 {name=l498 lab=nd_s}
C {devices/wire_load.sym} 680 4580 0 0 {name=CW17}
C {devices/lab_pin.sym} 680 4580 0 1 {name=l499 lab=nl1}
C {devices/wire_load.sym} 800 4580 0 0 {name=CW18}
C {devices/lab_pin.sym} 800 4580 0 1 {name=l500 lab=nl2}
C {devices/wire_load.sym} 920 4580 0 0 {name=CW19}
C {devices/lab_pin.sym} 920 4580 0 1 {name=l501 lab=ntail}
C {devices/wire_load.sym} 1040 4580 0 0 {name=CW20}
C {devices/lab_pin.sym} 1040 4580 0 1 {name=l502 lab=nw1_m}
C {devices/wire_load.sym} 1160 4580 0 0 {name=CW21}
C {devices/lab_pin.sym} 1160 4580 0 1 {name=l503 lab=nw1_s}
C {devices/wire_load.sym} 1280 4580 0 0 {name=CW22}
C {devices/lab_pin.sym} 1280 4580 0 1 {name=l504 lab=nw2_m}
C {devices/wire_load.sym} 1400 4580 0 0 {name=CW23}
C {devices/lab_pin.sym} 1400 4580 0 1 {name=l505 lab=nw2_s}
C {devices/wire_load.sym} 1520 4580 0 0 {name=CW24}
C {devices/lab_pin.sym} 1520 4580 0 1 {name=l506 lab=nw4_m}
C {devices/wire_load.sym} 200 4660 0 0 {name=CW25}
C {devices/lab_pin.sym} 200 4660 0 1 {name=l507 lab=nw4_s}
C {devices/wire_load.sym} 320 4660 0 0 {name=CW26}
C {devices/lab_pin.sym} 320 4660 0 1 {name=l508 lab=nw8_m}
C {devices/wire_load.sym} 440 4660 0 0 {name=CW27}
C {devices/lab_pin.sym} 440 4660 0 1 {name=l509 lab=nw8_s}
C {devices/wire_load.sym} 560 4660 0 0 {name=CW28}
C {devices/lab_pin.sym} 560 4660 0 1 {name=l510 lab=nx2}
C {devices/wire_load.sym} 680 4660 0 0 {name=CW29}
C {devices/lab_pin.sym} 680 4660 0 1 {name=l511 lab=pl1}
C {devices/wire_load.sym} 800 4660 0 0 {name=CW30}
C {devices/lab_pin.sym} 800 4660 0 1 {name=l512 lab=pl2}
C {devices/wire_load.sym} 920 4660 0 0 {name=CW31}
C {devices/lab_pin.sym} 920 4660 0 1 {name=l513 lab=pre_m}
C {devices/wire_load.sym} 1040 4660 0 0 {name=CW32}
C {devices/lab_pin.sym} 1040 4660 0 1 {name=l514 lab=preb}
C {devices/wire_load.sym} 1160 4660 0 0 {name=CW33}
C {devices/lab_pin.sym} 1160 4660 0 1 {name=l515 lab=ptail}
C {devices/wire_load.sym} 1280 4660 0 0 {name=CW34}
C {devices/lab_pin.sym} 1280 4660 0 1 {name=l516 lab=pu_m}
C {devices/wire_load.sym} 1400 4660 0 0 {name=CW35}
C {devices/lab_pin.sym} 1400 4660 0 1 {name=l517 lab=pw1_m}
C {devices/wire_load.sym} 1520 4660 0 0 {name=CW36}
C {devices/lab_pin.sym} 1520 4660 0 1 {name=l518 lab=pw1_s}
C {devices/wire_load.sym} 200 4740 0 0 {name=CW37}
C {devices/lab_pin.sym} 200 4740 0 1 {name=l519 lab=pw2_m}
C {devices/wire_load.sym} 320 4740 0 0 {name=CW38}
C {devices/lab_pin.sym} 320 4740 0 1 {name=l520 lab=pw2_s}
C {devices/wire_load.sym} 440 4740 0 0 {name=CW39}
C {devices/lab_pin.sym} 440 4740 0 1 {name=l521 lab=pw4_m}
C {devices/wire_load.sym} 560 4740 0 0 {name=CW40}
C {devices/lab_pin.sym} 560 4740 0 1 {name=l522 lab=pw4_s}
C {devices/wire_load.sym} 680 4740 0 0 {name=CW41}
C {devices/lab_pin.sym} 680 4740 0 1 {name=l523 lab=pw8_m}
C {devices/wire_load.sym} 800 4740 0 0 {name=CW42}
C {devices/lab_pin.sym} 800 4740 0 1 {name=l524 lab=pw8_s}
C {devices/wire_load.sym} 920 4740 0 0 {name=CW43}
C {devices/lab_pin.sym} 920 4740 0 1 {name=l525 lab=px2}
C {devices/wire_load.sym} 1040 4740 0 0 {name=CW44}
C {devices/lab_pin.sym} 1040 4740 0 1 {name=l526 lab=sd}
C {devices/wire_load.sym} 1160 4740 0 0 {name=CW45}
C {devices/lab_pin.sym} 1160 4740 0 1 {name=l527 lab=su}
C {devices/wire_load.sym} 1280 4740 0 0 {name=CW46}
C {devices/lab_pin.sym} 1280 4740 0 1 {name=l528 lab=swd}
C {devices/wire_load.sym} 1400 4740 0 0 {name=CW47}
C {devices/lab_pin.sym} 1400 4740 0 1 {name=l529 lab=swu}
C {devices/wire_load.sym} 1520 4740 0 0 {name=CW48}
C {devices/lab_pin.sym} 1520 4740 0 1 {name=l530 lab=t0b}
C {devices/wire_load.sym} 200 4820 0 0 {name=CW49}
C {devices/lab_pin.sym} 200 4820 0 1 {name=l531 lab=t1b}
C {devices/wire_load.sym} 320 4820 0 0 {name=CW50}
C {devices/lab_pin.sym} 320 4820 0 1 {name=l532 lab=t2b}
C {devices/wire_load.sym} 440 4820 0 0 {name=CW51}
C {devices/lab_pin.sym} 440 4820 0 1 {name=l533 lab=t3b}
C {devices/wire_load.sym} 560 4820 0 0 {name=CW52}
C {devices/lab_pin.sym} 560 4820 0 1 {name=l534 lab=vbn}
C {devices/wire_load.sym} 680 4820 0 0 {name=CW53}
C {devices/lab_pin.sym} 680 4820 0 1 {name=l535 lab=vbp}
C {devices/wire_load.sym} 800 4820 0 0 {name=CW54}
C {devices/lab_pin.sym} 800 4820 0 1 {name=l536 lab=vdum}
C {devices/wire_load.sym} 920 4820 0 0 {name=CW55}
C {devices/lab_pin.sym} 920 4820 0 1 {name=l537 lab=wdn}
C {devices/wire_load.sym} 1040 4820 0 0 {name=CW56}
C {devices/lab_pin.sym} 1040 4820 0 1 {name=l538 lab=wdn_m}
C {devices/wire_load.sym} 1160 4820 0 0 {name=CW57}
C {devices/lab_pin.sym} 1160 4820 0 1 {name=l539 lab=wdnb}
C {devices/wire_load.sym} 1280 4820 0 0 {name=CW58}
C {devices/lab_pin.sym} 1280 4820 0 1 {name=l540 lab=wdnb_m}
C {devices/wire_load.sym} 1400 4820 0 0 {name=CW59}
C {devices/lab_pin.sym} 1400 4820 0 1 {name=l541 lab=wup}
C {devices/wire_load.sym} 1520 4820 0 0 {name=CW60}
C {devices/lab_pin.sym} 1520 4820 0 1 {name=l542 lab=wup_m}
C {devices/wire_load.sym} 200 4900 0 0 {name=CW61}
C {devices/lab_pin.sym} 200 4900 0 1 {name=l543 lab=wupb}
C {devices/wire_load.sym} 320 4900 0 0 {name=CW62}
C {devices/lab_pin.sym} 320 4900 0 1 {name=l544 lab=wupb_m}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {devices/iopin.sym} 0 -320 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -300 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -280 0 0 {name=p3 lab=up}
C {devices/ipin.sym} 0 -260 0 0 {name=p4 lab=upb}
C {devices/ipin.sym} 0 -240 0 0 {name=p5 lab=dn}
C {devices/ipin.sym} 0 -220 0 0 {name=p6 lab=dnb}
C {devices/ipin.sym} 0 -200 0 0 {name=p7 lab=ibias}
C {devices/ipin.sym} 0 -180 0 0 {name=p8 lab=t0}
C {devices/ipin.sym} 0 -160 0 0 {name=p9 lab=t1}
C {devices/ipin.sym} 0 -140 0 0 {name=p10 lab=t2}
C {devices/ipin.sym} 0 -120 0 0 {name=p11 lab=t3}
C {devices/ipin.sym} 0 -100 0 0 {name=p12 lab=pre}
C {devices/ipin.sym} 0 -80 0 0 {name=p13 lab=vpre}
C {devices/iopin.sym} 0 -60 0 0 {name=p14 lab=vctrl}
C {devices/pmos_lvt.sym} 200 0 0 0 {name=Np_ref nfin=32}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=ibias}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
T {ibias diode: four 8-fin units of 2 uA} 245 -45 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 540 0 0 0 {name=Np_base nfin=23}
C {devices/lab_pin.sym} 560 -30 0 1 {name=l5 lab=vbn}
C {devices/lab_pin.sym} 520 0 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 560 30 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 560 0 0 1 {name=l8 lab=vdd}
T {23 fins: 6 uA at code 0 through the 134:105 mirror, the cascoded source's lower drain voltage included} 585 -45 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 880 0 0 0 {name=Np_t0 nfin=8}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l9 lab=x0}
C {devices/lab_pin.sym} 860 0 0 0 {name=l10 lab=ibias}
C {devices/lab_pin.sym} 900 30 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 900 0 0 1 {name=l12 lab=vdd}
T {one unit} 925 -45 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1220 0 0 0 {name=Nn_t0 nfin=2}
C {devices/lab_pin.sym} 1240 -30 0 1 {name=l13 lab=x0}
C {devices/lab_pin.sym} 1200 0 0 0 {name=l14 lab=t0}
C {devices/lab_pin.sym} 1240 30 0 1 {name=l15 lab=vbn}
C {devices/lab_pin.sym} 1240 0 0 1 {name=l16 lab=vss}
T {trim switch, drop well under the leg's headroom} 1265 -45 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1560 0 0 0 {name=Np_t1 nfin=16}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l17 lab=x1}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l18 lab=ibias}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l20 lab=vdd}
T {two units} 1605 -45 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1900 0 0 0 {name=Nn_t1 nfin=2}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l21 lab=x1}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l22 lab=t1}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l23 lab=vbn}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l24 lab=vss}
T {fins scale with the leg current} 1945 -45 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 200 200 0 0 {name=Np_t2 nfin=32}
C {devices/lab_pin.sym} 220 170 0 1 {name=l25 lab=x2}
C {devices/lab_pin.sym} 180 200 0 0 {name=l26 lab=ibias}
C {devices/lab_pin.sym} 220 230 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 220 200 0 1 {name=l28 lab=vdd}
T {four units} 245 155 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 540 200 0 0 {name=Nn_t2 nfin=4}
C {devices/lab_pin.sym} 560 170 0 1 {name=l29 lab=x2}
C {devices/lab_pin.sym} 520 200 0 0 {name=l30 lab=t2}
C {devices/lab_pin.sym} 560 230 0 1 {name=l31 lab=vbn}
C {devices/lab_pin.sym} 560 200 0 1 {name=l32 lab=vss}
T {fins scale with the leg current} 585 155 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 880 200 0 0 {name=Np_t3 nfin=64}
C {devices/lab_pin.sym} 900 170 0 1 {name=l33 lab=x3}
C {devices/lab_pin.sym} 860 200 0 0 {name=l34 lab=ibias}
C {devices/lab_pin.sym} 900 230 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 900 200 0 1 {name=l36 lab=vdd}
T {eight units} 925 155 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1220 200 0 0 {name=Nn_t3 nfin=8}
C {devices/lab_pin.sym} 1240 170 0 1 {name=l37 lab=x3}
C {devices/lab_pin.sym} 1200 200 0 0 {name=l38 lab=t3}
C {devices/lab_pin.sym} 1240 230 0 1 {name=l39 lab=vbn}
C {devices/lab_pin.sym} 1240 200 0 1 {name=l40 lab=vss}
T {fins scale with the leg current} 1265 155 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1560 200 0 0 {name=Nn_bias nfin=134}
C {devices/lab_pin.sym} 1580 170 0 1 {name=l41 lab=vbn}
C {devices/lab_pin.sym} 1540 200 0 0 {name=l42 lab=vbn}
C {devices/lab_pin.sym} 1580 230 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1580 200 0 1 {name=l44 lab=vss}
T {134 fins: scales the trim sum to 6 + 2 x code uA} 1605 155 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1900 200 0 0 {name=Nn_src nfin=105}
C {devices/lab_pin.sym} 1920 170 0 1 {name=l45 lab=sn}
C {devices/lab_pin.sym} 1880 200 0 0 {name=l46 lab=vbn}
C {devices/lab_pin.sym} 1920 230 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1920 200 0 1 {name=l48 lab=vss}
T {105 fins: weak inversion, 6 + 2 x code uA with the cascode holding sn near 0.1 V} 1945 155 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 200 400 0 0 {name=Nn_copy nfin=105}
C {devices/lab_pin.sym} 220 370 0 1 {name=l49 lab=vbp}
C {devices/lab_pin.sym} 180 400 0 0 {name=l50 lab=vbn}
C {devices/lab_pin.sym} 220 430 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 220 400 0 1 {name=l52 lab=vss}
T {same fins as the down source} 245 355 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 540 400 0 0 {name=Np_diode nfin=96}
C {devices/lab_pin.sym} 560 370 0 1 {name=l53 lab=vbp}
C {devices/lab_pin.sym} 520 400 0 0 {name=l54 lab=vbp}
C {devices/lab_pin.sym} 560 430 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 560 400 0 1 {name=l56 lab=vdd}
T {up bias diode, matches the copy} 585 355 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 880 400 0 0 {name=Np_src nfin=48}
C {devices/lab_pin.sym} 900 370 0 1 {name=l57 lab=sp}
C {devices/lab_pin.sym} 860 400 0 0 {name=l58 lab=vbp}
C {devices/lab_pin.sym} 900 430 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 900 400 0 1 {name=l60 lab=vdd}
T {fixed half of the up current, so the balance needs little swing of vadj} 925 355 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1220 400 0 0 {name=Np_trim nfin=32}
C {devices/lab_pin.sym} 1240 370 0 1 {name=l61 lab=sp}
C {devices/lab_pin.sym} 1200 400 0 0 {name=l62 lab=vadj}
C {devices/lab_pin.sym} 1240 430 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1240 400 0 1 {name=l64 lab=vdd}
T {32 fins: vadj sits within about 20 mV of vbp, where the amplifier's finite gain leaves under 2 mV of error} 1265 355 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1560 400 0 0 {name=Nn_up nfin=4}
C {devices/lab_pin.sym} 1580 370 0 1 {name=l65 lab=vctrl}
C {devices/lab_pin.sym} 1540 400 0 0 {name=l66 lab=up}
C {devices/lab_pin.sym} 1580 430 0 1 {name=l67 lab=spc}
C {devices/lab_pin.sym} 1580 400 0 1 {name=l68 lab=vss}
T {4 fins: turns the switch on from mid-swing at low vctrl, where the pMOS half is weak} 1605 355 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1900 400 0 0 {name=Np_up nfin=10}
C {devices/lab_pin.sym} 1920 370 0 1 {name=l69 lab=vctrl}
C {devices/lab_pin.sym} 1880 400 0 0 {name=l70 lab=upb}
C {devices/lab_pin.sym} 1920 430 0 1 {name=l71 lab=spc}
C {devices/lab_pin.sym} 1920 400 0 1 {name=l72 lab=vdd}
T {10 fins: the pMOS half carries up to 75 uA alone near vdd - 0.2 V, and its drop comes out of the cascode's headroom} 1945 355 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 200 600 0 0 {name=Nn_up_idle nfin=4}
C {devices/lab_pin.sym} 220 570 0 1 {name=l73 lab=vdum}
C {devices/lab_pin.sym} 180 600 0 0 {name=l74 lab=upb}
C {devices/lab_pin.sym} 220 630 0 1 {name=l75 lab=spc}
C {devices/lab_pin.sym} 220 600 0 1 {name=l76 lab=vss}
T {same as the vctrl switch, so sp stays put} 245 555 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 540 600 0 0 {name=Np_up_idle nfin=10}
C {devices/lab_pin.sym} 560 570 0 1 {name=l77 lab=vdum}
C {devices/lab_pin.sym} 520 600 0 0 {name=l78 lab=up}
C {devices/lab_pin.sym} 560 630 0 1 {name=l79 lab=spc}
C {devices/lab_pin.sym} 560 600 0 1 {name=l80 lab=vdd}
T {same as the vctrl switch} 585 555 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 880 600 0 0 {name=Nn_dn nfin=8}
C {devices/lab_pin.sym} 900 570 0 1 {name=l81 lab=vctrl}
C {devices/lab_pin.sym} 860 600 0 0 {name=l82 lab=dn}
C {devices/lab_pin.sym} 900 630 0 1 {name=l83 lab=snc}
C {devices/lab_pin.sym} 900 600 0 1 {name=l84 lab=vss}
T {8 fins: the nMOS half carries the down current alone near 0.2 V} 925 555 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1220 600 0 0 {name=Np_dn nfin=5}
C {devices/lab_pin.sym} 1240 570 0 1 {name=l85 lab=vctrl}
C {devices/lab_pin.sym} 1200 600 0 0 {name=l86 lab=dnb}
C {devices/lab_pin.sym} 1240 630 0 1 {name=l87 lab=snc}
C {devices/lab_pin.sym} 1240 600 0 1 {name=l88 lab=vdd}
T {5 fins: turns the switch on from mid-swing at high vctrl} 1265 555 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1560 600 0 0 {name=Nn_dn_idle nfin=8}
C {devices/lab_pin.sym} 1580 570 0 1 {name=l89 lab=vdum}
C {devices/lab_pin.sym} 1540 600 0 0 {name=l90 lab=dnb}
C {devices/lab_pin.sym} 1580 630 0 1 {name=l91 lab=snc}
C {devices/lab_pin.sym} 1580 600 0 1 {name=l92 lab=vss}
T {same as the vctrl switch} 1605 555 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1900 600 0 0 {name=Np_dn_idle nfin=5}
C {devices/lab_pin.sym} 1920 570 0 1 {name=l93 lab=vdum}
C {devices/lab_pin.sym} 1880 600 0 0 {name=l94 lab=dn}
C {devices/lab_pin.sym} 1920 630 0 1 {name=l95 lab=snc}
C {devices/lab_pin.sym} 1920 600 0 1 {name=l96 lab=vdd}
T {same as the vctrl switch} 1945 555 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 200 800 0 0 {name=Nn_pre_a nfin=8}
C {devices/lab_pin.sym} 220 770 0 1 {name=l97 lab=pre_m}
C {devices/lab_pin.sym} 180 800 0 0 {name=l98 lab=pre}
C {devices/lab_pin.sym} 220 830 0 1 {name=l99 lab=vpre}
C {devices/lab_pin.sym} 220 800 0 1 {name=l100 lab=vss}
T {8 fins: small beside the 5 k source of vpre} 245 755 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 540 800 0 0 {name=Nn_pre_b nfin=8}
C {devices/lab_pin.sym} 560 770 0 1 {name=l101 lab=vctrl}
C {devices/lab_pin.sym} 520 800 0 0 {name=l102 lab=pre}
C {devices/lab_pin.sym} 560 830 0 1 {name=l103 lab=pre_m}
C {devices/lab_pin.sym} 560 800 0 1 {name=l104 lab=vss}
T {as Nn_pre_a} 585 755 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 880 800 0 0 {name=Np_pre_t nfin=1}
C {devices/lab_pin.sym} 900 770 0 1 {name=l105 lab=pre_m}
C {devices/lab_pin.sym} 860 800 0 0 {name=l106 lab=pre}
C {devices/lab_pin.sym} 900 830 0 1 {name=l107 lab=vdum}
C {devices/lab_pin.sym} 900 800 0 1 {name=l108 lab=vdd}
T {holds pre_m at vdum while pre is low} 925 755 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1220 800 0 0 {name=Np_tb nfin=2}
C {devices/lab_pin.sym} 1240 770 0 1 {name=l109 lab=vbt}
C {devices/lab_pin.sym} 1200 800 0 0 {name=l110 lab=ibias}
C {devices/lab_pin.sym} 1240 830 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 1240 800 0 1 {name=l112 lab=vdd}
T {0.5 uA for the nMOS tail} 1265 755 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1560 800 0 0 {name=Nn_tb nfin=2}
C {devices/lab_pin.sym} 1580 770 0 1 {name=l113 lab=vbt}
C {devices/lab_pin.sym} 1540 800 0 0 {name=l114 lab=vbt}
C {devices/lab_pin.sym} 1580 830 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1580 800 0 1 {name=l116 lab=vss}
T {1:1 with the tail} 1605 755 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1900 800 0 0 {name=Nn_tail nfin=2}
C {devices/lab_pin.sym} 1920 770 0 1 {name=l117 lab=ntail}
C {devices/lab_pin.sym} 1880 800 0 0 {name=l118 lab=vbt}
C {devices/lab_pin.sym} 1920 830 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1920 800 0 1 {name=l120 lab=vss}
T {2 fins: 0.5 uA tail} 1945 755 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 200 1000 0 0 {name=Nn_in_dum nfin=128}
C {devices/lab_pin.sym} 220 970 0 1 {name=l121 lab=nla}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l122 lab=vdum}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l123 lab=ntail}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l124 lab=vss}
T {128 fins: the offset times the switched nodes' capacitance is charge at every switch event} 245 955 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 540 1000 0 0 {name=Nn_in_ctl nfin=128}
C {devices/lab_pin.sym} 560 970 0 1 {name=l125 lab=nlb}
C {devices/lab_pin.sym} 520 1000 0 0 {name=l126 lab=vctrl}
C {devices/lab_pin.sym} 560 1030 0 1 {name=l127 lab=ntail}
C {devices/lab_pin.sym} 560 1000 0 1 {name=l128 lab=vss}
T {matches the vdum input} 585 955 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 880 1000 0 0 {name=Np_la_a nfin=96}
C {devices/lab_pin.sym} 900 970 0 1 {name=l129 lab=nla}
C {devices/lab_pin.sym} 860 1000 0 0 {name=l130 lab=nla}
C {devices/lab_pin.sym} 900 1030 0 1 {name=l131 lab=pla_m}
C {devices/lab_pin.sym} 900 1000 0 1 {name=l132 lab=vdd}
T {two levels: Vgs above 0.1 V at ff, 125 C} 925 955 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1220 1000 0 0 {name=Np_la_b nfin=96}
C {devices/lab_pin.sym} 1240 970 0 1 {name=l133 lab=pla_m}
C {devices/lab_pin.sym} 1200 1000 0 0 {name=l134 lab=nla}
C {devices/lab_pin.sym} 1240 1030 0 1 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 1240 1000 0 1 {name=l136 lab=vdd}
T {second level of the diode} 1265 955 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1560 1000 0 0 {name=Np_lb_a nfin=96}
C {devices/lab_pin.sym} 1580 970 0 1 {name=l137 lab=nlb}
C {devices/lab_pin.sym} 1540 1000 0 0 {name=l138 lab=nlb}
C {devices/lab_pin.sym} 1580 1030 0 1 {name=l139 lab=plb_m}
C {devices/lab_pin.sym} 1580 1000 0 1 {name=l140 lab=vdd}
T {as Np_la} 1605 955 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1900 1000 0 0 {name=Np_lb_b nfin=96}
C {devices/lab_pin.sym} 1920 970 0 1 {name=l141 lab=plb_m}
C {devices/lab_pin.sym} 1880 1000 0 0 {name=l142 lab=nlb}
C {devices/lab_pin.sym} 1920 1030 0 1 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 1920 1000 0 1 {name=l144 lab=vdd}
T {as Np_la} 1945 955 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 200 1200 0 0 {name=Np_push_a nfin=96}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l145 lab=vadj}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l146 lab=nla}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l147 lab=push_m}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l148 lab=vdd}
T {output level near the diode's} 245 1155 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 540 1200 0 0 {name=Np_push_b nfin=96}
C {devices/lab_pin.sym} 560 1170 0 1 {name=l149 lab=push_m}
C {devices/lab_pin.sym} 520 1200 0 0 {name=l150 lab=nla}
C {devices/lab_pin.sym} 560 1230 0 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 560 1200 0 1 {name=l152 lab=vdd}
T {second level} 585 1155 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 880 1200 0 0 {name=Np_fold_a nfin=80}
C {devices/lab_pin.sym} 900 1170 0 1 {name=l153 lab=pla}
C {devices/lab_pin.sym} 860 1200 0 0 {name=l154 lab=nlb}
C {devices/lab_pin.sym} 900 1230 0 1 {name=l155 lab=pfold_m}
C {devices/lab_pin.sym} 900 1200 0 1 {name=l156 lab=vdd}
T {80 of 96 fins: cancels the fold's larger Vds} 925 1155 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1220 1200 0 0 {name=Np_fold_b nfin=80}
C {devices/lab_pin.sym} 1240 1170 0 1 {name=l157 lab=pfold_m}
C {devices/lab_pin.sym} 1200 1200 0 0 {name=l158 lab=nlb}
C {devices/lab_pin.sym} 1240 1230 0 1 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 1240 1200 0 1 {name=l160 lab=vdd}
T {second level} 1265 1155 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1560 1200 0 0 {name=Np_tail nfin=2}
C {devices/lab_pin.sym} 1580 1170 0 1 {name=l161 lab=ptail}
C {devices/lab_pin.sym} 1540 1200 0 0 {name=l162 lab=ibias}
C {devices/lab_pin.sym} 1580 1230 0 1 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 1580 1200 0 1 {name=l164 lab=vdd}
T {2 fins: 0.5 uA tail} 1605 1155 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1900 1200 0 0 {name=Np_in_dum nfin=128}
C {devices/lab_pin.sym} 1920 1170 0 1 {name=l165 lab=pla}
C {devices/lab_pin.sym} 1880 1200 0 0 {name=l166 lab=vdum}
C {devices/lab_pin.sym} 1920 1230 0 1 {name=l167 lab=ptail}
C {devices/lab_pin.sym} 1920 1200 0 1 {name=l168 lab=vdd}
T {128 fins, as the nMOS pair} 1945 1155 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 200 1400 0 0 {name=Np_in_ctl nfin=128}
C {devices/lab_pin.sym} 220 1370 0 1 {name=l169 lab=plb}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l170 lab=vctrl}
C {devices/lab_pin.sym} 220 1430 0 1 {name=l171 lab=ptail}
C {devices/lab_pin.sym} 220 1400 0 1 {name=l172 lab=vdd}
T {matches the vdum input} 245 1355 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 540 1400 0 0 {name=Nn_la_a nfin=96}
C {devices/lab_pin.sym} 560 1370 0 1 {name=l173 lab=pla}
C {devices/lab_pin.sym} 520 1400 0 0 {name=l174 lab=pla}
C {devices/lab_pin.sym} 560 1430 0 1 {name=l175 lab=nla_m}
C {devices/lab_pin.sym} 560 1400 0 1 {name=l176 lab=vss}
T {two levels, as the pMOS mirrors} 585 1355 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 880 1400 0 0 {name=Nn_la_b nfin=96}
C {devices/lab_pin.sym} 900 1370 0 1 {name=l177 lab=nla_m}
C {devices/lab_pin.sym} 860 1400 0 0 {name=l178 lab=pla}
C {devices/lab_pin.sym} 900 1430 0 1 {name=l179 lab=vss}
C {devices/lab_pin.sym} 900 1400 0 1 {name=l180 lab=vss}
T {second level of the diode} 925 1355 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1220 1400 0 0 {name=Nn_lb_a nfin=96}
C {devices/lab_pin.sym} 1240 1370 0 1 {name=l181 lab=plb}
C {devices/lab_pin.sym} 1200 1400 0 0 {name=l182 lab=plb}
C {devices/lab_pin.sym} 1240 1430 0 1 {name=l183 lab=nlb_m}
C {devices/lab_pin.sym} 1240 1400 0 1 {name=l184 lab=vss}
T {as Nn_la} 1265 1355 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1560 1400 0 0 {name=Nn_lb_b nfin=96}
C {devices/lab_pin.sym} 1580 1370 0 1 {name=l185 lab=nlb_m}
C {devices/lab_pin.sym} 1540 1400 0 0 {name=l186 lab=plb}
C {devices/lab_pin.sym} 1580 1430 0 1 {name=l187 lab=vss}
C {devices/lab_pin.sym} 1580 1400 0 1 {name=l188 lab=vss}
T {as Nn_la} 1605 1355 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1900 1400 0 0 {name=Nn_pull_a nfin=84}
C {devices/lab_pin.sym} 1920 1370 0 1 {name=l189 lab=vadj}
C {devices/lab_pin.sym} 1880 1400 0 0 {name=l190 lab=pla}
C {devices/lab_pin.sym} 1920 1430 0 1 {name=l191 lab=pull_m}
C {devices/lab_pin.sym} 1920 1400 0 1 {name=l192 lab=vss}
T {84 of 96 fins: cancels the output's larger Vds} 1945 1355 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 200 1600 0 0 {name=Nn_pull_b nfin=84}
C {devices/lab_pin.sym} 220 1570 0 1 {name=l193 lab=pull_m}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l194 lab=pla}
C {devices/lab_pin.sym} 220 1630 0 1 {name=l195 lab=vss}
C {devices/lab_pin.sym} 220 1600 0 1 {name=l196 lab=vss}
T {second level} 245 1555 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 540 1600 0 0 {name=Nn_fold_a nfin=80}
C {devices/lab_pin.sym} 560 1570 0 1 {name=l197 lab=nla}
C {devices/lab_pin.sym} 520 1600 0 0 {name=l198 lab=plb}
C {devices/lab_pin.sym} 560 1630 0 1 {name=l199 lab=nfold_m}
C {devices/lab_pin.sym} 560 1600 0 1 {name=l200 lab=vss}
T {80 of 96 fins: cancels the fold's larger Vds} 585 1555 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 880 1600 0 0 {name=Nn_fold_b nfin=80}
C {devices/lab_pin.sym} 900 1570 0 1 {name=l201 lab=nfold_m}
C {devices/lab_pin.sym} 860 1600 0 0 {name=l202 lab=plb}
C {devices/lab_pin.sym} 900 1630 0 1 {name=l203 lab=vss}
C {devices/lab_pin.sym} 900 1600 0 1 {name=l204 lab=vss}
T {second level} 925 1555 0 0 0.2 0.2 {}
C {devices/cap.sym} 1220 1600 0 0 {name=Cadj value=4p}
C {devices/lab_pin.sym} 1220 1570 0 1 {name=l205 lab=vadj}
C {devices/lab_pin.sym} 1220 1630 0 1 {name=l206 lab=vbp}
T {4 pF: the cascoded sources leave vdum nearly an integrator, so the balance crossover stays low} 1265 1555 0 0 0.2 0.2 {}
C {devices/cap.sym} 1560 1600 0 0 {name=Cvbp value=500f}
C {devices/lab_pin.sym} 1560 1570 0 1 {name=l207 lab=vbp}
C {devices/lab_pin.sym} 1560 1630 0 1 {name=l208 lab=vdd}
T {vbp and vadj start together} 1605 1555 0 0 0.2 0.2 {}
C {devices/cap.sym} 1900 1600 0 0 {name=Cdum value=100f}
C {devices/lab_pin.sym} 1900 1570 0 1 {name=l209 lab=vdum}
C {devices/lab_pin.sym} 1900 1630 0 1 {name=l210 lab=vss}
T {small: vdum pole above the balance crossover} 1945 1555 0 0 0.2 0.2 {}
C {devices/cap.sym} 200 1800 0 0 {name=Cctrl value=1p}
C {devices/lab_pin.sym} 200 1770 0 1 {name=l211 lab=vctrl}
C {devices/lab_pin.sym} 200 1830 0 1 {name=l212 lab=vss}
T {C_ctrl} 245 1755 0 0 0.2 0.2 {}
C {devices/wire_load.sym} 200 2200 0 0 {name=CW1}
C {devices/lab_pin.sym} 200 2200 0 0 {name=l213 lab=vbn}
C {devices/wire_load.sym} 320 2200 0 0 {name=CW2}
C {devices/lab_pin.sym} 320 2200 0 0 {name=l214 lab=x0}
C {devices/wire_load.sym} 440 2200 0 0 {name=CW3}
C {devices/lab_pin.sym} 440 2200 0 0 {name=l215 lab=x1}
C {devices/wire_load.sym} 560 2200 0 0 {name=CW4}
C {devices/lab_pin.sym} 560 2200 0 0 {name=l216 lab=x2}
C {devices/wire_load.sym} 680 2200 0 0 {name=CW5}
C {devices/lab_pin.sym} 680 2200 0 0 {name=l217 lab=x3}
C {devices/wire_load.sym} 800 2200 0 0 {name=CW6}
C {devices/lab_pin.sym} 800 2200 0 0 {name=l218 lab=sn}
C {devices/wire_load.sym} 920 2200 0 0 {name=CW7}
C {devices/lab_pin.sym} 920 2200 0 0 {name=l219 lab=vbp}
C {devices/wire_load.sym} 1040 2200 0 0 {name=CW8}
C {devices/lab_pin.sym} 1040 2200 0 0 {name=l220 lab=sp}
C {devices/wire_load.sym} 1160 2200 0 0 {name=CW9}
C {devices/lab_pin.sym} 1160 2200 0 0 {name=l221 lab=vadj}
C {devices/wire_load.sym} 1280 2200 0 0 {name=CW10}
C {devices/lab_pin.sym} 1280 2200 0 0 {name=l222 lab=vdum}
C {devices/wire_load.sym} 1400 2200 0 0 {name=CW11}
C {devices/lab_pin.sym} 1400 2200 0 0 {name=l223 lab=pre_m}
C {devices/wire_load.sym} 1520 2200 0 0 {name=CW12}
C {devices/lab_pin.sym} 1520 2200 0 0 {name=l224 lab=vbt}
C {devices/wire_load.sym} 1640 2200 0 0 {name=CW13}
C {devices/lab_pin.sym} 1640 2200 0 0 {name=l225 lab=ntail}
C {devices/wire_load.sym} 1760 2200 0 0 {name=CW14}
C {devices/lab_pin.sym} 1760 2200 0 0 {name=l226 lab=nla}
C {devices/wire_load.sym} 200 2300 0 0 {name=CW15}
C {devices/lab_pin.sym} 200 2300 0 0 {name=l227 lab=nlb}
C {devices/wire_load.sym} 320 2300 0 0 {name=CW16}
C {devices/lab_pin.sym} 320 2300 0 0 {name=l228 lab=pla_m}
C {devices/wire_load.sym} 440 2300 0 0 {name=CW17}
C {devices/lab_pin.sym} 440 2300 0 0 {name=l229 lab=plb_m}
C {devices/wire_load.sym} 560 2300 0 0 {name=CW18}
C {devices/lab_pin.sym} 560 2300 0 0 {name=l230 lab=push_m}
C {devices/wire_load.sym} 680 2300 0 0 {name=CW19}
C {devices/lab_pin.sym} 680 2300 0 0 {name=l231 lab=pla}
C {devices/wire_load.sym} 800 2300 0 0 {name=CW20}
C {devices/lab_pin.sym} 800 2300 0 0 {name=l232 lab=pfold_m}
C {devices/wire_load.sym} 920 2300 0 0 {name=CW21}
C {devices/lab_pin.sym} 920 2300 0 0 {name=l233 lab=ptail}
C {devices/wire_load.sym} 1040 2300 0 0 {name=CW22}
C {devices/lab_pin.sym} 1040 2300 0 0 {name=l234 lab=plb}
C {devices/wire_load.sym} 1160 2300 0 0 {name=CW23}
C {devices/lab_pin.sym} 1160 2300 0 0 {name=l235 lab=nla_m}
C {devices/wire_load.sym} 1280 2300 0 0 {name=CW24}
C {devices/lab_pin.sym} 1280 2300 0 0 {name=l236 lab=nlb_m}
C {devices/wire_load.sym} 1400 2300 0 0 {name=CW25}
C {devices/lab_pin.sym} 1400 2300 0 0 {name=l237 lab=pull_m}
C {devices/wire_load.sym} 1520 2300 0 0 {name=CW26}
C {devices/lab_pin.sym} 1520 2300 0 0 {name=l238 lab=nfold_m}
C {devices/pmos_lvt.sym} 540 1800 0 0 {name=Np_cas nfin=24}
C {devices/lab_pin.sym} 560 1770 0 1 {name=l239 lab=spc}
C {devices/lab_pin.sym} 520 1800 0 0 {name=l240 lab=vcp}
C {devices/lab_pin.sym} 560 1830 0 1 {name=l241 lab=sp}
C {devices/lab_pin.sym} 560 1800 0 1 {name=l242 lab=vdd}
T {24 fins: keeps the up source's drain still, so the switched node spc carries only its own and the switches' fins} 585 1755 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 880 1800 0 0 {name=Nn_cas nfin=32}
C {devices/lab_pin.sym} 900 1770 0 1 {name=l243 lab=snc}
C {devices/lab_pin.sym} 860 1800 0 0 {name=l244 lab=vcn}
C {devices/lab_pin.sym} 900 1830 0 1 {name=l245 lab=sn}
C {devices/lab_pin.sym} 900 1800 0 1 {name=l246 lab=vss}
T {32 fins: as Np_cas for the down source, low density for its headroom at 0.2 V} 925 1755 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1220 1800 0 0 {name=Nn_ccopy nfin=24}
C {devices/lab_pin.sym} 1240 1770 0 1 {name=l247 lab=vcp}
C {devices/lab_pin.sym} 1200 1800 0 0 {name=l248 lab=vbn}
C {devices/lab_pin.sym} 1240 1830 0 1 {name=l249 lab=vss}
C {devices/lab_pin.sym} 1240 1800 0 1 {name=l250 lab=vss}
T {a quarter of the down current for the vcp diode} 1265 1755 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1560 1800 0 0 {name=Np_cdio nfin=1}
C {devices/lab_pin.sym} 1580 1770 0 1 {name=l251 lab=vcp}
C {devices/lab_pin.sym} 1540 1800 0 0 {name=l252 lab=vcp}
C {devices/lab_pin.sym} 1580 1830 0 1 {name=l253 lab=vdd}
C {devices/lab_pin.sym} 1580 1800 0 1 {name=l254 lab=vdd}
T {1 fin: six times Np_cas's current density, which puts sp about 0.1 V under vdd} 1605 1755 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1900 1800 0 0 {name=Np_ccopy nfin=96}
C {devices/lab_pin.sym} 1920 1770 0 1 {name=l255 lab=vcn}
C {devices/lab_pin.sym} 1880 1800 0 0 {name=l256 lab=vbp}
C {devices/lab_pin.sym} 1920 1830 0 1 {name=l257 lab=vdd}
C {devices/lab_pin.sym} 1920 1800 0 1 {name=l258 lab=vdd}
T {the whole down current for the vcn diode} 1945 1755 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 200 2000 0 0 {name=Nn_cdio nfin=4}
C {devices/lab_pin.sym} 220 1970 0 1 {name=l259 lab=vcn}
C {devices/lab_pin.sym} 180 2000 0 0 {name=l260 lab=vcn}
C {devices/lab_pin.sym} 220 2030 0 1 {name=l261 lab=vss}
C {devices/lab_pin.sym} 220 2000 0 1 {name=l262 lab=vss}
T {4 fins: eight times Nn_cas's current density, so sn sits 0.09 to 0.15 V above vss} 245 1955 0 0 0.2 0.2 {}
C {devices/wire_load.sym} 1640 2300 0 0 {name=CW27}
C {devices/lab_pin.sym} 1640 2300 0 0 {name=l263 lab=spc}
C {devices/wire_load.sym} 1760 2300 0 0 {name=CW28}
C {devices/lab_pin.sym} 1760 2300 0 0 {name=l264 lab=snc}
C {devices/wire_load.sym} 200 2400 0 0 {name=CW29}
C {devices/lab_pin.sym} 200 2400 0 0 {name=l265 lab=vcp}
C {devices/wire_load.sym} 320 2400 0 0 {name=CW30}
C {devices/lab_pin.sym} 320 2400 0 0 {name=l266 lab=vcn}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -320 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -300 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -280 0 0 {name=p3 lab=ref}
C {devices/ipin.sym} 0 -260 0 0 {name=p4 lab=fb}
C {devices/ipin.sym} 0 -240 0 0 {name=p5 lab=sel}
C {devices/ipin.sym} 0 -220 0 0 {name=p6 lab=pfd_en}
C {devices/ipin.sym} 0 -200 0 0 {name=p7 lab=cal_up}
C {devices/ipin.sym} 0 -180 0 0 {name=p8 lab=cal_dn}
C {devices/opin.sym} 0 -160 0 0 {name=p9 lab=up}
C {devices/opin.sym} 0 -140 0 0 {name=p10 lab=upb}
C {devices/opin.sym} 0 -120 0 0 {name=p11 lab=dn}
C {devices/opin.sym} 0 -100 0 0 {name=p12 lab=dnb}
C {devices/opin.sym} 0 -80 0 0 {name=p13 lab=near}
C {devices/opin.sym} 0 -60 0 0 {name=p14 lab=far}
C {devices/pmos_lvt.sym} 200 0 0 0 {name=Npref_in nfin=2}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=refi0}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=ref}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
T {2+2: same tap buffer as fb} 245 -45 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 540 0 0 0 {name=Nnref_in nfin=2}
C {devices/lab_pin.sym} 560 -30 0 1 {name=l5 lab=refi0}
C {devices/lab_pin.sym} 520 0 0 0 {name=l6 lab=ref}
C {devices/lab_pin.sym} 560 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 560 0 0 1 {name=l8 lab=vss}
C {devices/pmos_lvt.sym} 880 0 0 0 {name=Npfb_in nfin=2}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l9 lab=fbi0}
C {devices/lab_pin.sym} 860 0 0 0 {name=l10 lab=fb}
C {devices/lab_pin.sym} 900 30 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 900 0 0 1 {name=l12 lab=vdd}
T {2+2: the load a ring node may carry} 925 -45 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1220 0 0 0 {name=Nnfb_in nfin=2}
C {devices/lab_pin.sym} 1240 -30 0 1 {name=l13 lab=fbi0}
C {devices/lab_pin.sym} 1200 0 0 0 {name=l14 lab=fb}
C {devices/lab_pin.sym} 1240 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1240 0 0 1 {name=l16 lab=vss}
C {devices/pmos_lvt.sym} 1560 0 0 0 {name=Npsel_in nfin=2}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l17 lab=selb}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l18 lab=sel}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l20 lab=vdd}
T {2+2: window gate drive} 1605 -45 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1900 0 0 0 {name=Nnsel_in nfin=2}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l21 lab=selb}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l22 lab=sel}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l24 lab=vss}
C {devices/pmos_lvt.sym} 200 200 0 0 {name=Npref_late nfin=1}
C {devices/lab_pin.sym} 220 170 0 1 {name=l25 lab=ref_late}
C {devices/lab_pin.sym} 180 200 0 0 {name=l26 lab=refi}
C {devices/lab_pin.sym} 220 230 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 220 200 0 1 {name=l28 lab=vdd}
T {1+1 into 1.2 fF: the pulse catches an fb edge up to about 20 ps before sel opens at ss, and ends before the reset does} 245 155 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 540 200 0 0 {name=Nnref_late nfin=1}
C {devices/lab_pin.sym} 560 170 0 1 {name=l29 lab=ref_late}
C {devices/lab_pin.sym} 520 200 0 0 {name=l30 lab=refi}
C {devices/lab_pin.sym} 560 230 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 560 200 0 1 {name=l32 lab=vss}
C {devices/cap.sym} 880 200 0 0 {name=Cref_late value=1.2f}
C {devices/lab_pin.sym} 880 170 0 1 {name=l33 lab=ref_late}
C {devices/lab_pin.sym} 880 230 0 1 {name=l34 lab=vss}
C {devices/pmos_lvt.sym} 1220 200 0 0 {name=Npfb_late nfin=1}
C {devices/lab_pin.sym} 1240 170 0 1 {name=l35 lab=fb_late}
C {devices/lab_pin.sym} 1200 200 0 0 {name=l36 lab=fbi}
C {devices/lab_pin.sym} 1240 230 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1240 200 0 1 {name=l38 lab=vdd}
T {1+1 into 1.2 fF: same pulse as ref} 1265 155 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1560 200 0 0 {name=Nnfb_late nfin=1}
C {devices/lab_pin.sym} 1580 170 0 1 {name=l39 lab=fb_late}
C {devices/lab_pin.sym} 1540 200 0 0 {name=l40 lab=fbi}
C {devices/lab_pin.sym} 1580 230 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1580 200 0 1 {name=l42 lab=vss}
C {devices/cap.sym} 1900 200 0 0 {name=Cfb_late value=1.2f}
C {devices/lab_pin.sym} 1900 170 0 1 {name=l43 lab=fb_late}
C {devices/lab_pin.sym} 1900 230 0 1 {name=l44 lab=vss}
C {devices/pmos_lvt.sym} 200 400 0 0 {name=Npref_set1 nfin=8}
C {devices/lab_pin.sym} 220 370 0 1 {name=l45 lab=ref_s1}
C {devices/lab_pin.sym} 180 400 0 0 {name=l46 lab=ref_late}
C {devices/lab_pin.sym} 220 430 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 220 400 0 1 {name=l48 lab=vdd}
T {8 fins, stack of 3: sets ref_q inside the pulse against the keeper} 245 355 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 540 400 0 0 {name=Npref_set2 nfin=8}
C {devices/lab_pin.sym} 560 370 0 1 {name=l49 lab=ref_s2}
C {devices/lab_pin.sym} 520 400 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 560 430 0 1 {name=l51 lab=ref_s1}
C {devices/lab_pin.sym} 560 400 0 1 {name=l52 lab=vdd}
T {gate tied on: copy of the sel gate of fb} 585 355 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 880 400 0 0 {name=Npref_set3 nfin=8}
C {devices/lab_pin.sym} 900 370 0 1 {name=l53 lab=ref_q}
C {devices/lab_pin.sym} 860 400 0 0 {name=l54 lab=refi}
C {devices/lab_pin.sym} 900 430 0 1 {name=l55 lab=ref_s2}
C {devices/lab_pin.sym} 900 400 0 1 {name=l56 lab=vdd}
C {devices/pmos_lvt.sym} 1220 400 0 0 {name=Npfb_set1 nfin=8}
C {devices/lab_pin.sym} 1240 370 0 1 {name=l57 lab=fb_s1}
C {devices/lab_pin.sym} 1200 400 0 0 {name=l58 lab=fb_late}
C {devices/lab_pin.sym} 1240 430 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1240 400 0 1 {name=l60 lab=vdd}
T {8 fins, stack of 3: same as ref} 1265 355 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1560 400 0 0 {name=Npfb_set2 nfin=8}
C {devices/lab_pin.sym} 1580 370 0 1 {name=l61 lab=fb_s2}
C {devices/lab_pin.sym} 1540 400 0 0 {name=l62 lab=selb}
C {devices/lab_pin.sym} 1580 430 0 1 {name=l63 lab=fb_s1}
C {devices/lab_pin.sym} 1580 400 0 1 {name=l64 lab=vdd}
T {window gate: only an fb edge with sel high sets fb_q} 1605 355 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1900 400 0 0 {name=Npfb_set3 nfin=8}
C {devices/lab_pin.sym} 1920 370 0 1 {name=l65 lab=fb_q}
C {devices/lab_pin.sym} 1880 400 0 0 {name=l66 lab=fbi}
C {devices/lab_pin.sym} 1920 430 0 1 {name=l67 lab=fb_s2}
C {devices/lab_pin.sym} 1920 400 0 1 {name=l68 lab=vdd}
C {devices/nmos_lvt.sym} 200 600 0 0 {name=Nnref_rst nfin=6}
C {devices/lab_pin.sym} 220 570 0 1 {name=l69 lab=ref_q}
C {devices/lab_pin.sym} 180 600 0 0 {name=l70 lab=rst}
C {devices/lab_pin.sym} 220 630 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 220 600 0 1 {name=l72 lab=vss}
T {6 fins: keeps the overlap under 25 ps at ss} 245 555 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 540 600 0 0 {name=Nnfb_rst nfin=6}
C {devices/lab_pin.sym} 560 570 0 1 {name=l73 lab=fb_q}
C {devices/lab_pin.sym} 520 600 0 0 {name=l74 lab=rst}
C {devices/lab_pin.sym} 560 630 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 560 600 0 1 {name=l76 lab=vss}
T {6 fins: same as ref} 585 555 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 880 600 0 0 {name=Npref_keep nfin=1}
C {devices/lab_pin.sym} 900 570 0 1 {name=l77 lab=ref_q}
C {devices/lab_pin.sym} 860 600 0 0 {name=l78 lab=up_n}
C {devices/lab_pin.sym} 900 630 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 900 600 0 1 {name=l80 lab=vdd}
T {1+1 keeper, loses to set and reset} 925 555 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1220 600 0 0 {name=Nnref_keep nfin=1}
C {devices/lab_pin.sym} 1240 570 0 1 {name=l81 lab=ref_q}
C {devices/lab_pin.sym} 1200 600 0 0 {name=l82 lab=up_n}
C {devices/lab_pin.sym} 1240 630 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1240 600 0 1 {name=l84 lab=vss}
C {devices/pmos_lvt.sym} 1560 600 0 0 {name=Npfb_keep nfin=1}
C {devices/lab_pin.sym} 1580 570 0 1 {name=l85 lab=fb_q}
C {devices/lab_pin.sym} 1540 600 0 0 {name=l86 lab=dn_n}
C {devices/lab_pin.sym} 1580 630 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1580 600 0 1 {name=l88 lab=vdd}
T {1+1 keeper} 1605 555 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1900 600 0 0 {name=Nnfb_keep nfin=1}
C {devices/lab_pin.sym} 1920 570 0 1 {name=l89 lab=fb_q}
C {devices/lab_pin.sym} 1880 600 0 0 {name=l90 lab=dn_n}
C {devices/lab_pin.sym} 1920 630 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1920 600 0 1 {name=l92 lab=vss}
C {devices/pmos_lvt.sym} 200 800 0 0 {name=Npup_q nfin=6}
C {devices/lab_pin.sym} 220 770 0 1 {name=l93 lab=up_n}
C {devices/lab_pin.sym} 180 800 0 0 {name=l94 lab=ref_q}
C {devices/lab_pin.sym} 220 830 0 1 {name=l95 lab=up_m}
C {devices/lab_pin.sym} 220 800 0 1 {name=l96 lab=vdd}
T {up_n = not (ref_q or cal_up and sel)} 245 755 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 540 800 0 0 {name=Npup_cal nfin=4}
C {devices/lab_pin.sym} 560 770 0 1 {name=l97 lab=up_m}
C {devices/lab_pin.sym} 520 800 0 0 {name=l98 lab=cal_up}
C {devices/lab_pin.sym} 560 830 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 560 800 0 1 {name=l100 lab=vdd}
C {devices/pmos_lvt.sym} 880 800 0 0 {name=Npup_sel nfin=4}
C {devices/lab_pin.sym} 900 770 0 1 {name=l101 lab=up_m}
C {devices/lab_pin.sym} 860 800 0 0 {name=l102 lab=sel}
C {devices/lab_pin.sym} 900 830 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 900 800 0 1 {name=l104 lab=vdd}
C {devices/nmos_lvt.sym} 1220 800 0 0 {name=Nnup_q nfin=3}
C {devices/lab_pin.sym} 1240 770 0 1 {name=l105 lab=up_n}
C {devices/lab_pin.sym} 1200 800 0 0 {name=l106 lab=ref_q}
C {devices/lab_pin.sym} 1240 830 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1240 800 0 1 {name=l108 lab=vss}
C {devices/nmos_lvt.sym} 1560 800 0 0 {name=Nnup_cal nfin=3}
C {devices/lab_pin.sym} 1580 770 0 1 {name=l109 lab=up_n}
C {devices/lab_pin.sym} 1540 800 0 0 {name=l110 lab=cal_up}
C {devices/lab_pin.sym} 1580 830 0 1 {name=l111 lab=up_k}
C {devices/lab_pin.sym} 1580 800 0 1 {name=l112 lab=vss}
C {devices/nmos_lvt.sym} 1900 800 0 0 {name=Nnup_sel nfin=3}
C {devices/lab_pin.sym} 1920 770 0 1 {name=l113 lab=up_k}
C {devices/lab_pin.sym} 1880 800 0 0 {name=l114 lab=sel}
C {devices/lab_pin.sym} 1920 830 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1920 800 0 1 {name=l116 lab=vss}
C {devices/pmos_lvt.sym} 200 1000 0 0 {name=Npdn_q nfin=6}
C {devices/lab_pin.sym} 220 970 0 1 {name=l117 lab=dn_n}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l118 lab=fb_q}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l119 lab=dn_m}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l120 lab=vdd}
T {dn_n = not (fb_q or cal_dn and sel)} 245 955 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 540 1000 0 0 {name=Npdn_cal nfin=4}
C {devices/lab_pin.sym} 560 970 0 1 {name=l121 lab=dn_m}
C {devices/lab_pin.sym} 520 1000 0 0 {name=l122 lab=cal_dn}
C {devices/lab_pin.sym} 560 1030 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 560 1000 0 1 {name=l124 lab=vdd}
C {devices/pmos_lvt.sym} 880 1000 0 0 {name=Npdn_sel nfin=4}
C {devices/lab_pin.sym} 900 970 0 1 {name=l125 lab=dn_m}
C {devices/lab_pin.sym} 860 1000 0 0 {name=l126 lab=sel}
C {devices/lab_pin.sym} 900 1030 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 900 1000 0 1 {name=l128 lab=vdd}
C {devices/nmos_lvt.sym} 1220 1000 0 0 {name=Nndn_q nfin=3}
C {devices/lab_pin.sym} 1240 970 0 1 {name=l129 lab=dn_n}
C {devices/lab_pin.sym} 1200 1000 0 0 {name=l130 lab=fb_q}
C {devices/lab_pin.sym} 1240 1030 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 1240 1000 0 1 {name=l132 lab=vss}
C {devices/nmos_lvt.sym} 1560 1000 0 0 {name=Nndn_cal nfin=3}
C {devices/lab_pin.sym} 1580 970 0 1 {name=l133 lab=dn_n}
C {devices/lab_pin.sym} 1540 1000 0 0 {name=l134 lab=cal_dn}
C {devices/lab_pin.sym} 1580 1030 0 1 {name=l135 lab=dn_k}
C {devices/lab_pin.sym} 1580 1000 0 1 {name=l136 lab=vss}
C {devices/nmos_lvt.sym} 1900 1000 0 0 {name=Nndn_sel nfin=3}
C {devices/lab_pin.sym} 1920 970 0 1 {name=l137 lab=dn_k}
C {devices/lab_pin.sym} 1880 1000 0 0 {name=l138 lab=sel}
C {devices/lab_pin.sym} 1920 1030 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 1920 1000 0 1 {name=l140 lab=vss}
C {devices/nmos_lvt.sym} 200 1200 0 0 {name=Nnup_pass nfin=1}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l141 lab=up_d}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l142 lab=vdd}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l143 lab=up_n}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l144 lab=vss}
T {1+1 pass gate: delay of the upb inverter, so up and upb cross together} 245 1155 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 540 1200 0 0 {name=Npup_pass nfin=1}
C {devices/lab_pin.sym} 560 1170 0 1 {name=l145 lab=up_d}
C {devices/lab_pin.sym} 520 1200 0 0 {name=l146 lab=vss}
C {devices/lab_pin.sym} 560 1230 0 1 {name=l147 lab=up_n}
C {devices/lab_pin.sym} 560 1200 0 1 {name=l148 lab=vdd}
C {devices/pmos_lvt.sym} 880 1200 0 0 {name=Npup_out nfin=4}
C {devices/lab_pin.sym} 900 1170 0 1 {name=l149 lab=up}
C {devices/lab_pin.sym} 860 1200 0 0 {name=l150 lab=up_d}
C {devices/lab_pin.sym} 900 1230 0 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 900 1200 0 1 {name=l152 lab=vdd}
T {4+4: pump switch gates, as before} 925 1155 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1220 1200 0 0 {name=Nnup_out nfin=4}
C {devices/lab_pin.sym} 1240 1170 0 1 {name=l153 lab=up}
C {devices/lab_pin.sym} 1200 1200 0 0 {name=l154 lab=up_d}
C {devices/lab_pin.sym} 1240 1230 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 1240 1200 0 1 {name=l156 lab=vss}
C {devices/pmos_lvt.sym} 1560 1200 0 0 {name=Npup_p nfin=2}
C {devices/lab_pin.sym} 1580 1170 0 1 {name=l157 lab=up_p}
C {devices/lab_pin.sym} 1540 1200 0 0 {name=l158 lab=up_n}
C {devices/lab_pin.sym} 1580 1230 0 1 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 1580 1200 0 1 {name=l160 lab=vdd}
T {2+2: complement leg} 1605 1155 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1900 1200 0 0 {name=Nnup_p nfin=2}
C {devices/lab_pin.sym} 1920 1170 0 1 {name=l161 lab=up_p}
C {devices/lab_pin.sym} 1880 1200 0 0 {name=l162 lab=up_n}
C {devices/lab_pin.sym} 1920 1230 0 1 {name=l163 lab=vss}
C {devices/lab_pin.sym} 1920 1200 0 1 {name=l164 lab=vss}
C {devices/pmos_lvt.sym} 200 1400 0 0 {name=Npupb_out nfin=4}
C {devices/lab_pin.sym} 220 1370 0 1 {name=l165 lab=upb}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l166 lab=up_p}
C {devices/lab_pin.sym} 220 1430 0 1 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 220 1400 0 1 {name=l168 lab=vdd}
T {4+4: pump switch gates} 245 1355 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 540 1400 0 0 {name=Nnupb_out nfin=4}
C {devices/lab_pin.sym} 560 1370 0 1 {name=l169 lab=upb}
C {devices/lab_pin.sym} 520 1400 0 0 {name=l170 lab=up_p}
C {devices/lab_pin.sym} 560 1430 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 560 1400 0 1 {name=l172 lab=vss}
C {devices/nmos_lvt.sym} 880 1400 0 0 {name=Nndn_pass nfin=1}
C {devices/lab_pin.sym} 900 1370 0 1 {name=l173 lab=dn_d}
C {devices/lab_pin.sym} 860 1400 0 0 {name=l174 lab=vdd}
C {devices/lab_pin.sym} 900 1430 0 1 {name=l175 lab=dn_n}
C {devices/lab_pin.sym} 900 1400 0 1 {name=l176 lab=vss}
T {1+1 pass gate: matches dnb} 925 1355 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1220 1400 0 0 {name=Npdn_pass nfin=1}
C {devices/lab_pin.sym} 1240 1370 0 1 {name=l177 lab=dn_d}
C {devices/lab_pin.sym} 1200 1400 0 0 {name=l178 lab=vss}
C {devices/lab_pin.sym} 1240 1430 0 1 {name=l179 lab=dn_n}
C {devices/lab_pin.sym} 1240 1400 0 1 {name=l180 lab=vdd}
C {devices/pmos_lvt.sym} 1560 1400 0 0 {name=Npdn_out nfin=4}
C {devices/lab_pin.sym} 1580 1370 0 1 {name=l181 lab=dn}
C {devices/lab_pin.sym} 1540 1400 0 0 {name=l182 lab=dn_d}
C {devices/lab_pin.sym} 1580 1430 0 1 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 1580 1400 0 1 {name=l184 lab=vdd}
T {4+4: pump switch gates} 1605 1355 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1900 1400 0 0 {name=Nndn_out nfin=4}
C {devices/lab_pin.sym} 1920 1370 0 1 {name=l185 lab=dn}
C {devices/lab_pin.sym} 1880 1400 0 0 {name=l186 lab=dn_d}
C {devices/lab_pin.sym} 1920 1430 0 1 {name=l187 lab=vss}
C {devices/lab_pin.sym} 1920 1400 0 1 {name=l188 lab=vss}
C {devices/pmos_lvt.sym} 200 1600 0 0 {name=Npdn_p nfin=2}
C {devices/lab_pin.sym} 220 1570 0 1 {name=l189 lab=dn_p}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l190 lab=dn_n}
C {devices/lab_pin.sym} 220 1630 0 1 {name=l191 lab=vdd}
C {devices/lab_pin.sym} 220 1600 0 1 {name=l192 lab=vdd}
T {2+2: complement leg} 245 1555 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 540 1600 0 0 {name=Nndn_p nfin=2}
C {devices/lab_pin.sym} 560 1570 0 1 {name=l193 lab=dn_p}
C {devices/lab_pin.sym} 520 1600 0 0 {name=l194 lab=dn_n}
C {devices/lab_pin.sym} 560 1630 0 1 {name=l195 lab=vss}
C {devices/lab_pin.sym} 560 1600 0 1 {name=l196 lab=vss}
C {devices/pmos_lvt.sym} 880 1600 0 0 {name=Npdnb_out nfin=4}
C {devices/lab_pin.sym} 900 1570 0 1 {name=l197 lab=dnb}
C {devices/lab_pin.sym} 860 1600 0 0 {name=l198 lab=dn_p}
C {devices/lab_pin.sym} 900 1630 0 1 {name=l199 lab=vdd}
C {devices/lab_pin.sym} 900 1600 0 1 {name=l200 lab=vdd}
T {4+4: pump switch gates} 925 1555 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1220 1600 0 0 {name=Nndnb_out nfin=4}
C {devices/lab_pin.sym} 1240 1570 0 1 {name=l201 lab=dnb}
C {devices/lab_pin.sym} 1200 1600 0 0 {name=l202 lab=dn_p}
C {devices/lab_pin.sym} 1240 1630 0 1 {name=l203 lab=vss}
C {devices/lab_pin.sym} 1240 1600 0 1 {name=l204 lab=vss}
C {devices/pmos_lvt.sym} 1560 1600 0 0 {name=Nprst_a nfin=8}
C {devices/lab_pin.sym} 1580 1570 0 1 {name=l205 lab=rst}
C {devices/lab_pin.sym} 1540 1600 0 0 {name=l206 lab=up_n}
C {devices/lab_pin.sym} 1580 1630 0 1 {name=l207 lab=rst_m}
C {devices/lab_pin.sym} 1580 1600 0 1 {name=l208 lab=vdd}
T {8 fins, stack of 2: reset rises when both outputs are set} 1605 1555 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1900 1600 0 0 {name=Nprst_b nfin=8}
C {devices/lab_pin.sym} 1920 1570 0 1 {name=l209 lab=rst_m}
C {devices/lab_pin.sym} 1880 1600 0 0 {name=l210 lab=dn_n}
C {devices/lab_pin.sym} 1920 1630 0 1 {name=l211 lab=vdd}
C {devices/lab_pin.sym} 1920 1600 0 1 {name=l212 lab=vdd}
C {devices/pmos_lvt.sym} 200 1800 0 0 {name=Nprst_c nfin=1}
C {devices/lab_pin.sym} 220 1770 0 1 {name=l213 lab=rst}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l214 lab=pfd_en}
C {devices/lab_pin.sym} 220 1830 0 1 {name=l215 lab=vdd}
C {devices/lab_pin.sym} 220 1800 0 1 {name=l216 lab=vdd}
T {pfd_en low holds the reset} 245 1755 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 540 1800 0 0 {name=Nnrst_a nfin=2}
C {devices/lab_pin.sym} 560 1770 0 1 {name=l217 lab=rst}
C {devices/lab_pin.sym} 520 1800 0 0 {name=l218 lab=up_n}
C {devices/lab_pin.sym} 560 1830 0 1 {name=l219 lab=rst_k}
C {devices/lab_pin.sym} 560 1800 0 1 {name=l220 lab=vss}
T {2 fins each: reset falls when either output clears} 585 1755 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 880 1800 0 0 {name=Nnrst_b nfin=2}
C {devices/lab_pin.sym} 900 1770 0 1 {name=l221 lab=rst}
C {devices/lab_pin.sym} 860 1800 0 0 {name=l222 lab=dn_n}
C {devices/lab_pin.sym} 900 1830 0 1 {name=l223 lab=rst_k}
C {devices/lab_pin.sym} 900 1800 0 1 {name=l224 lab=vss}
C {devices/nmos_lvt.sym} 1220 1800 0 0 {name=Nnrst_c nfin=3}
C {devices/lab_pin.sym} 1240 1770 0 1 {name=l225 lab=rst_k}
C {devices/lab_pin.sym} 1200 1800 0 0 {name=l226 lab=pfd_en}
C {devices/lab_pin.sym} 1240 1830 0 1 {name=l227 lab=vss}
C {devices/lab_pin.sym} 1240 1800 0 1 {name=l228 lab=vss}
C {devices/pmos_lvt.sym} 1560 1800 0 0 {name=Nprst_n nfin=2}
C {devices/lab_pin.sym} 1580 1770 0 1 {name=l229 lab=rst_n}
C {devices/lab_pin.sym} 1540 1800 0 0 {name=l230 lab=rst}
C {devices/lab_pin.sym} 1580 1830 0 1 {name=l231 lab=vdd}
C {devices/lab_pin.sym} 1580 1800 0 1 {name=l232 lab=vdd}
T {2+2: clock of the near and far latches} 1605 1755 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1900 1800 0 0 {name=Nnrst_n nfin=2}
C {devices/lab_pin.sym} 1920 1770 0 1 {name=l233 lab=rst_n}
C {devices/lab_pin.sym} 1880 1800 0 0 {name=l234 lab=rst}
C {devices/lab_pin.sym} 1920 1830 0 1 {name=l235 lab=vss}
C {devices/lab_pin.sym} 1920 1800 0 1 {name=l236 lab=vss}
C {devices/pmos_lvt.sym} 200 2000 0 0 {name=Nparr_a nfin=1}
C {devices/lab_pin.sym} 220 1970 0 1 {name=l237 lab=arrived}
C {devices/lab_pin.sym} 180 2000 0 0 {name=l238 lab=up_n}
C {devices/lab_pin.sym} 220 2030 0 1 {name=l239 lab=vdd}
C {devices/lab_pin.sym} 220 2000 0 1 {name=l240 lab=vdd}
T {1 fin into 3 fF: sets the near threshold, about 20 ps at tt} 245 1955 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 540 2000 0 0 {name=Nparr_b nfin=1}
C {devices/lab_pin.sym} 560 1970 0 1 {name=l241 lab=arrived}
C {devices/lab_pin.sym} 520 2000 0 0 {name=l242 lab=dn_n}
C {devices/lab_pin.sym} 560 2030 0 1 {name=l243 lab=vdd}
C {devices/lab_pin.sym} 560 2000 0 1 {name=l244 lab=vdd}
C {devices/pmos_lvt.sym} 880 2000 0 0 {name=Nparr_c nfin=1}
C {devices/lab_pin.sym} 900 1970 0 1 {name=l245 lab=arrived}
C {devices/lab_pin.sym} 860 2000 0 0 {name=l246 lab=pfd_en}
C {devices/lab_pin.sym} 900 2030 0 1 {name=l247 lab=vdd}
C {devices/lab_pin.sym} 900 2000 0 1 {name=l248 lab=vdd}
C {devices/nmos_lvt.sym} 1220 2000 0 0 {name=Nnarr_a nfin=1}
C {devices/lab_pin.sym} 1240 1970 0 1 {name=l249 lab=arrived}
C {devices/lab_pin.sym} 1200 2000 0 0 {name=l250 lab=dn_n}
C {devices/lab_pin.sym} 1240 2030 0 1 {name=l251 lab=arr_m1}
C {devices/lab_pin.sym} 1240 2000 0 1 {name=l252 lab=vss}
C {devices/nmos_lvt.sym} 1560 2000 0 0 {name=Nnarr_b nfin=1}
C {devices/lab_pin.sym} 1580 1970 0 1 {name=l253 lab=arr_m1}
C {devices/lab_pin.sym} 1540 2000 0 0 {name=l254 lab=up_n}
C {devices/lab_pin.sym} 1580 2030 0 1 {name=l255 lab=arr_m2}
C {devices/lab_pin.sym} 1580 2000 0 1 {name=l256 lab=vss}
C {devices/nmos_lvt.sym} 1900 2000 0 0 {name=Nnarr_c nfin=1}
C {devices/lab_pin.sym} 1920 1970 0 1 {name=l257 lab=arr_m2}
C {devices/lab_pin.sym} 1880 2000 0 0 {name=l258 lab=pfd_en}
C {devices/lab_pin.sym} 1920 2030 0 1 {name=l259 lab=vss}
C {devices/lab_pin.sym} 1920 2000 0 1 {name=l260 lab=vss}
C {devices/cap.sym} 200 2200 0 0 {name=Carr value=3f}
C {devices/lab_pin.sym} 200 2170 0 1 {name=l261 lab=arrived}
C {devices/lab_pin.sym} 200 2230 0 1 {name=l262 lab=vss}
C {devices/pmos_lvt.sym} 540 2200 0 0 {name=Nppend_a nfin=2}
C {devices/lab_pin.sym} 560 2170 0 1 {name=l263 lab=pending}
C {devices/lab_pin.sym} 520 2200 0 0 {name=l264 lab=arrived}
C {devices/lab_pin.sym} 560 2230 0 1 {name=l265 lab=vdd}
C {devices/lab_pin.sym} 560 2200 0 1 {name=l266 lab=vdd}
T {2 fins: pending follows arrived by the 10 ps between near and far} 585 2155 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 880 2200 0 0 {name=Nppend_b nfin=2}
C {devices/lab_pin.sym} 900 2170 0 1 {name=l267 lab=pending}
C {devices/lab_pin.sym} 860 2200 0 0 {name=l268 lab=pfd_en}
C {devices/lab_pin.sym} 900 2230 0 1 {name=l269 lab=vdd}
C {devices/lab_pin.sym} 900 2200 0 1 {name=l270 lab=vdd}
C {devices/nmos_lvt.sym} 1220 2200 0 0 {name=Nnpend_a nfin=2}
C {devices/lab_pin.sym} 1240 2170 0 1 {name=l271 lab=pending}
C {devices/lab_pin.sym} 1200 2200 0 0 {name=l272 lab=arrived}
C {devices/lab_pin.sym} 1240 2230 0 1 {name=l273 lab=pend_m}
C {devices/lab_pin.sym} 1240 2200 0 1 {name=l274 lab=vss}
C {devices/nmos_lvt.sym} 1560 2200 0 0 {name=Nnpend_b nfin=2}
C {devices/lab_pin.sym} 1580 2170 0 1 {name=l275 lab=pend_m}
C {devices/lab_pin.sym} 1540 2200 0 0 {name=l276 lab=pfd_en}
C {devices/lab_pin.sym} 1580 2230 0 1 {name=l277 lab=vss}
C {devices/lab_pin.sym} 1580 2200 0 1 {name=l278 lab=vss}
C {devices/pmos_lvt.sym} 1900 2200 0 0 {name=Npnear_in nfin=4}
C {devices/lab_pin.sym} 1920 2170 0 1 {name=l279 lab=near_u}
C {devices/lab_pin.sym} 1880 2200 0 0 {name=l280 lab=arrived}
C {devices/lab_pin.sym} 1920 2230 0 1 {name=l281 lab=vdd}
C {devices/lab_pin.sym} 1920 2200 0 1 {name=l282 lab=vdd}
T {4 fins: clocked inverter, samples arrived while rst is high} 1945 2155 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 200 2400 0 0 {name=Npnear_clk nfin=4}
C {devices/lab_pin.sym} 220 2370 0 1 {name=l283 lab=near}
C {devices/lab_pin.sym} 180 2400 0 0 {name=l284 lab=rst_n}
C {devices/lab_pin.sym} 220 2430 0 1 {name=l285 lab=near_u}
C {devices/lab_pin.sym} 220 2400 0 1 {name=l286 lab=vdd}
C {devices/nmos_lvt.sym} 540 2400 0 0 {name=Nnnear_clk nfin=4}
C {devices/lab_pin.sym} 560 2370 0 1 {name=l287 lab=near}
C {devices/lab_pin.sym} 520 2400 0 0 {name=l288 lab=rst}
C {devices/lab_pin.sym} 560 2430 0 1 {name=l289 lab=near_v}
C {devices/lab_pin.sym} 560 2400 0 1 {name=l290 lab=vss}
C {devices/nmos_lvt.sym} 880 2400 0 0 {name=Nnnear_in nfin=4}
C {devices/lab_pin.sym} 900 2370 0 1 {name=l291 lab=near_v}
C {devices/lab_pin.sym} 860 2400 0 0 {name=l292 lab=arrived}
C {devices/lab_pin.sym} 900 2430 0 1 {name=l293 lab=vss}
C {devices/lab_pin.sym} 900 2400 0 1 {name=l294 lab=vss}
C {devices/pmos_lvt.sym} 1220 2400 0 0 {name=Npnear_b nfin=1}
C {devices/lab_pin.sym} 1240 2370 0 1 {name=l295 lab=near_b}
C {devices/lab_pin.sym} 1200 2400 0 0 {name=l296 lab=near}
C {devices/lab_pin.sym} 1240 2430 0 1 {name=l297 lab=vdd}
C {devices/lab_pin.sym} 1240 2400 0 1 {name=l298 lab=vdd}
C {devices/nmos_lvt.sym} 1560 2400 0 0 {name=Nnnear_b nfin=1}
C {devices/lab_pin.sym} 1580 2370 0 1 {name=l299 lab=near_b}
C {devices/lab_pin.sym} 1540 2400 0 0 {name=l300 lab=near}
C {devices/lab_pin.sym} 1580 2430 0 1 {name=l301 lab=vss}
C {devices/lab_pin.sym} 1580 2400 0 1 {name=l302 lab=vss}
C {devices/pmos_lvt.sym} 1900 2400 0 0 {name=Npnear_keep nfin=1}
C {devices/lab_pin.sym} 1920 2370 0 1 {name=l303 lab=near_w}
C {devices/lab_pin.sym} 1880 2400 0 0 {name=l304 lab=near_b}
C {devices/lab_pin.sym} 1920 2430 0 1 {name=l305 lab=vdd}
C {devices/lab_pin.sym} 1920 2400 0 1 {name=l306 lab=vdd}
T {1 fin keeper, off while sampling} 1945 2355 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 200 2600 0 0 {name=Npnear_hold nfin=1}
C {devices/lab_pin.sym} 220 2570 0 1 {name=l307 lab=near}
C {devices/lab_pin.sym} 180 2600 0 0 {name=l308 lab=rst}
C {devices/lab_pin.sym} 220 2630 0 1 {name=l309 lab=near_w}
C {devices/lab_pin.sym} 220 2600 0 1 {name=l310 lab=vdd}
C {devices/nmos_lvt.sym} 540 2600 0 0 {name=Nnnear_hold nfin=1}
C {devices/lab_pin.sym} 560 2570 0 1 {name=l311 lab=near}
C {devices/lab_pin.sym} 520 2600 0 0 {name=l312 lab=rst_n}
C {devices/lab_pin.sym} 560 2630 0 1 {name=l313 lab=near_z}
C {devices/lab_pin.sym} 560 2600 0 1 {name=l314 lab=vss}
C {devices/nmos_lvt.sym} 880 2600 0 0 {name=Nnnear_keep nfin=1}
C {devices/lab_pin.sym} 900 2570 0 1 {name=l315 lab=near_z}
C {devices/lab_pin.sym} 860 2600 0 0 {name=l316 lab=near_b}
C {devices/lab_pin.sym} 900 2630 0 1 {name=l317 lab=vss}
C {devices/lab_pin.sym} 900 2600 0 1 {name=l318 lab=vss}
C {devices/pmos_lvt.sym} 1220 2600 0 0 {name=Npfar_in nfin=4}
C {devices/lab_pin.sym} 1240 2570 0 1 {name=l319 lab=far_u}
C {devices/lab_pin.sym} 1200 2600 0 0 {name=l320 lab=pending}
C {devices/lab_pin.sym} 1240 2630 0 1 {name=l321 lab=vdd}
C {devices/lab_pin.sym} 1240 2600 0 1 {name=l322 lab=vdd}
T {4 fins: clocked inverter, samples pending} 1265 2555 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1560 2600 0 0 {name=Npfar_clk nfin=4}
C {devices/lab_pin.sym} 1580 2570 0 1 {name=l323 lab=far}
C {devices/lab_pin.sym} 1540 2600 0 0 {name=l324 lab=rst_n}
C {devices/lab_pin.sym} 1580 2630 0 1 {name=l325 lab=far_u}
C {devices/lab_pin.sym} 1580 2600 0 1 {name=l326 lab=vdd}
C {devices/nmos_lvt.sym} 1900 2600 0 0 {name=Nnfar_clk nfin=4}
C {devices/lab_pin.sym} 1920 2570 0 1 {name=l327 lab=far}
C {devices/lab_pin.sym} 1880 2600 0 0 {name=l328 lab=rst}
C {devices/lab_pin.sym} 1920 2630 0 1 {name=l329 lab=far_v}
C {devices/lab_pin.sym} 1920 2600 0 1 {name=l330 lab=vss}
C {devices/nmos_lvt.sym} 200 2800 0 0 {name=Nnfar_in nfin=4}
C {devices/lab_pin.sym} 220 2770 0 1 {name=l331 lab=far_v}
C {devices/lab_pin.sym} 180 2800 0 0 {name=l332 lab=pending}
C {devices/lab_pin.sym} 220 2830 0 1 {name=l333 lab=vss}
C {devices/lab_pin.sym} 220 2800 0 1 {name=l334 lab=vss}
C {devices/pmos_lvt.sym} 540 2800 0 0 {name=Npfar_b nfin=1}
C {devices/lab_pin.sym} 560 2770 0 1 {name=l335 lab=far_b}
C {devices/lab_pin.sym} 520 2800 0 0 {name=l336 lab=far}
C {devices/lab_pin.sym} 560 2830 0 1 {name=l337 lab=vdd}
C {devices/lab_pin.sym} 560 2800 0 1 {name=l338 lab=vdd}
C {devices/nmos_lvt.sym} 880 2800 0 0 {name=Nnfar_b nfin=1}
C {devices/lab_pin.sym} 900 2770 0 1 {name=l339 lab=far_b}
C {devices/lab_pin.sym} 860 2800 0 0 {name=l340 lab=far}
C {devices/lab_pin.sym} 900 2830 0 1 {name=l341 lab=vss}
C {devices/lab_pin.sym} 900 2800 0 1 {name=l342 lab=vss}
C {devices/pmos_lvt.sym} 1220 2800 0 0 {name=Npfar_keep nfin=1}
C {devices/lab_pin.sym} 1240 2770 0 1 {name=l343 lab=far_w}
C {devices/lab_pin.sym} 1200 2800 0 0 {name=l344 lab=far_b}
C {devices/lab_pin.sym} 1240 2830 0 1 {name=l345 lab=vdd}
C {devices/lab_pin.sym} 1240 2800 0 1 {name=l346 lab=vdd}
T {1 fin keeper, off while sampling} 1265 2755 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1560 2800 0 0 {name=Npfar_hold nfin=1}
C {devices/lab_pin.sym} 1580 2770 0 1 {name=l347 lab=far}
C {devices/lab_pin.sym} 1540 2800 0 0 {name=l348 lab=rst}
C {devices/lab_pin.sym} 1580 2830 0 1 {name=l349 lab=far_w}
C {devices/lab_pin.sym} 1580 2800 0 1 {name=l350 lab=vdd}
C {devices/nmos_lvt.sym} 1900 2800 0 0 {name=Nnfar_hold nfin=1}
C {devices/lab_pin.sym} 1920 2770 0 1 {name=l351 lab=far}
C {devices/lab_pin.sym} 1880 2800 0 0 {name=l352 lab=rst_n}
C {devices/lab_pin.sym} 1920 2830 0 1 {name=l353 lab=far_z}
C {devices/lab_pin.sym} 1920 2800 0 1 {name=l354 lab=vss}
C {devices/nmos_lvt.sym} 200 3000 0 0 {name=Nnfar_keep nfin=1}
C {devices/lab_pin.sym} 220 2970 0 1 {name=l355 lab=far_z}
C {devices/lab_pin.sym} 180 3000 0 0 {name=l356 lab=far_b}
C {devices/lab_pin.sym} 220 3030 0 1 {name=l357 lab=vss}
C {devices/lab_pin.sym} 220 3000 0 1 {name=l358 lab=vss}
C {devices/wire_load.sym} 540 3000 0 0 {name=CW_refi}
C {devices/lab_pin.sym} 540 3000 0 1 {name=l359 lab=refi}
C {devices/wire_load.sym} 880 3000 0 0 {name=CW_fbi}
C {devices/lab_pin.sym} 880 3000 0 1 {name=l360 lab=fbi}
C {devices/wire_load.sym} 1220 3000 0 0 {name=CW_selb}
C {devices/lab_pin.sym} 1220 3000 0 1 {name=l361 lab=selb}
C {devices/wire_load.sym} 1560 3000 0 0 {name=CW_ref_late}
C {devices/lab_pin.sym} 1560 3000 0 1 {name=l362 lab=ref_late}
C {devices/wire_load.sym} 1900 3000 0 0 {name=CW_fb_late}
C {devices/lab_pin.sym} 1900 3000 0 1 {name=l363 lab=fb_late}
C {devices/wire_load.sym} 200 3200 0 0 {name=CW_ref_s1}
C {devices/lab_pin.sym} 200 3200 0 1 {name=l364 lab=ref_s1}
C {devices/wire_load.sym} 540 3200 0 0 {name=CW_ref_s2}
C {devices/lab_pin.sym} 540 3200 0 1 {name=l365 lab=ref_s2}
C {devices/wire_load.sym} 880 3200 0 0 {name=CW_ref_q}
C {devices/lab_pin.sym} 880 3200 0 1 {name=l366 lab=ref_q}
C {devices/wire_load.sym} 1220 3200 0 0 {name=CW_fb_s1}
C {devices/lab_pin.sym} 1220 3200 0 1 {name=l367 lab=fb_s1}
C {devices/wire_load.sym} 1560 3200 0 0 {name=CW_fb_s2}
C {devices/lab_pin.sym} 1560 3200 0 1 {name=l368 lab=fb_s2}
C {devices/wire_load.sym} 1900 3200 0 0 {name=CW_fb_q}
C {devices/lab_pin.sym} 1900 3200 0 1 {name=l369 lab=fb_q}
C {devices/wire_load.sym} 200 3400 0 0 {name=CW_rst}
C {devices/lab_pin.sym} 200 3400 0 1 {name=l370 lab=rst}
C {devices/wire_load.sym} 540 3400 0 0 {name=CW_up_n}
C {devices/lab_pin.sym} 540 3400 0 1 {name=l371 lab=up_n}
C {devices/wire_load.sym} 880 3400 0 0 {name=CW_dn_n}
C {devices/lab_pin.sym} 880 3400 0 1 {name=l372 lab=dn_n}
C {devices/wire_load.sym} 1220 3400 0 0 {name=CW_up_m}
C {devices/lab_pin.sym} 1220 3400 0 1 {name=l373 lab=up_m}
C {devices/wire_load.sym} 1560 3400 0 0 {name=CW_up_k}
C {devices/lab_pin.sym} 1560 3400 0 1 {name=l374 lab=up_k}
C {devices/wire_load.sym} 1900 3400 0 0 {name=CW_dn_m}
C {devices/lab_pin.sym} 1900 3400 0 1 {name=l375 lab=dn_m}
C {devices/wire_load.sym} 200 3600 0 0 {name=CW_dn_k}
C {devices/lab_pin.sym} 200 3600 0 1 {name=l376 lab=dn_k}
C {devices/wire_load.sym} 540 3600 0 0 {name=CW_up_d}
C {devices/lab_pin.sym} 540 3600 0 1 {name=l377 lab=up_d}
C {devices/wire_load.sym} 880 3600 0 0 {name=CW_up_p}
C {devices/lab_pin.sym} 880 3600 0 1 {name=l378 lab=up_p}
C {devices/wire_load.sym} 1220 3600 0 0 {name=CW_dn_d}
C {devices/lab_pin.sym} 1220 3600 0 1 {name=l379 lab=dn_d}
C {devices/wire_load.sym} 1560 3600 0 0 {name=CW_dn_p}
C {devices/lab_pin.sym} 1560 3600 0 1 {name=l380 lab=dn_p}
C {devices/wire_load.sym} 1900 3600 0 0 {name=CW_rst_m}
C {devices/lab_pin.sym} 1900 3600 0 1 {name=l381 lab=rst_m}
C {devices/wire_load.sym} 200 3800 0 0 {name=CW_rst_k}
C {devices/lab_pin.sym} 200 3800 0 1 {name=l382 lab=rst_k}
C {devices/wire_load.sym} 540 3800 0 0 {name=CW_rst_n}
C {devices/lab_pin.sym} 540 3800 0 1 {name=l383 lab=rst_n}
C {devices/wire_load.sym} 880 3800 0 0 {name=CW_arrived}
C {devices/lab_pin.sym} 880 3800 0 1 {name=l384 lab=arrived}
C {devices/wire_load.sym} 1220 3800 0 0 {name=CW_arr_m1}
C {devices/lab_pin.sym} 1220 3800 0 1 {name=l385 lab=arr_m1}
C {devices/wire_load.sym} 1560 3800 0 0 {name=CW_arr_m2}
C {devices/lab_pin.sym} 1560 3800 0 1 {name=l386 lab=arr_m2}
C {devices/wire_load.sym} 1900 3800 0 0 {name=CW_pending}
C {devices/lab_pin.sym} 1900 3800 0 1 {name=l387 lab=pending}
C {devices/wire_load.sym} 200 4000 0 0 {name=CW_pend_m}
C {devices/lab_pin.sym} 200 4000 0 1 {name=l388 lab=pend_m}
C {devices/wire_load.sym} 540 4000 0 0 {name=CW_near_u}
C {devices/lab_pin.sym} 540 4000 0 1 {name=l389 lab=near_u}
C {devices/wire_load.sym} 880 4000 0 0 {name=CW_near_v}
C {devices/lab_pin.sym} 880 4000 0 1 {name=l390 lab=near_v}
C {devices/wire_load.sym} 1220 4000 0 0 {name=CW_near_b}
C {devices/lab_pin.sym} 1220 4000 0 1 {name=l391 lab=near_b}
C {devices/wire_load.sym} 1560 4000 0 0 {name=CW_near_w}
C {devices/lab_pin.sym} 1560 4000 0 1 {name=l392 lab=near_w}
C {devices/wire_load.sym} 1900 4000 0 0 {name=CW_near_z}
C {devices/lab_pin.sym} 1900 4000 0 1 {name=l393 lab=near_z}
C {devices/wire_load.sym} 200 4200 0 0 {name=CW_far_u}
C {devices/lab_pin.sym} 200 4200 0 1 {name=l394 lab=far_u}
C {devices/wire_load.sym} 540 4200 0 0 {name=CW_far_v}
C {devices/lab_pin.sym} 540 4200 0 1 {name=l395 lab=far_v}
C {devices/wire_load.sym} 880 4200 0 0 {name=CW_far_b}
C {devices/lab_pin.sym} 880 4200 0 1 {name=l396 lab=far_b}
C {devices/wire_load.sym} 1220 4200 0 0 {name=CW_far_w}
C {devices/lab_pin.sym} 1220 4200 0 1 {name=l397 lab=far_w}
C {devices/wire_load.sym} 1560 4200 0 0 {name=CW_far_z}
C {devices/lab_pin.sym} 1560 4200 0 1 {name=l398 lab=far_z}
C {devices/pmos_lvt.sym} 200 4600 0 0 {name=Npup_cross nfin=3}
C {devices/lab_pin.sym} 220 4570 0 1 {name=l437 lab=up}
C {devices/lab_pin.sym} 180 4600 0 0 {name=l438 lab=upb}
C {devices/lab_pin.sym} 220 4630 0 1 {name=l439 lab=vdd}
C {devices/lab_pin.sym} 220 4600 0 1 {name=l440 lab=vdd}
T {3+3 cross pair: up and upb change together, so both halves of each pump switch do} 245 4555 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 540 4600 0 0 {name=Nnup_cross nfin=3}
C {devices/lab_pin.sym} 560 4570 0 1 {name=l441 lab=up}
C {devices/lab_pin.sym} 520 4600 0 0 {name=l442 lab=upb}
C {devices/lab_pin.sym} 560 4630 0 1 {name=l443 lab=vss}
C {devices/lab_pin.sym} 560 4600 0 1 {name=l444 lab=vss}
C {devices/pmos_lvt.sym} 880 4600 0 0 {name=Npupb_cross nfin=3}
C {devices/lab_pin.sym} 900 4570 0 1 {name=l445 lab=upb}
C {devices/lab_pin.sym} 860 4600 0 0 {name=l446 lab=up}
C {devices/lab_pin.sym} 900 4630 0 1 {name=l447 lab=vdd}
C {devices/lab_pin.sym} 900 4600 0 1 {name=l448 lab=vdd}
C {devices/nmos_lvt.sym} 1220 4600 0 0 {name=Nnupb_cross nfin=3}
C {devices/lab_pin.sym} 1240 4570 0 1 {name=l449 lab=upb}
C {devices/lab_pin.sym} 1200 4600 0 0 {name=l450 lab=up}
C {devices/lab_pin.sym} 1240 4630 0 1 {name=l451 lab=vss}
C {devices/lab_pin.sym} 1240 4600 0 1 {name=l452 lab=vss}
C {devices/pmos_lvt.sym} 200 4800 0 0 {name=Npdn_cross nfin=3}
C {devices/lab_pin.sym} 220 4770 0 1 {name=l453 lab=dn}
C {devices/lab_pin.sym} 180 4800 0 0 {name=l454 lab=dnb}
C {devices/lab_pin.sym} 220 4830 0 1 {name=l455 lab=vdd}
C {devices/lab_pin.sym} 220 4800 0 1 {name=l456 lab=vdd}
T {3+3 cross pair, as for up} 245 4755 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 540 4800 0 0 {name=Nndn_cross nfin=3}
C {devices/lab_pin.sym} 560 4770 0 1 {name=l457 lab=dn}
C {devices/lab_pin.sym} 520 4800 0 0 {name=l458 lab=dnb}
C {devices/lab_pin.sym} 560 4830 0 1 {name=l459 lab=vss}
C {devices/lab_pin.sym} 560 4800 0 1 {name=l460 lab=vss}
C {devices/pmos_lvt.sym} 880 4800 0 0 {name=Npdnb_cross nfin=3}
C {devices/lab_pin.sym} 900 4770 0 1 {name=l461 lab=dnb}
C {devices/lab_pin.sym} 860 4800 0 0 {name=l462 lab=dn}
C {devices/lab_pin.sym} 900 4830 0 1 {name=l463 lab=vdd}
C {devices/lab_pin.sym} 900 4800 0 1 {name=l464 lab=vdd}
C {devices/nmos_lvt.sym} 1220 4800 0 0 {name=Nndnb_cross nfin=3}
C {devices/lab_pin.sym} 1240 4770 0 1 {name=l465 lab=dnb}
C {devices/lab_pin.sym} 1200 4800 0 0 {name=l466 lab=dn}
C {devices/lab_pin.sym} 1240 4830 0 1 {name=l467 lab=vss}
C {devices/lab_pin.sym} 1240 4800 0 1 {name=l468 lab=vss}
C {devices/pmos_lvt.sym} 200 5000 0 0 {name=Npref_hold1 nfin=1}
C {devices/lab_pin.sym} 220 4970 0 1 {name=l401 lab=ref_m}
C {devices/lab_pin.sym} 180 5000 0 0 {name=l402 lab=refi0}
C {devices/lab_pin.sym} 220 5030 0 1 {name=l403 lab=vdd}
C {devices/lab_pin.sym} 220 5000 0 1 {name=l404 lab=vdd}
T {1+1: first of two inverters that hold the edge back until sel has opened at ss} 245 4955 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 540 5000 0 0 {name=Nnref_hold1 nfin=1}
C {devices/lab_pin.sym} 560 4970 0 1 {name=l405 lab=ref_m}
C {devices/lab_pin.sym} 520 5000 0 0 {name=l406 lab=refi0}
C {devices/lab_pin.sym} 560 5030 0 1 {name=l407 lab=vss}
C {devices/lab_pin.sym} 560 5000 0 1 {name=l408 lab=vss}
C {devices/pmos_lvt.sym} 900 5000 0 0 {name=Npref_hold2 nfin=2}
C {devices/lab_pin.sym} 920 4970 0 1 {name=l409 lab=refi}
C {devices/lab_pin.sym} 880 5000 0 0 {name=l410 lab=ref_m}
C {devices/lab_pin.sym} 920 5030 0 1 {name=l411 lab=vdd}
C {devices/lab_pin.sym} 920 5000 0 1 {name=l412 lab=vdd}
T {2+2: drives the set stack and the pulse delay} 945 4955 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1240 5000 0 0 {name=Nnref_hold2 nfin=2}
C {devices/lab_pin.sym} 1260 4970 0 1 {name=l413 lab=refi}
C {devices/lab_pin.sym} 1220 5000 0 0 {name=l414 lab=ref_m}
C {devices/lab_pin.sym} 1260 5030 0 1 {name=l415 lab=vss}
C {devices/lab_pin.sym} 1260 5000 0 1 {name=l416 lab=vss}
C {devices/wire_load.sym} 1600 5000 0 0 {name=CW_refi0}
C {devices/lab_pin.sym} 1600 5000 0 1 {name=l417 lab=refi0}
C {devices/wire_load.sym} 1900 5000 0 0 {name=CW_ref_m}
C {devices/lab_pin.sym} 1900 5000 0 1 {name=l418 lab=ref_m}
C {devices/pmos_lvt.sym} 200 5200 0 0 {name=Npfb_hold1 nfin=1}
C {devices/lab_pin.sym} 220 5170 0 1 {name=l419 lab=fb_m}
C {devices/lab_pin.sym} 180 5200 0 0 {name=l420 lab=fbi0}
C {devices/lab_pin.sym} 220 5230 0 1 {name=l421 lab=vdd}
C {devices/lab_pin.sym} 220 5200 0 1 {name=l422 lab=vdd}
T {1+1: first of two inverters that hold the edge back until sel has opened at ss} 245 5155 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 540 5200 0 0 {name=Nnfb_hold1 nfin=1}
C {devices/lab_pin.sym} 560 5170 0 1 {name=l423 lab=fb_m}
C {devices/lab_pin.sym} 520 5200 0 0 {name=l424 lab=fbi0}
C {devices/lab_pin.sym} 560 5230 0 1 {name=l425 lab=vss}
C {devices/lab_pin.sym} 560 5200 0 1 {name=l426 lab=vss}
C {devices/pmos_lvt.sym} 900 5200 0 0 {name=Npfb_hold2 nfin=2}
C {devices/lab_pin.sym} 920 5170 0 1 {name=l427 lab=fbi}
C {devices/lab_pin.sym} 880 5200 0 0 {name=l428 lab=fb_m}
C {devices/lab_pin.sym} 920 5230 0 1 {name=l429 lab=vdd}
C {devices/lab_pin.sym} 920 5200 0 1 {name=l430 lab=vdd}
T {2+2: drives the set stack and the pulse delay} 945 5155 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1240 5200 0 0 {name=Nnfb_hold2 nfin=2}
C {devices/lab_pin.sym} 1260 5170 0 1 {name=l431 lab=fbi}
C {devices/lab_pin.sym} 1220 5200 0 0 {name=l432 lab=fb_m}
C {devices/lab_pin.sym} 1260 5230 0 1 {name=l433 lab=vss}
C {devices/lab_pin.sym} 1260 5200 0 1 {name=l434 lab=vss}
C {devices/wire_load.sym} 1600 5200 0 0 {name=CW_fbi0}
C {devices/lab_pin.sym} 1600 5200 0 1 {name=l435 lab=fbi0}
C {devices/wire_load.sym} 1900 5200 0 0 {name=CW_fb_m}
C {devices/lab_pin.sym} 1900 5200 0 1 {name=l436 lab=fb_m}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -380 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -360 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -340 0 0 {name=p3 lab=ref}
C {devices/ipin.sym} 0 -320 0 0 {name=p4 lab=fb}
C {devices/ipin.sym} 0 -300 0 0 {name=p5 lab=sel}
C {devices/ipin.sym} 0 -280 0 0 {name=p6 lab=pfd_en}
C {devices/ipin.sym} 0 -260 0 0 {name=p7 lab=cal_up}
C {devices/ipin.sym} 0 -240 0 0 {name=p8 lab=cal_dn}
C {devices/opin.sym} 0 -220 0 0 {name=p9 lab=up}
C {devices/opin.sym} 0 -200 0 0 {name=p10 lab=upb}
C {devices/opin.sym} 0 -180 0 0 {name=p11 lab=dn}
C {devices/opin.sym} 0 -160 0 0 {name=p12 lab=dnb}
C {devices/opin.sym} 0 -140 0 0 {name=p13 lab=near}
C {devices/opin.sym} 0 -120 0 0 {name=p14 lab=far}
C {devices/pmos_lvt.sym} 200 100 0 0 {name=Npref_in nfin=2}
T {2+2: same as the tap buffer on fb} 240 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 70 0 1 {name=l1 lab=refi}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=ref}
C {devices/lab_pin.sym} 220 130 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 220 100 0 1 {name=l4 lab=vdd}
C {devices/nmos_lvt.sym} 540 100 0 0 {name=Nnref_in nfin=2}
C {devices/lab_pin.sym} 560 70 0 1 {name=l5 lab=refi}
C {devices/lab_pin.sym} 520 100 0 0 {name=l6 lab=ref}
C {devices/lab_pin.sym} 560 130 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 560 100 0 1 {name=l8 lab=vss}
C {devices/pmos_lvt.sym} 880 100 0 0 {name=Npfb_in nfin=2}
T {2+2: tap buffer, the rule for every ring node} 920 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 70 0 1 {name=l9 lab=fbi}
C {devices/lab_pin.sym} 860 100 0 0 {name=l10 lab=fb}
C {devices/lab_pin.sym} 900 130 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 900 100 0 1 {name=l12 lab=vdd}
C {devices/nmos_lvt.sym} 1220 100 0 0 {name=Nnfb_in nfin=2}
C {devices/lab_pin.sym} 1240 70 0 1 {name=l13 lab=fbi}
C {devices/lab_pin.sym} 1200 100 0 0 {name=l14 lab=fb}
C {devices/lab_pin.sym} 1240 130 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1240 100 0 1 {name=l16 lab=vss}
C {devices/pmos_lvt.sym} 1560 100 0 0 {name=Npsel_in nfin=1}
T {1+1 into a capacitor: the fb gate follows sel about 25 ps late} 1600 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 70 0 1 {name=l17 lab=selb}
C {devices/lab_pin.sym} 1540 100 0 0 {name=l18 lab=sel}
C {devices/lab_pin.sym} 1580 130 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1580 100 0 1 {name=l20 lab=vdd}
C {devices/nmos_lvt.sym} 1900 100 0 0 {name=Nnsel_in nfin=1}
C {devices/lab_pin.sym} 1920 70 0 1 {name=l21 lab=selb}
C {devices/lab_pin.sym} 1880 100 0 0 {name=l22 lab=sel}
C {devices/lab_pin.sym} 1920 130 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1920 100 0 1 {name=l24 lab=vss}
C {devices/cap.sym} 200 300 0 0 {name=Csel_late value=3.2f}
T {a ring edge up to 35 ps late still gets a whole clock pulse} 240 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 270 0 1 {name=l25 lab=selb}
C {devices/lab_pin.sym} 200 330 0 1 {name=l26 lab=vss}
C {devices/pmos_lvt.sym} 540 300 0 0 {name=Npref_late nfin=1}
T {1+1 into a capacitor: ends the clock pulse} 580 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 270 0 1 {name=l27 lab=ref_late}
C {devices/lab_pin.sym} 520 300 0 0 {name=l28 lab=refi}
C {devices/lab_pin.sym} 560 330 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 560 300 0 1 {name=l30 lab=vdd}
C {devices/nmos_lvt.sym} 880 300 0 0 {name=Nnref_late nfin=1}
C {devices/lab_pin.sym} 900 270 0 1 {name=l31 lab=ref_late}
C {devices/lab_pin.sym} 860 300 0 0 {name=l32 lab=refi}
C {devices/lab_pin.sym} 900 330 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 900 300 0 1 {name=l34 lab=vss}
C {devices/cap.sym} 1220 300 0 0 {name=Cref_late value=4f}
T {sets the clock pulse near 45 ps} 1260 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l35 lab=ref_late}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l36 lab=vss}
C {devices/pmos_lvt.sym} 1560 300 0 0 {name=Npref_gate_a nfin=6}
T {NOR3, the vss input matches the sel gate of fb} 1600 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 270 0 1 {name=l37 lab=ref_gate_m1}
C {devices/lab_pin.sym} 1540 300 0 0 {name=l38 lab=refi}
C {devices/lab_pin.sym} 1580 330 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1580 300 0 1 {name=l40 lab=vdd}
C {devices/pmos_lvt.sym} 1900 300 0 0 {name=Npref_gate_b nfin=6}
C {devices/lab_pin.sym} 1920 270 0 1 {name=l41 lab=ref_gate_m2}
C {devices/lab_pin.sym} 1880 300 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1920 330 0 1 {name=l43 lab=ref_gate_m1}
C {devices/lab_pin.sym} 1920 300 0 1 {name=l44 lab=vdd}
C {devices/pmos_lvt.sym} 200 500 0 0 {name=Npref_gate_c nfin=6}
C {devices/lab_pin.sym} 220 470 0 1 {name=l45 lab=ref_pulse}
C {devices/lab_pin.sym} 180 500 0 0 {name=l46 lab=ref_late}
C {devices/lab_pin.sym} 220 530 0 1 {name=l47 lab=ref_gate_m2}
C {devices/lab_pin.sym} 220 500 0 1 {name=l48 lab=vdd}
C {devices/nmos_lvt.sym} 540 500 0 0 {name=Nnref_gate_a nfin=2}
C {devices/lab_pin.sym} 560 470 0 1 {name=l49 lab=ref_pulse}
C {devices/lab_pin.sym} 520 500 0 0 {name=l50 lab=refi}
C {devices/lab_pin.sym} 560 530 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 560 500 0 1 {name=l52 lab=vss}
C {devices/nmos_lvt.sym} 880 500 0 0 {name=Nnref_gate_b nfin=2}
C {devices/lab_pin.sym} 900 470 0 1 {name=l53 lab=ref_pulse}
C {devices/lab_pin.sym} 860 500 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 900 530 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 900 500 0 1 {name=l56 lab=vss}
C {devices/nmos_lvt.sym} 1220 500 0 0 {name=Nnref_gate_c nfin=2}
C {devices/lab_pin.sym} 1240 470 0 1 {name=l57 lab=ref_pulse}
C {devices/lab_pin.sym} 1200 500 0 0 {name=l58 lab=ref_late}
C {devices/lab_pin.sym} 1240 530 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1240 500 0 1 {name=l60 lab=vss}
C {devices/pmos_lvt.sym} 1560 500 0 0 {name=Npref_sharp1 nfin=2}
T {2+2 then 4+4: flop clock} 1600 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 470 0 1 {name=l61 lab=ref_pulse_n}
C {devices/lab_pin.sym} 1540 500 0 0 {name=l62 lab=ref_pulse}
C {devices/lab_pin.sym} 1580 530 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1580 500 0 1 {name=l64 lab=vdd}
C {devices/nmos_lvt.sym} 1900 500 0 0 {name=Nnref_sharp1 nfin=2}
C {devices/lab_pin.sym} 1920 470 0 1 {name=l65 lab=ref_pulse_n}
C {devices/lab_pin.sym} 1880 500 0 0 {name=l66 lab=ref_pulse}
C {devices/lab_pin.sym} 1920 530 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1920 500 0 1 {name=l68 lab=vss}
C {devices/pmos_lvt.sym} 200 700 0 0 {name=Npref_sharp2 nfin=4}
C {devices/lab_pin.sym} 220 670 0 1 {name=l69 lab=ref_clk}
C {devices/lab_pin.sym} 180 700 0 0 {name=l70 lab=ref_pulse_n}
C {devices/lab_pin.sym} 220 730 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 220 700 0 1 {name=l72 lab=vdd}
C {devices/nmos_lvt.sym} 540 700 0 0 {name=Nnref_sharp2 nfin=4}
C {devices/lab_pin.sym} 560 670 0 1 {name=l73 lab=ref_clk}
C {devices/lab_pin.sym} 520 700 0 0 {name=l74 lab=ref_pulse_n}
C {devices/lab_pin.sym} 560 730 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 560 700 0 1 {name=l76 lab=vss}
C {devices/pmos_lvt.sym} 880 700 0 0 {name=Npfb_late nfin=1}
T {same as the ref side} 920 740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 670 0 1 {name=l77 lab=fb_late}
C {devices/lab_pin.sym} 860 700 0 0 {name=l78 lab=fbi}
C {devices/lab_pin.sym} 900 730 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 900 700 0 1 {name=l80 lab=vdd}
C {devices/nmos_lvt.sym} 1220 700 0 0 {name=Nnfb_late nfin=1}
C {devices/lab_pin.sym} 1240 670 0 1 {name=l81 lab=fb_late}
C {devices/lab_pin.sym} 1200 700 0 0 {name=l82 lab=fbi}
C {devices/lab_pin.sym} 1240 730 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1240 700 0 1 {name=l84 lab=vss}
C {devices/cap.sym} 1560 700 0 0 {name=Cfb_late value=4f}
C {devices/lab_pin.sym} 1560 670 0 1 {name=l85 lab=fb_late}
C {devices/lab_pin.sym} 1560 730 0 1 {name=l86 lab=vss}
C {devices/pmos_lvt.sym} 1900 700 0 0 {name=Npfb_gate_a nfin=6}
T {NOR3: fb passes only while sel is high} 1940 740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1920 670 0 1 {name=l87 lab=fb_gate_m1}
C {devices/lab_pin.sym} 1880 700 0 0 {name=l88 lab=fbi}
C {devices/lab_pin.sym} 1920 730 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1920 700 0 1 {name=l90 lab=vdd}
C {devices/pmos_lvt.sym} 200 900 0 0 {name=Npfb_gate_b nfin=6}
C {devices/lab_pin.sym} 220 870 0 1 {name=l91 lab=fb_gate_m2}
C {devices/lab_pin.sym} 180 900 0 0 {name=l92 lab=selb}
C {devices/lab_pin.sym} 220 930 0 1 {name=l93 lab=fb_gate_m1}
C {devices/lab_pin.sym} 220 900 0 1 {name=l94 lab=vdd}
C {devices/pmos_lvt.sym} 540 900 0 0 {name=Npfb_gate_c nfin=6}
C {devices/lab_pin.sym} 560 870 0 1 {name=l95 lab=fb_pulse}
C {devices/lab_pin.sym} 520 900 0 0 {name=l96 lab=fb_late}
C {devices/lab_pin.sym} 560 930 0 1 {name=l97 lab=fb_gate_m2}
C {devices/lab_pin.sym} 560 900 0 1 {name=l98 lab=vdd}
C {devices/nmos_lvt.sym} 880 900 0 0 {name=Nnfb_gate_a nfin=2}
C {devices/lab_pin.sym} 900 870 0 1 {name=l99 lab=fb_pulse}
C {devices/lab_pin.sym} 860 900 0 0 {name=l100 lab=fbi}
C {devices/lab_pin.sym} 900 930 0 1 {name=l101 lab=vss}
C {devices/lab_pin.sym} 900 900 0 1 {name=l102 lab=vss}
C {devices/nmos_lvt.sym} 1220 900 0 0 {name=Nnfb_gate_b nfin=2}
C {devices/lab_pin.sym} 1240 870 0 1 {name=l103 lab=fb_pulse}
C {devices/lab_pin.sym} 1200 900 0 0 {name=l104 lab=selb}
C {devices/lab_pin.sym} 1240 930 0 1 {name=l105 lab=vss}
C {devices/lab_pin.sym} 1240 900 0 1 {name=l106 lab=vss}
C {devices/nmos_lvt.sym} 1560 900 0 0 {name=Nnfb_gate_c nfin=2}
C {devices/lab_pin.sym} 1580 870 0 1 {name=l107 lab=fb_pulse}
C {devices/lab_pin.sym} 1540 900 0 0 {name=l108 lab=fb_late}
C {devices/lab_pin.sym} 1580 930 0 1 {name=l109 lab=vss}
C {devices/lab_pin.sym} 1580 900 0 1 {name=l110 lab=vss}
C {devices/pmos_lvt.sym} 1900 900 0 0 {name=Npfb_sharp1 nfin=2}
C {devices/lab_pin.sym} 1920 870 0 1 {name=l111 lab=fb_pulse_n}
C {devices/lab_pin.sym} 1880 900 0 0 {name=l112 lab=fb_pulse}
C {devices/lab_pin.sym} 1920 930 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1920 900 0 1 {name=l114 lab=vdd}
C {devices/nmos_lvt.sym} 200 1100 0 0 {name=Nnfb_sharp1 nfin=2}
C {devices/lab_pin.sym} 220 1070 0 1 {name=l115 lab=fb_pulse_n}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l116 lab=fb_pulse}
C {devices/lab_pin.sym} 220 1130 0 1 {name=l117 lab=vss}
C {devices/lab_pin.sym} 220 1100 0 1 {name=l118 lab=vss}
C {devices/pmos_lvt.sym} 540 1100 0 0 {name=Npfb_sharp2 nfin=4}
C {devices/lab_pin.sym} 560 1070 0 1 {name=l119 lab=fb_clk}
C {devices/lab_pin.sym} 520 1100 0 0 {name=l120 lab=fb_pulse_n}
C {devices/lab_pin.sym} 560 1130 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 560 1100 0 1 {name=l122 lab=vdd}
C {devices/nmos_lvt.sym} 880 1100 0 0 {name=Nnfb_sharp2 nfin=4}
C {devices/lab_pin.sym} 900 1070 0 1 {name=l123 lab=fb_clk}
C {devices/lab_pin.sym} 860 1100 0 0 {name=l124 lab=fb_pulse_n}
C {devices/lab_pin.sym} 900 1130 0 1 {name=l125 lab=vss}
C {devices/lab_pin.sym} 900 1100 0 1 {name=l126 lab=vss}
C {devices/dffasrhqn.sym} 1220 1100 0 0 {name=Xref}
T {kit flop, D high} 1265 1055 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 1060 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1180 1070 0 0 {name=l128 lab=vdd}
C {devices/lab_pin.sym} 1180 1080 0 0 {name=l129 lab=ref_clk}
C {devices/lab_pin.sym} 1180 1090 0 0 {name=l130 lab=vdd}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l131 lab=rstn}
C {devices/lab_pin.sym} 1180 1110 0 0 {name=l132 lab=vdd}
C {devices/lab_pin.sym} 1260 1100 0 1 {name=l133 lab=ref_qn}
C {devices/dffasrhqn.sym} 1560 1100 0 0 {name=Xfb}
T {kit flop, D high} 1605 1055 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 1060 0 0 {name=l134 lab=vss}
C {devices/lab_pin.sym} 1520 1070 0 0 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 1520 1080 0 0 {name=l136 lab=fb_clk}
C {devices/lab_pin.sym} 1520 1090 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 1520 1100 0 0 {name=l138 lab=rstn}
C {devices/lab_pin.sym} 1520 1110 0 0 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 1600 1100 0 1 {name=l140 lab=fb_qn}
C {devices/pmos_lvt.sym} 1900 1100 0 0 {name=Npbotha nfin=2}
T {NOR2: both flops set} 1940 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1920 1070 0 1 {name=l141 lab=both_m}
C {devices/lab_pin.sym} 1880 1100 0 0 {name=l142 lab=ref_qn}
C {devices/lab_pin.sym} 1920 1130 0 1 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 1920 1100 0 1 {name=l144 lab=vdd}
C {devices/pmos_lvt.sym} 200 1300 0 0 {name=Npbothb nfin=2}
C {devices/lab_pin.sym} 220 1270 0 1 {name=l145 lab=both}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l146 lab=fb_qn}
C {devices/lab_pin.sym} 220 1330 0 1 {name=l147 lab=both_m}
C {devices/lab_pin.sym} 220 1300 0 1 {name=l148 lab=vdd}
C {devices/nmos_lvt.sym} 540 1300 0 0 {name=Nnbotha nfin=2}
C {devices/lab_pin.sym} 560 1270 0 1 {name=l149 lab=both}
C {devices/lab_pin.sym} 520 1300 0 0 {name=l150 lab=ref_qn}
C {devices/lab_pin.sym} 560 1330 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 560 1300 0 1 {name=l152 lab=vss}
C {devices/nmos_lvt.sym} 880 1300 0 0 {name=Nnbothb nfin=2}
C {devices/lab_pin.sym} 900 1270 0 1 {name=l153 lab=both}
C {devices/lab_pin.sym} 860 1300 0 0 {name=l154 lab=fb_qn}
C {devices/lab_pin.sym} 900 1330 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 900 1300 0 1 {name=l156 lab=vss}
C {devices/cap.sym} 1220 1300 0 0 {name=Cboth value=1f}
T {holds the reset low long enough for the kit flop} 1260 1340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 1270 0 1 {name=l157 lab=both}
C {devices/lab_pin.sym} 1220 1330 0 1 {name=l158 lab=vss}
C {devices/pmos_lvt.sym} 1560 1300 0 0 {name=Npen_in nfin=2}
C {devices/lab_pin.sym} 1580 1270 0 1 {name=l159 lab=enb}
C {devices/lab_pin.sym} 1540 1300 0 0 {name=l160 lab=pfd_en}
C {devices/lab_pin.sym} 1580 1330 0 1 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 1580 1300 0 1 {name=l162 lab=vdd}
C {devices/nmos_lvt.sym} 1900 1300 0 0 {name=Nnen_in nfin=2}
C {devices/lab_pin.sym} 1920 1270 0 1 {name=l163 lab=enb}
C {devices/lab_pin.sym} 1880 1300 0 0 {name=l164 lab=pfd_en}
C {devices/lab_pin.sym} 1920 1330 0 1 {name=l165 lab=vss}
C {devices/lab_pin.sym} 1920 1300 0 1 {name=l166 lab=vss}
C {devices/pmos_lvt.sym} 200 1500 0 0 {name=Npreseta nfin=4}
T {NOR2: reset on both or on disable} 240 1540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 1470 0 1 {name=l167 lab=reset_m}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l168 lab=both}
C {devices/lab_pin.sym} 220 1530 0 1 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 220 1500 0 1 {name=l170 lab=vdd}
C {devices/pmos_lvt.sym} 540 1500 0 0 {name=Npresetb nfin=4}
C {devices/lab_pin.sym} 560 1470 0 1 {name=l171 lab=rstn}
C {devices/lab_pin.sym} 520 1500 0 0 {name=l172 lab=enb}
C {devices/lab_pin.sym} 560 1530 0 1 {name=l173 lab=reset_m}
C {devices/lab_pin.sym} 560 1500 0 1 {name=l174 lab=vdd}
C {devices/nmos_lvt.sym} 880 1500 0 0 {name=Nnreseta nfin=2}
C {devices/lab_pin.sym} 900 1470 0 1 {name=l175 lab=rstn}
C {devices/lab_pin.sym} 860 1500 0 0 {name=l176 lab=both}
C {devices/lab_pin.sym} 900 1530 0 1 {name=l177 lab=vss}
C {devices/lab_pin.sym} 900 1500 0 1 {name=l178 lab=vss}
C {devices/nmos_lvt.sym} 1220 1500 0 0 {name=Nnresetb nfin=2}
C {devices/lab_pin.sym} 1240 1470 0 1 {name=l179 lab=rstn}
C {devices/lab_pin.sym} 1200 1500 0 0 {name=l180 lab=enb}
C {devices/lab_pin.sym} 1240 1530 0 1 {name=l181 lab=vss}
C {devices/lab_pin.sym} 1240 1500 0 1 {name=l182 lab=vss}
C {devices/pmos_lvt.sym} 1560 1500 0 0 {name=Npup_cala nfin=2}
T {NAND2: forced up while sel is high} 1600 1540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 1470 0 1 {name=l183 lab=up_caln}
C {devices/lab_pin.sym} 1540 1500 0 0 {name=l184 lab=cal_up}
C {devices/lab_pin.sym} 1580 1530 0 1 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 1580 1500 0 1 {name=l186 lab=vdd}
C {devices/pmos_lvt.sym} 1900 1500 0 0 {name=Npup_calb nfin=2}
C {devices/lab_pin.sym} 1920 1470 0 1 {name=l187 lab=up_caln}
C {devices/lab_pin.sym} 1880 1500 0 0 {name=l188 lab=sel}
C {devices/lab_pin.sym} 1920 1530 0 1 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 1920 1500 0 1 {name=l190 lab=vdd}
C {devices/nmos_lvt.sym} 200 1700 0 0 {name=Nnup_cala nfin=2}
C {devices/lab_pin.sym} 220 1670 0 1 {name=l191 lab=up_caln}
C {devices/lab_pin.sym} 180 1700 0 0 {name=l192 lab=cal_up}
C {devices/lab_pin.sym} 220 1730 0 1 {name=l193 lab=up_cal_m}
C {devices/lab_pin.sym} 220 1700 0 1 {name=l194 lab=vss}
C {devices/nmos_lvt.sym} 540 1700 0 0 {name=Nnup_calb nfin=2}
C {devices/lab_pin.sym} 560 1670 0 1 {name=l195 lab=up_cal_m}
C {devices/lab_pin.sym} 520 1700 0 0 {name=l196 lab=sel}
C {devices/lab_pin.sym} 560 1730 0 1 {name=l197 lab=vss}
C {devices/lab_pin.sym} 560 1700 0 1 {name=l198 lab=vss}
C {devices/pmos_lvt.sym} 880 1700 0 0 {name=Npup_ora nfin=2}
T {NAND2: detector or forced pulse} 920 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 1670 0 1 {name=l199 lab=up_a}
C {devices/lab_pin.sym} 860 1700 0 0 {name=l200 lab=ref_qn}
C {devices/lab_pin.sym} 900 1730 0 1 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 900 1700 0 1 {name=l202 lab=vdd}
C {devices/pmos_lvt.sym} 1220 1700 0 0 {name=Npup_orb nfin=2}
C {devices/lab_pin.sym} 1240 1670 0 1 {name=l203 lab=up_a}
C {devices/lab_pin.sym} 1200 1700 0 0 {name=l204 lab=up_caln}
C {devices/lab_pin.sym} 1240 1730 0 1 {name=l205 lab=vdd}
C {devices/lab_pin.sym} 1240 1700 0 1 {name=l206 lab=vdd}
C {devices/nmos_lvt.sym} 1560 1700 0 0 {name=Nnup_ora nfin=2}
C {devices/lab_pin.sym} 1580 1670 0 1 {name=l207 lab=up_a}
C {devices/lab_pin.sym} 1540 1700 0 0 {name=l208 lab=ref_qn}
C {devices/lab_pin.sym} 1580 1730 0 1 {name=l209 lab=up_or_m}
C {devices/lab_pin.sym} 1580 1700 0 1 {name=l210 lab=vss}
C {devices/nmos_lvt.sym} 1900 1700 0 0 {name=Nnup_orb nfin=2}
C {devices/lab_pin.sym} 1920 1670 0 1 {name=l211 lab=up_or_m}
C {devices/lab_pin.sym} 1880 1700 0 0 {name=l212 lab=up_caln}
C {devices/lab_pin.sym} 1920 1730 0 1 {name=l213 lab=vss}
C {devices/lab_pin.sym} 1920 1700 0 1 {name=l214 lab=vss}
C {devices/pmos_lvt.sym} 200 1900 0 0 {name=Npup_inv1 nfin=2}
T {two inverters to up} 240 1940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 1870 0 1 {name=l215 lab=up_ab}
C {devices/lab_pin.sym} 180 1900 0 0 {name=l216 lab=up_a}
C {devices/lab_pin.sym} 220 1930 0 1 {name=l217 lab=vdd}
C {devices/lab_pin.sym} 220 1900 0 1 {name=l218 lab=vdd}
C {devices/nmos_lvt.sym} 540 1900 0 0 {name=Nnup_inv1 nfin=2}
C {devices/lab_pin.sym} 560 1870 0 1 {name=l219 lab=up_ab}
C {devices/lab_pin.sym} 520 1900 0 0 {name=l220 lab=up_a}
C {devices/lab_pin.sym} 560 1930 0 1 {name=l221 lab=vss}
C {devices/lab_pin.sym} 560 1900 0 1 {name=l222 lab=vss}
C {devices/pmos_lvt.sym} 880 1900 0 0 {name=Npup_pos nfin=4}
T {4+4: drives the pump switches} 920 1940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 1870 0 1 {name=l223 lab=up}
C {devices/lab_pin.sym} 860 1900 0 0 {name=l224 lab=up_ab}
C {devices/lab_pin.sym} 900 1930 0 1 {name=l225 lab=vdd}
C {devices/lab_pin.sym} 900 1900 0 1 {name=l226 lab=vdd}
C {devices/nmos_lvt.sym} 1220 1900 0 0 {name=Nnup_pos nfin=4}
C {devices/lab_pin.sym} 1240 1870 0 1 {name=l227 lab=up}
C {devices/lab_pin.sym} 1200 1900 0 0 {name=l228 lab=up_ab}
C {devices/lab_pin.sym} 1240 1930 0 1 {name=l229 lab=vss}
C {devices/lab_pin.sym} 1240 1900 0 1 {name=l230 lab=vss}
C {devices/nmos_lvt.sym} 1560 1900 0 0 {name=Nnup_pass nfin=2}
T {pass gate: delay of one inverter, so upb lines up with up} 1600 1940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 1870 0 1 {name=l231 lab=up_ap}
C {devices/lab_pin.sym} 1540 1900 0 0 {name=l232 lab=vdd}
C {devices/lab_pin.sym} 1580 1930 0 1 {name=l233 lab=up_a}
C {devices/lab_pin.sym} 1580 1900 0 1 {name=l234 lab=vss}
C {devices/pmos_lvt.sym} 1900 1900 0 0 {name=Npup_pass nfin=2}
C {devices/lab_pin.sym} 1920 1870 0 1 {name=l235 lab=up_ap}
C {devices/lab_pin.sym} 1880 1900 0 0 {name=l236 lab=vss}
C {devices/lab_pin.sym} 1920 1930 0 1 {name=l237 lab=up_a}
C {devices/lab_pin.sym} 1920 1900 0 1 {name=l238 lab=vdd}
C {devices/pmos_lvt.sym} 200 2100 0 0 {name=Npup_neg nfin=4}
C {devices/lab_pin.sym} 220 2070 0 1 {name=l239 lab=upb}
C {devices/lab_pin.sym} 180 2100 0 0 {name=l240 lab=up_ap}
C {devices/lab_pin.sym} 220 2130 0 1 {name=l241 lab=vdd}
C {devices/lab_pin.sym} 220 2100 0 1 {name=l242 lab=vdd}
C {devices/nmos_lvt.sym} 540 2100 0 0 {name=Nnup_neg nfin=4}
C {devices/lab_pin.sym} 560 2070 0 1 {name=l243 lab=upb}
C {devices/lab_pin.sym} 520 2100 0 0 {name=l244 lab=up_ap}
C {devices/lab_pin.sym} 560 2130 0 1 {name=l245 lab=vss}
C {devices/lab_pin.sym} 560 2100 0 1 {name=l246 lab=vss}
C {devices/pmos_lvt.sym} 880 2100 0 0 {name=Npdn_cala nfin=2}
T {same as the up side} 920 2140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 2070 0 1 {name=l247 lab=dn_caln}
C {devices/lab_pin.sym} 860 2100 0 0 {name=l248 lab=cal_dn}
C {devices/lab_pin.sym} 900 2130 0 1 {name=l249 lab=vdd}
C {devices/lab_pin.sym} 900 2100 0 1 {name=l250 lab=vdd}
C {devices/pmos_lvt.sym} 1220 2100 0 0 {name=Npdn_calb nfin=2}
C {devices/lab_pin.sym} 1240 2070 0 1 {name=l251 lab=dn_caln}
C {devices/lab_pin.sym} 1200 2100 0 0 {name=l252 lab=sel}
C {devices/lab_pin.sym} 1240 2130 0 1 {name=l253 lab=vdd}
C {devices/lab_pin.sym} 1240 2100 0 1 {name=l254 lab=vdd}
C {devices/nmos_lvt.sym} 1560 2100 0 0 {name=Nndn_cala nfin=2}
C {devices/lab_pin.sym} 1580 2070 0 1 {name=l255 lab=dn_caln}
C {devices/lab_pin.sym} 1540 2100 0 0 {name=l256 lab=cal_dn}
C {devices/lab_pin.sym} 1580 2130 0 1 {name=l257 lab=dn_cal_m}
C {devices/lab_pin.sym} 1580 2100 0 1 {name=l258 lab=vss}
C {devices/nmos_lvt.sym} 1900 2100 0 0 {name=Nndn_calb nfin=2}
C {devices/lab_pin.sym} 1920 2070 0 1 {name=l259 lab=dn_cal_m}
C {devices/lab_pin.sym} 1880 2100 0 0 {name=l260 lab=sel}
C {devices/lab_pin.sym} 1920 2130 0 1 {name=l261 lab=vss}
C {devices/lab_pin.sym} 1920 2100 0 1 {name=l262 lab=vss}
C {devices/pmos_lvt.sym} 200 2300 0 0 {name=Npdn_ora nfin=2}
C {devices/lab_pin.sym} 220 2270 0 1 {name=l263 lab=dn_a}
C {devices/lab_pin.sym} 180 2300 0 0 {name=l264 lab=fb_qn}
C {devices/lab_pin.sym} 220 2330 0 1 {name=l265 lab=vdd}
C {devices/lab_pin.sym} 220 2300 0 1 {name=l266 lab=vdd}
C {devices/pmos_lvt.sym} 540 2300 0 0 {name=Npdn_orb nfin=2}
C {devices/lab_pin.sym} 560 2270 0 1 {name=l267 lab=dn_a}
C {devices/lab_pin.sym} 520 2300 0 0 {name=l268 lab=dn_caln}
C {devices/lab_pin.sym} 560 2330 0 1 {name=l269 lab=vdd}
C {devices/lab_pin.sym} 560 2300 0 1 {name=l270 lab=vdd}
C {devices/nmos_lvt.sym} 880 2300 0 0 {name=Nndn_ora nfin=2}
C {devices/lab_pin.sym} 900 2270 0 1 {name=l271 lab=dn_a}
C {devices/lab_pin.sym} 860 2300 0 0 {name=l272 lab=fb_qn}
C {devices/lab_pin.sym} 900 2330 0 1 {name=l273 lab=dn_or_m}
C {devices/lab_pin.sym} 900 2300 0 1 {name=l274 lab=vss}
C {devices/nmos_lvt.sym} 1220 2300 0 0 {name=Nndn_orb nfin=2}
C {devices/lab_pin.sym} 1240 2270 0 1 {name=l275 lab=dn_or_m}
C {devices/lab_pin.sym} 1200 2300 0 0 {name=l276 lab=dn_caln}
C {devices/lab_pin.sym} 1240 2330 0 1 {name=l277 lab=vss}
C {devices/lab_pin.sym} 1240 2300 0 1 {name=l278 lab=vss}
C {devices/pmos_lvt.sym} 1560 2300 0 0 {name=Npdn_inv1 nfin=2}
C {devices/lab_pin.sym} 1580 2270 0 1 {name=l279 lab=dn_ab}
C {devices/lab_pin.sym} 1540 2300 0 0 {name=l280 lab=dn_a}
C {devices/lab_pin.sym} 1580 2330 0 1 {name=l281 lab=vdd}
C {devices/lab_pin.sym} 1580 2300 0 1 {name=l282 lab=vdd}
C {devices/nmos_lvt.sym} 1900 2300 0 0 {name=Nndn_inv1 nfin=2}
C {devices/lab_pin.sym} 1920 2270 0 1 {name=l283 lab=dn_ab}
C {devices/lab_pin.sym} 1880 2300 0 0 {name=l284 lab=dn_a}
C {devices/lab_pin.sym} 1920 2330 0 1 {name=l285 lab=vss}
C {devices/lab_pin.sym} 1920 2300 0 1 {name=l286 lab=vss}
C {devices/pmos_lvt.sym} 200 2500 0 0 {name=Npdn_pos nfin=4}
C {devices/lab_pin.sym} 220 2470 0 1 {name=l287 lab=dn}
C {devices/lab_pin.sym} 180 2500 0 0 {name=l288 lab=dn_ab}
C {devices/lab_pin.sym} 220 2530 0 1 {name=l289 lab=vdd}
C {devices/lab_pin.sym} 220 2500 0 1 {name=l290 lab=vdd}
C {devices/nmos_lvt.sym} 540 2500 0 0 {name=Nndn_pos nfin=4}
C {devices/lab_pin.sym} 560 2470 0 1 {name=l291 lab=dn}
C {devices/lab_pin.sym} 520 2500 0 0 {name=l292 lab=dn_ab}
C {devices/lab_pin.sym} 560 2530 0 1 {name=l293 lab=vss}
C {devices/lab_pin.sym} 560 2500 0 1 {name=l294 lab=vss}
C {devices/nmos_lvt.sym} 880 2500 0 0 {name=Nndn_pass nfin=2}
C {devices/lab_pin.sym} 900 2470 0 1 {name=l295 lab=dn_ap}
C {devices/lab_pin.sym} 860 2500 0 0 {name=l296 lab=vdd}
C {devices/lab_pin.sym} 900 2530 0 1 {name=l297 lab=dn_a}
C {devices/lab_pin.sym} 900 2500 0 1 {name=l298 lab=vss}
C {devices/pmos_lvt.sym} 1220 2500 0 0 {name=Npdn_pass nfin=2}
C {devices/lab_pin.sym} 1240 2470 0 1 {name=l299 lab=dn_ap}
C {devices/lab_pin.sym} 1200 2500 0 0 {name=l300 lab=vss}
C {devices/lab_pin.sym} 1240 2530 0 1 {name=l301 lab=dn_a}
C {devices/lab_pin.sym} 1240 2500 0 1 {name=l302 lab=vdd}
C {devices/pmos_lvt.sym} 1560 2500 0 0 {name=Npdn_neg nfin=4}
C {devices/lab_pin.sym} 1580 2470 0 1 {name=l303 lab=dnb}
C {devices/lab_pin.sym} 1540 2500 0 0 {name=l304 lab=dn_ap}
C {devices/lab_pin.sym} 1580 2530 0 1 {name=l305 lab=vdd}
C {devices/lab_pin.sym} 1580 2500 0 1 {name=l306 lab=vdd}
C {devices/nmos_lvt.sym} 1900 2500 0 0 {name=Nndn_neg nfin=4}
C {devices/lab_pin.sym} 1920 2470 0 1 {name=l307 lab=dnb}
C {devices/lab_pin.sym} 1880 2500 0 0 {name=l308 lab=dn_ap}
C {devices/lab_pin.sym} 1920 2530 0 1 {name=l309 lab=vss}
C {devices/lab_pin.sym} 1920 2500 0 1 {name=l310 lab=vss}
C {devices/pmos_lvt.sym} 200 2700 0 0 {name=Npref_near nfin=1}
T {1+1 into a capacitor: ref_q late by the near limit} 240 2740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 2670 0 1 {name=l311 lab=ref_near}
C {devices/lab_pin.sym} 180 2700 0 0 {name=l312 lab=ref_qn}
C {devices/lab_pin.sym} 220 2730 0 1 {name=l313 lab=vdd}
C {devices/lab_pin.sym} 220 2700 0 1 {name=l314 lab=vdd}
C {devices/nmos_lvt.sym} 540 2700 0 0 {name=Nnref_near nfin=1}
C {devices/lab_pin.sym} 560 2670 0 1 {name=l315 lab=ref_near}
C {devices/lab_pin.sym} 520 2700 0 0 {name=l316 lab=ref_qn}
C {devices/lab_pin.sym} 560 2730 0 1 {name=l317 lab=vss}
C {devices/lab_pin.sym} 560 2700 0 1 {name=l318 lab=vss}
C {devices/cap.sym} 880 2700 0 0 {name=Cref_near value=1.1f}
T {set by simulation for 20 ps} 920 2740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 880 2670 0 1 {name=l319 lab=ref_near}
C {devices/lab_pin.sym} 880 2730 0 1 {name=l320 lab=vss}
C {devices/pmos_lvt.sym} 1220 2700 0 0 {name=Npref_far nfin=1}
T {1+1 into a capacitor: ref_q late by the far limit} 1260 2740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1240 2670 0 1 {name=l321 lab=ref_far}
C {devices/lab_pin.sym} 1200 2700 0 0 {name=l322 lab=ref_qn}
C {devices/lab_pin.sym} 1240 2730 0 1 {name=l323 lab=vdd}
C {devices/lab_pin.sym} 1240 2700 0 1 {name=l324 lab=vdd}
C {devices/nmos_lvt.sym} 1560 2700 0 0 {name=Nnref_far nfin=1}
C {devices/lab_pin.sym} 1580 2670 0 1 {name=l325 lab=ref_far}
C {devices/lab_pin.sym} 1540 2700 0 0 {name=l326 lab=ref_qn}
C {devices/lab_pin.sym} 1580 2730 0 1 {name=l327 lab=vss}
C {devices/lab_pin.sym} 1580 2700 0 1 {name=l328 lab=vss}
C {devices/cap.sym} 1900 2700 0 0 {name=Cref_far value=1.35f}
T {set by simulation for 30 ps} 1940 2740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1900 2670 0 1 {name=l329 lab=ref_far}
C {devices/lab_pin.sym} 1900 2730 0 1 {name=l330 lab=vss}
C {devices/pmos_lvt.sym} 200 2900 0 0 {name=Npfb_near nfin=1}
T {same as the ref side} 240 2940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 2870 0 1 {name=l331 lab=fb_near}
C {devices/lab_pin.sym} 180 2900 0 0 {name=l332 lab=fb_qn}
C {devices/lab_pin.sym} 220 2930 0 1 {name=l333 lab=vdd}
C {devices/lab_pin.sym} 220 2900 0 1 {name=l334 lab=vdd}
C {devices/nmos_lvt.sym} 540 2900 0 0 {name=Nnfb_near nfin=1}
C {devices/lab_pin.sym} 560 2870 0 1 {name=l335 lab=fb_near}
C {devices/lab_pin.sym} 520 2900 0 0 {name=l336 lab=fb_qn}
C {devices/lab_pin.sym} 560 2930 0 1 {name=l337 lab=vss}
C {devices/lab_pin.sym} 560 2900 0 1 {name=l338 lab=vss}
C {devices/cap.sym} 880 2900 0 0 {name=Cfb_near value=1.1f}
C {devices/lab_pin.sym} 880 2870 0 1 {name=l339 lab=fb_near}
C {devices/lab_pin.sym} 880 2930 0 1 {name=l340 lab=vss}
C {devices/pmos_lvt.sym} 1220 2900 0 0 {name=Npfb_far nfin=1}
C {devices/lab_pin.sym} 1240 2870 0 1 {name=l341 lab=fb_far}
C {devices/lab_pin.sym} 1200 2900 0 0 {name=l342 lab=fb_qn}
C {devices/lab_pin.sym} 1240 2930 0 1 {name=l343 lab=vdd}
C {devices/lab_pin.sym} 1240 2900 0 1 {name=l344 lab=vdd}
C {devices/nmos_lvt.sym} 1560 2900 0 0 {name=Nnfb_far nfin=1}
C {devices/lab_pin.sym} 1580 2870 0 1 {name=l345 lab=fb_far}
C {devices/lab_pin.sym} 1540 2900 0 0 {name=l346 lab=fb_qn}
C {devices/lab_pin.sym} 1580 2930 0 1 {name=l347 lab=vss}
C {devices/lab_pin.sym} 1580 2900 0 1 {name=l348 lab=vss}
C {devices/cap.sym} 1900 2900 0 0 {name=Cfb_far value=1.35f}
C {devices/lab_pin.sym} 1900 2870 0 1 {name=l349 lab=fb_far}
C {devices/lab_pin.sym} 1900 2930 0 1 {name=l350 lab=vss}
C {devices/pmos_lvt.sym} 200 3100 0 0 {name=Npnear_da nfin=2}
T {NOR2: neither late copy up yet} 240 3140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 3070 0 1 {name=l351 lab=near_d_m}
C {devices/lab_pin.sym} 180 3100 0 0 {name=l352 lab=ref_near}
C {devices/lab_pin.sym} 220 3130 0 1 {name=l353 lab=vdd}
C {devices/lab_pin.sym} 220 3100 0 1 {name=l354 lab=vdd}
C {devices/pmos_lvt.sym} 540 3100 0 0 {name=Npnear_db nfin=2}
C {devices/lab_pin.sym} 560 3070 0 1 {name=l355 lab=near_d}
C {devices/lab_pin.sym} 520 3100 0 0 {name=l356 lab=fb_near}
C {devices/lab_pin.sym} 560 3130 0 1 {name=l357 lab=near_d_m}
C {devices/lab_pin.sym} 560 3100 0 1 {name=l358 lab=vdd}
C {devices/nmos_lvt.sym} 880 3100 0 0 {name=Nnnear_da nfin=2}
C {devices/lab_pin.sym} 900 3070 0 1 {name=l359 lab=near_d}
C {devices/lab_pin.sym} 860 3100 0 0 {name=l360 lab=ref_near}
C {devices/lab_pin.sym} 900 3130 0 1 {name=l361 lab=vss}
C {devices/lab_pin.sym} 900 3100 0 1 {name=l362 lab=vss}
C {devices/nmos_lvt.sym} 1220 3100 0 0 {name=Nnnear_db nfin=2}
C {devices/lab_pin.sym} 1240 3070 0 1 {name=l363 lab=near_d}
C {devices/lab_pin.sym} 1200 3100 0 0 {name=l364 lab=fb_near}
C {devices/lab_pin.sym} 1240 3130 0 1 {name=l365 lab=vss}
C {devices/lab_pin.sym} 1240 3100 0 1 {name=l366 lab=vss}
C {devices/pmos_lvt.sym} 1560 3100 0 0 {name=Npfar_da nfin=2}
T {NOR2: low once either late copy is up} 1600 3140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 3070 0 1 {name=l367 lab=far_d_m}
C {devices/lab_pin.sym} 1540 3100 0 0 {name=l368 lab=ref_far}
C {devices/lab_pin.sym} 1580 3130 0 1 {name=l369 lab=vdd}
C {devices/lab_pin.sym} 1580 3100 0 1 {name=l370 lab=vdd}
C {devices/pmos_lvt.sym} 1900 3100 0 0 {name=Npfar_db nfin=2}
C {devices/lab_pin.sym} 1920 3070 0 1 {name=l371 lab=far_db}
C {devices/lab_pin.sym} 1880 3100 0 0 {name=l372 lab=fb_far}
C {devices/lab_pin.sym} 1920 3130 0 1 {name=l373 lab=far_d_m}
C {devices/lab_pin.sym} 1920 3100 0 1 {name=l374 lab=vdd}
C {devices/nmos_lvt.sym} 200 3300 0 0 {name=Nnfar_da nfin=2}
C {devices/lab_pin.sym} 220 3270 0 1 {name=l375 lab=far_db}
C {devices/lab_pin.sym} 180 3300 0 0 {name=l376 lab=ref_far}
C {devices/lab_pin.sym} 220 3330 0 1 {name=l377 lab=vss}
C {devices/lab_pin.sym} 220 3300 0 1 {name=l378 lab=vss}
C {devices/nmos_lvt.sym} 540 3300 0 0 {name=Nnfar_db nfin=2}
C {devices/lab_pin.sym} 560 3270 0 1 {name=l379 lab=far_db}
C {devices/lab_pin.sym} 520 3300 0 0 {name=l380 lab=fb_far}
C {devices/lab_pin.sym} 560 3330 0 1 {name=l381 lab=vss}
C {devices/lab_pin.sym} 560 3300 0 1 {name=l382 lab=vss}
C {devices/pmos_lvt.sym} 880 3300 0 0 {name=Npsample nfin=2}
T {sampling clock} 920 3340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 3270 0 1 {name=l383 lab=bothb}
C {devices/lab_pin.sym} 860 3300 0 0 {name=l384 lab=both}
C {devices/lab_pin.sym} 900 3330 0 1 {name=l385 lab=vdd}
C {devices/lab_pin.sym} 900 3300 0 1 {name=l386 lab=vdd}
C {devices/nmos_lvt.sym} 1220 3300 0 0 {name=Nnsample nfin=2}
C {devices/lab_pin.sym} 1240 3270 0 1 {name=l387 lab=bothb}
C {devices/lab_pin.sym} 1200 3300 0 0 {name=l388 lab=both}
C {devices/lab_pin.sym} 1240 3330 0 1 {name=l389 lab=vss}
C {devices/lab_pin.sym} 1240 3300 0 1 {name=l390 lab=vss}
C {devices/pmos_lvt.sym} 1560 3300 0 0 {name=Npnm_a nfin=2}
T {near master: clocked inverter, open while both is low} 1600 3340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 3270 0 1 {name=l391 lab=nm_p}
C {devices/lab_pin.sym} 1540 3300 0 0 {name=l392 lab=near_d}
C {devices/lab_pin.sym} 1580 3330 0 1 {name=l393 lab=vdd}
C {devices/lab_pin.sym} 1580 3300 0 1 {name=l394 lab=vdd}
C {devices/pmos_lvt.sym} 1900 3300 0 0 {name=Npnm_b nfin=2}
C {devices/lab_pin.sym} 1920 3270 0 1 {name=l395 lab=near_m}
C {devices/lab_pin.sym} 1880 3300 0 0 {name=l396 lab=both}
C {devices/lab_pin.sym} 1920 3330 0 1 {name=l397 lab=nm_p}
C {devices/lab_pin.sym} 1920 3300 0 1 {name=l398 lab=vdd}
C {devices/nmos_lvt.sym} 200 3500 0 0 {name=Nnnm_b nfin=2}
C {devices/lab_pin.sym} 220 3470 0 1 {name=l399 lab=near_m}
C {devices/lab_pin.sym} 180 3500 0 0 {name=l400 lab=bothb}
C {devices/lab_pin.sym} 220 3530 0 1 {name=l401 lab=nm_n}
C {devices/lab_pin.sym} 220 3500 0 1 {name=l402 lab=vss}
C {devices/nmos_lvt.sym} 540 3500 0 0 {name=Nnnm_a nfin=2}
C {devices/lab_pin.sym} 560 3470 0 1 {name=l403 lab=nm_n}
C {devices/lab_pin.sym} 520 3500 0 0 {name=l404 lab=near_d}
C {devices/lab_pin.sym} 560 3530 0 1 {name=l405 lab=vss}
C {devices/lab_pin.sym} 560 3500 0 1 {name=l406 lab=vss}
C {devices/pmos_lvt.sym} 880 3500 0 0 {name=Npns_a nfin=2}
T {near slave: clocked inverter, open while both is high} 920 3540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 3470 0 1 {name=l407 lab=ns_p}
C {devices/lab_pin.sym} 860 3500 0 0 {name=l408 lab=near_m}
C {devices/lab_pin.sym} 900 3530 0 1 {name=l409 lab=vdd}
C {devices/lab_pin.sym} 900 3500 0 1 {name=l410 lab=vdd}
C {devices/pmos_lvt.sym} 1220 3500 0 0 {name=Npns_b nfin=2}
C {devices/lab_pin.sym} 1240 3470 0 1 {name=l411 lab=near}
C {devices/lab_pin.sym} 1200 3500 0 0 {name=l412 lab=bothb}
C {devices/lab_pin.sym} 1240 3530 0 1 {name=l413 lab=ns_p}
C {devices/lab_pin.sym} 1240 3500 0 1 {name=l414 lab=vdd}
C {devices/nmos_lvt.sym} 1560 3500 0 0 {name=Nnns_b nfin=2}
C {devices/lab_pin.sym} 1580 3470 0 1 {name=l415 lab=near}
C {devices/lab_pin.sym} 1540 3500 0 0 {name=l416 lab=both}
C {devices/lab_pin.sym} 1580 3530 0 1 {name=l417 lab=ns_n}
C {devices/lab_pin.sym} 1580 3500 0 1 {name=l418 lab=vss}
C {devices/nmos_lvt.sym} 1900 3500 0 0 {name=Nnns_a nfin=2}
C {devices/lab_pin.sym} 1920 3470 0 1 {name=l419 lab=ns_n}
C {devices/lab_pin.sym} 1880 3500 0 0 {name=l420 lab=near_m}
C {devices/lab_pin.sym} 1920 3530 0 1 {name=l421 lab=vss}
C {devices/lab_pin.sym} 1920 3500 0 1 {name=l422 lab=vss}
C {devices/pmos_lvt.sym} 200 3700 0 0 {name=Npnk_a nfin=1}
T {NAND2 keeper input: pfd_en low clears near} 240 3740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 3670 0 1 {name=l423 lab=near_kb}
C {devices/lab_pin.sym} 180 3700 0 0 {name=l424 lab=near}
C {devices/lab_pin.sym} 220 3730 0 1 {name=l425 lab=vdd}
C {devices/lab_pin.sym} 220 3700 0 1 {name=l426 lab=vdd}
C {devices/pmos_lvt.sym} 540 3700 0 0 {name=Npnk_b nfin=1}
C {devices/lab_pin.sym} 560 3670 0 1 {name=l427 lab=near_kb}
C {devices/lab_pin.sym} 520 3700 0 0 {name=l428 lab=pfd_en}
C {devices/lab_pin.sym} 560 3730 0 1 {name=l429 lab=vdd}
C {devices/lab_pin.sym} 560 3700 0 1 {name=l430 lab=vdd}
C {devices/nmos_lvt.sym} 880 3700 0 0 {name=Nnnk_a nfin=1}
C {devices/lab_pin.sym} 900 3670 0 1 {name=l431 lab=near_kb}
C {devices/lab_pin.sym} 860 3700 0 0 {name=l432 lab=near}
C {devices/lab_pin.sym} 900 3730 0 1 {name=l433 lab=nk_m}
C {devices/lab_pin.sym} 900 3700 0 1 {name=l434 lab=vss}
C {devices/nmos_lvt.sym} 1220 3700 0 0 {name=Nnnk_b nfin=1}
C {devices/lab_pin.sym} 1240 3670 0 1 {name=l435 lab=nk_m}
C {devices/lab_pin.sym} 1200 3700 0 0 {name=l436 lab=pfd_en}
C {devices/lab_pin.sym} 1240 3730 0 1 {name=l437 lab=vss}
C {devices/lab_pin.sym} 1240 3700 0 1 {name=l438 lab=vss}
C {devices/pmos_lvt.sym} 1560 3700 0 0 {name=Npnf_a nfin=1}
T {keeper: clocked inverter, closed while both is high} 1600 3740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 3670 0 1 {name=l439 lab=nf_p}
C {devices/lab_pin.sym} 1540 3700 0 0 {name=l440 lab=near_kb}
C {devices/lab_pin.sym} 1580 3730 0 1 {name=l441 lab=vdd}
C {devices/lab_pin.sym} 1580 3700 0 1 {name=l442 lab=vdd}
C {devices/pmos_lvt.sym} 1900 3700 0 0 {name=Npnf_b nfin=1}
C {devices/lab_pin.sym} 1920 3670 0 1 {name=l443 lab=near}
C {devices/lab_pin.sym} 1880 3700 0 0 {name=l444 lab=both}
C {devices/lab_pin.sym} 1920 3730 0 1 {name=l445 lab=nf_p}
C {devices/lab_pin.sym} 1920 3700 0 1 {name=l446 lab=vdd}
C {devices/nmos_lvt.sym} 200 3900 0 0 {name=Nnnf_b nfin=1}
C {devices/lab_pin.sym} 220 3870 0 1 {name=l447 lab=near}
C {devices/lab_pin.sym} 180 3900 0 0 {name=l448 lab=bothb}
C {devices/lab_pin.sym} 220 3930 0 1 {name=l449 lab=nf_n}
C {devices/lab_pin.sym} 220 3900 0 1 {name=l450 lab=vss}
C {devices/nmos_lvt.sym} 540 3900 0 0 {name=Nnnf_a nfin=1}
C {devices/lab_pin.sym} 560 3870 0 1 {name=l451 lab=nf_n}
C {devices/lab_pin.sym} 520 3900 0 0 {name=l452 lab=near_kb}
C {devices/lab_pin.sym} 560 3930 0 1 {name=l453 lab=vss}
C {devices/lab_pin.sym} 560 3900 0 1 {name=l454 lab=vss}
C {devices/pmos_lvt.sym} 880 3900 0 0 {name=Npfm_a nfin=2}
T {far master} 920 3940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 3870 0 1 {name=l455 lab=fm_p}
C {devices/lab_pin.sym} 860 3900 0 0 {name=l456 lab=far_db}
C {devices/lab_pin.sym} 900 3930 0 1 {name=l457 lab=vdd}
C {devices/lab_pin.sym} 900 3900 0 1 {name=l458 lab=vdd}
C {devices/pmos_lvt.sym} 1220 3900 0 0 {name=Npfm_b nfin=2}
C {devices/lab_pin.sym} 1240 3870 0 1 {name=l459 lab=far_m}
C {devices/lab_pin.sym} 1200 3900 0 0 {name=l460 lab=both}
C {devices/lab_pin.sym} 1240 3930 0 1 {name=l461 lab=fm_p}
C {devices/lab_pin.sym} 1240 3900 0 1 {name=l462 lab=vdd}
C {devices/nmos_lvt.sym} 1560 3900 0 0 {name=Nnfm_b nfin=2}
C {devices/lab_pin.sym} 1580 3870 0 1 {name=l463 lab=far_m}
C {devices/lab_pin.sym} 1540 3900 0 0 {name=l464 lab=bothb}
C {devices/lab_pin.sym} 1580 3930 0 1 {name=l465 lab=fm_n}
C {devices/lab_pin.sym} 1580 3900 0 1 {name=l466 lab=vss}
C {devices/nmos_lvt.sym} 1900 3900 0 0 {name=Nnfm_a nfin=2}
C {devices/lab_pin.sym} 1920 3870 0 1 {name=l467 lab=fm_n}
C {devices/lab_pin.sym} 1880 3900 0 0 {name=l468 lab=far_db}
C {devices/lab_pin.sym} 1920 3930 0 1 {name=l469 lab=vss}
C {devices/lab_pin.sym} 1920 3900 0 1 {name=l470 lab=vss}
C {devices/pmos_lvt.sym} 200 4100 0 0 {name=Npfs_a nfin=2}
T {far slave} 240 4140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 4070 0 1 {name=l471 lab=fs_p}
C {devices/lab_pin.sym} 180 4100 0 0 {name=l472 lab=far_m}
C {devices/lab_pin.sym} 220 4130 0 1 {name=l473 lab=vdd}
C {devices/lab_pin.sym} 220 4100 0 1 {name=l474 lab=vdd}
C {devices/pmos_lvt.sym} 540 4100 0 0 {name=Npfs_b nfin=2}
C {devices/lab_pin.sym} 560 4070 0 1 {name=l475 lab=far_s}
C {devices/lab_pin.sym} 520 4100 0 0 {name=l476 lab=bothb}
C {devices/lab_pin.sym} 560 4130 0 1 {name=l477 lab=fs_p}
C {devices/lab_pin.sym} 560 4100 0 1 {name=l478 lab=vdd}
C {devices/nmos_lvt.sym} 880 4100 0 0 {name=Nnfs_b nfin=2}
C {devices/lab_pin.sym} 900 4070 0 1 {name=l479 lab=far_s}
C {devices/lab_pin.sym} 860 4100 0 0 {name=l480 lab=both}
C {devices/lab_pin.sym} 900 4130 0 1 {name=l481 lab=fs_n}
C {devices/lab_pin.sym} 900 4100 0 1 {name=l482 lab=vss}
C {devices/nmos_lvt.sym} 1220 4100 0 0 {name=Nnfs_a nfin=2}
C {devices/lab_pin.sym} 1240 4070 0 1 {name=l483 lab=fs_n}
C {devices/lab_pin.sym} 1200 4100 0 0 {name=l484 lab=far_m}
C {devices/lab_pin.sym} 1240 4130 0 1 {name=l485 lab=vss}
C {devices/lab_pin.sym} 1240 4100 0 1 {name=l486 lab=vss}
C {devices/pmos_lvt.sym} 1560 4100 0 0 {name=Npfk_a nfin=2}
T {NOR2 to far: pfd_en low clears far} 1600 4140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 4070 0 1 {name=l487 lab=fk_m}
C {devices/lab_pin.sym} 1540 4100 0 0 {name=l488 lab=far_s}
C {devices/lab_pin.sym} 1580 4130 0 1 {name=l489 lab=vdd}
C {devices/lab_pin.sym} 1580 4100 0 1 {name=l490 lab=vdd}
C {devices/pmos_lvt.sym} 1900 4100 0 0 {name=Npfk_b nfin=2}
C {devices/lab_pin.sym} 1920 4070 0 1 {name=l491 lab=far}
C {devices/lab_pin.sym} 1880 4100 0 0 {name=l492 lab=enb}
C {devices/lab_pin.sym} 1920 4130 0 1 {name=l493 lab=fk_m}
C {devices/lab_pin.sym} 1920 4100 0 1 {name=l494 lab=vdd}
C {devices/nmos_lvt.sym} 200 4300 0 0 {name=Nnfk_a nfin=2}
C {devices/lab_pin.sym} 220 4270 0 1 {name=l495 lab=far}
C {devices/lab_pin.sym} 180 4300 0 0 {name=l496 lab=far_s}
C {devices/lab_pin.sym} 220 4330 0 1 {name=l497 lab=vss}
C {devices/lab_pin.sym} 220 4300 0 1 {name=l498 lab=vss}
C {devices/nmos_lvt.sym} 540 4300 0 0 {name=Nnfk_b nfin=2}
C {devices/lab_pin.sym} 560 4270 0 1 {name=l499 lab=far}
C {devices/lab_pin.sym} 520 4300 0 0 {name=l500 lab=enb}
C {devices/lab_pin.sym} 560 4330 0 1 {name=l501 lab=vss}
C {devices/lab_pin.sym} 560 4300 0 1 {name=l502 lab=vss}
C {devices/pmos_lvt.sym} 880 4300 0 0 {name=Npff_a nfin=1}
T {keeper} 920 4340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 4270 0 1 {name=l503 lab=ff_p}
C {devices/lab_pin.sym} 860 4300 0 0 {name=l504 lab=far}
C {devices/lab_pin.sym} 900 4330 0 1 {name=l505 lab=vdd}
C {devices/lab_pin.sym} 900 4300 0 1 {name=l506 lab=vdd}
C {devices/pmos_lvt.sym} 1220 4300 0 0 {name=Npff_b nfin=1}
C {devices/lab_pin.sym} 1240 4270 0 1 {name=l507 lab=far_s}
C {devices/lab_pin.sym} 1200 4300 0 0 {name=l508 lab=both}
C {devices/lab_pin.sym} 1240 4330 0 1 {name=l509 lab=ff_p}
C {devices/lab_pin.sym} 1240 4300 0 1 {name=l510 lab=vdd}
C {devices/nmos_lvt.sym} 1560 4300 0 0 {name=Nnff_b nfin=1}
C {devices/lab_pin.sym} 1580 4270 0 1 {name=l511 lab=far_s}
C {devices/lab_pin.sym} 1540 4300 0 0 {name=l512 lab=bothb}
C {devices/lab_pin.sym} 1580 4330 0 1 {name=l513 lab=ff_n}
C {devices/lab_pin.sym} 1580 4300 0 1 {name=l514 lab=vss}
C {devices/nmos_lvt.sym} 1900 4300 0 0 {name=Nnff_a nfin=1}
C {devices/lab_pin.sym} 1920 4270 0 1 {name=l515 lab=ff_n}
C {devices/lab_pin.sym} 1880 4300 0 0 {name=l516 lab=far}
C {devices/lab_pin.sym} 1920 4330 0 1 {name=l517 lab=vss}
C {devices/lab_pin.sym} 1920 4300 0 1 {name=l518 lab=vss}
C {devices/wire_load.sym} 200 4700 0 0 {name=CW1}
C {devices/lab_pin.sym} 200 4700 0 1 {name=l519 lab=both}
C {devices/wire_load.sym} 320 4700 0 0 {name=CW2}
C {devices/lab_pin.sym} 320 4700 0 1 {name=l520 lab=both_m}
C {devices/wire_load.sym} 440 4700 0 0 {name=CW3}
C {devices/lab_pin.sym} 440 4700 0 1 {name=l521 lab=bothb}
C {devices/wire_load.sym} 560 4700 0 0 {name=CW4}
C {devices/lab_pin.sym} 560 4700 0 1 {name=l522 lab=dn_a}
C {devices/wire_load.sym} 680 4700 0 0 {name=CW5}
C {devices/lab_pin.sym} 680 4700 0 1 {name=l523 lab=dn_ab}
C {devices/wire_load.sym} 800 4700 0 0 {name=CW6}
C {devices/lab_pin.sym} 800 4700 0 1 {name=l524 lab=dn_ap}
C {devices/wire_load.sym} 920 4700 0 0 {name=CW7}
C {devices/lab_pin.sym} 920 4700 0 1 {name=l525 lab=dn_cal_m}
C {devices/wire_load.sym} 1040 4700 0 0 {name=CW8}
C {devices/lab_pin.sym} 1040 4700 0 1 {name=l526 lab=dn_caln}
C {devices/wire_load.sym} 1160 4700 0 0 {name=CW9}
C {devices/lab_pin.sym} 1160 4700 0 1 {name=l527 lab=dn_or_m}
C {devices/wire_load.sym} 1280 4700 0 0 {name=CW10}
C {devices/lab_pin.sym} 1280 4700 0 1 {name=l528 lab=enb}
C {devices/wire_load.sym} 1400 4700 0 0 {name=CW11}
C {devices/lab_pin.sym} 1400 4700 0 1 {name=l529 lab=far_d_m}
C {devices/wire_load.sym} 1520 4700 0 0 {name=CW12}
C {devices/lab_pin.sym} 1520 4700 0 1 {name=l530 lab=far_db}
C {devices/wire_load.sym} 200 4780 0 0 {name=CW13}
C {devices/lab_pin.sym} 200 4780 0 1 {name=l531 lab=far_m}
C {devices/wire_load.sym} 320 4780 0 0 {name=CW14}
C {devices/lab_pin.sym} 320 4780 0 1 {name=l532 lab=far_s}
C {devices/wire_load.sym} 440 4780 0 0 {name=CW15}
C {devices/lab_pin.sym} 440 4780 0 1 {name=l533 lab=fb_clk}
C {devices/wire_load.sym} 560 4780 0 0 {name=CW16}
C {devices/lab_pin.sym} 560 4780 0 1 {name=l534 lab=fb_far}
C {devices/wire_load.sym} 680 4780 0 0 {name=CW17}
C {devices/lab_pin.sym} 680 4780 0 1 {name=l535 lab=fb_gate_m1}
C {devices/wire_load.sym} 800 4780 0 0 {name=CW18}
C {devices/lab_pin.sym} 800 4780 0 1 {name=l536 lab=fb_gate_m2}
C {devices/wire_load.sym} 920 4780 0 0 {name=CW19}
C {devices/lab_pin.sym} 920 4780 0 1 {name=l537 lab=fb_late}
C {devices/wire_load.sym} 1040 4780 0 0 {name=CW20}
C {devices/lab_pin.sym} 1040 4780 0 1 {name=l538 lab=fb_near}
C {devices/wire_load.sym} 1160 4780 0 0 {name=CW21}
C {devices/lab_pin.sym} 1160 4780 0 1 {name=l539 lab=fb_pulse}
C {devices/wire_load.sym} 1280 4780 0 0 {name=CW22}
C {devices/lab_pin.sym} 1280 4780 0 1 {name=l540 lab=fb_pulse_n}
C {devices/wire_load.sym} 1400 4780 0 0 {name=CW23}
C {devices/lab_pin.sym} 1400 4780 0 1 {name=l541 lab=fb_qn}
C {devices/wire_load.sym} 1520 4780 0 0 {name=CW24}
C {devices/lab_pin.sym} 1520 4780 0 1 {name=l542 lab=fbi}
C {devices/wire_load.sym} 200 4860 0 0 {name=CW25}
C {devices/lab_pin.sym} 200 4860 0 1 {name=l543 lab=ff_n}
C {devices/wire_load.sym} 320 4860 0 0 {name=CW26}
C {devices/lab_pin.sym} 320 4860 0 1 {name=l544 lab=ff_p}
C {devices/wire_load.sym} 440 4860 0 0 {name=CW27}
C {devices/lab_pin.sym} 440 4860 0 1 {name=l545 lab=fk_m}
C {devices/wire_load.sym} 560 4860 0 0 {name=CW28}
C {devices/lab_pin.sym} 560 4860 0 1 {name=l546 lab=fm_n}
C {devices/wire_load.sym} 680 4860 0 0 {name=CW29}
C {devices/lab_pin.sym} 680 4860 0 1 {name=l547 lab=fm_p}
C {devices/wire_load.sym} 800 4860 0 0 {name=CW30}
C {devices/lab_pin.sym} 800 4860 0 1 {name=l548 lab=fs_n}
C {devices/wire_load.sym} 920 4860 0 0 {name=CW31}
C {devices/lab_pin.sym} 920 4860 0 1 {name=l549 lab=fs_p}
C {devices/wire_load.sym} 1040 4860 0 0 {name=CW32}
C {devices/lab_pin.sym} 1040 4860 0 1 {name=l550 lab=near_d}
C {devices/wire_load.sym} 1160 4860 0 0 {name=CW33}
C {devices/lab_pin.sym} 1160 4860 0 1 {name=l551 lab=near_d_m}
C {devices/wire_load.sym} 1280 4860 0 0 {name=CW34}
C {devices/lab_pin.sym} 1280 4860 0 1 {name=l552 lab=near_kb}
C {devices/wire_load.sym} 1400 4860 0 0 {name=CW35}
C {devices/lab_pin.sym} 1400 4860 0 1 {name=l553 lab=near_m}
C {devices/wire_load.sym} 1520 4860 0 0 {name=CW36}
C {devices/lab_pin.sym} 1520 4860 0 1 {name=l554 lab=nf_n}
C {devices/wire_load.sym} 200 4940 0 0 {name=CW37}
C {devices/lab_pin.sym} 200 4940 0 1 {name=l555 lab=nf_p}
C {devices/wire_load.sym} 320 4940 0 0 {name=CW38}
C {devices/lab_pin.sym} 320 4940 0 1 {name=l556 lab=nk_m}
C {devices/wire_load.sym} 440 4940 0 0 {name=CW39}
C {devices/lab_pin.sym} 440 4940 0 1 {name=l557 lab=nm_n}
C {devices/wire_load.sym} 560 4940 0 0 {name=CW40}
C {devices/lab_pin.sym} 560 4940 0 1 {name=l558 lab=nm_p}
C {devices/wire_load.sym} 680 4940 0 0 {name=CW41}
C {devices/lab_pin.sym} 680 4940 0 1 {name=l559 lab=ns_n}
C {devices/wire_load.sym} 800 4940 0 0 {name=CW42}
C {devices/lab_pin.sym} 800 4940 0 1 {name=l560 lab=ns_p}
C {devices/wire_load.sym} 920 4940 0 0 {name=CW43}
C {devices/lab_pin.sym} 920 4940 0 1 {name=l561 lab=ref_clk}
C {devices/wire_load.sym} 1040 4940 0 0 {name=CW44}
C {devices/lab_pin.sym} 1040 4940 0 1 {name=l562 lab=ref_far}
C {devices/wire_load.sym} 1160 4940 0 0 {name=CW45}
C {devices/lab_pin.sym} 1160 4940 0 1 {name=l563 lab=ref_gate_m1}
C {devices/wire_load.sym} 1280 4940 0 0 {name=CW46}
C {devices/lab_pin.sym} 1280 4940 0 1 {name=l564 lab=ref_gate_m2}
C {devices/wire_load.sym} 1400 4940 0 0 {name=CW47}
C {devices/lab_pin.sym} 1400 4940 0 1 {name=l565 lab=ref_late}
C {devices/wire_load.sym} 1520 4940 0 0 {name=CW48}
C {devices/lab_pin.sym} 1520 4940 0 1 {name=l566 lab=ref_near}
C {devices/wire_load.sym} 200 5020 0 0 {name=CW49}
C {devices/lab_pin.sym} 200 5020 0 1 {name=l567 lab=ref_pulse}
C {devices/wire_load.sym} 320 5020 0 0 {name=CW50}
C {devices/lab_pin.sym} 320 5020 0 1 {name=l568 lab=ref_pulse_n}
C {devices/wire_load.sym} 440 5020 0 0 {name=CW51}
C {devices/lab_pin.sym} 440 5020 0 1 {name=l569 lab=ref_qn}
C {devices/wire_load.sym} 560 5020 0 0 {name=CW52}
C {devices/lab_pin.sym} 560 5020 0 1 {name=l570 lab=refi}
C {devices/wire_load.sym} 680 5020 0 0 {name=CW53}
C {devices/lab_pin.sym} 680 5020 0 1 {name=l571 lab=reset_m}
C {devices/wire_load.sym} 800 5020 0 0 {name=CW54}
C {devices/lab_pin.sym} 800 5020 0 1 {name=l572 lab=rstn}
C {devices/wire_load.sym} 920 5020 0 0 {name=CW55}
C {devices/lab_pin.sym} 920 5020 0 1 {name=l573 lab=selb}
C {devices/wire_load.sym} 1040 5020 0 0 {name=CW56}
C {devices/lab_pin.sym} 1040 5020 0 1 {name=l574 lab=up_a}
C {devices/wire_load.sym} 1160 5020 0 0 {name=CW57}
C {devices/lab_pin.sym} 1160 5020 0 1 {name=l575 lab=up_ab}
C {devices/wire_load.sym} 1280 5020 0 0 {name=CW58}
C {devices/lab_pin.sym} 1280 5020 0 1 {name=l576 lab=up_ap}
C {devices/wire_load.sym} 1400 5020 0 0 {name=CW59}
C {devices/lab_pin.sym} 1400 5020 0 1 {name=l577 lab=up_cal_m}
C {devices/wire_load.sym} 1520 5020 0 0 {name=CW60}
C {devices/lab_pin.sym} 1520 5020 0 1 {name=l578 lab=up_caln}
C {devices/wire_load.sym} 200 5100 0 0 {name=CW61}
C {devices/lab_pin.sym} 200 5100 0 1 {name=l579 lab=up_or_m}

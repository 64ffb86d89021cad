v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -220 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -200 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -180 0 0 {name=p3 lab=ref_in}
C {devices/opin.sym} 0 -160 0 0 {name=p4 lab=ref_p}
C {devices/opin.sym} 0 -140 0 0 {name=p5 lab=ref_n}
C {devices/opin.sym} 0 -120 0 0 {name=p6 lab=ref_clk}
C {devices/nmos_lvt.sym} 200 100 0 0 {name=Ninn nfin=2}
T {2+2: light load on the 50 ohm line} 240 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 70 0 1 {name=l1 lab=a}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=ref_in}
C {devices/lab_pin.sym} 220 130 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 220 100 0 1 {name=l4 lab=vss}
C {devices/pmos_lvt.sym} 540 100 0 0 {name=Ninp nfin=2}
C {devices/lab_pin.sym} 560 70 0 1 {name=l5 lab=a}
C {devices/lab_pin.sym} 520 100 0 0 {name=l6 lab=ref_in}
C {devices/lab_pin.sym} 560 130 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 560 100 0 1 {name=l8 lab=vdd}
C {devices/nmos_lvt.sym} 880 100 0 0 {name=Nshn nfin=4}
T {4+6: sharpens the 50 ps input edge} 920 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 70 0 1 {name=l9 lab=s}
C {devices/lab_pin.sym} 860 100 0 0 {name=l10 lab=a}
C {devices/lab_pin.sym} 900 130 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 900 100 0 1 {name=l12 lab=vss}
C {devices/pmos_lvt.sym} 1220 100 0 0 {name=Nshp nfin=6}
C {devices/lab_pin.sym} 1240 70 0 1 {name=l13 lab=s}
C {devices/lab_pin.sym} 1200 100 0 0 {name=l14 lab=a}
C {devices/lab_pin.sym} 1240 130 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1240 100 0 1 {name=l16 lab=vdd}
C {devices/nmos_lvt.sym} 1560 100 0 0 {name=Nsan nfin=4}
T {4+4: inverting half of the splitter} 1600 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 70 0 1 {name=l17 lab=xa}
C {devices/lab_pin.sym} 1540 100 0 0 {name=l18 lab=s}
C {devices/lab_pin.sym} 1580 130 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1580 100 0 1 {name=l20 lab=vss}
C {devices/pmos_lvt.sym} 1900 100 0 0 {name=Nsap nfin=4}
C {devices/lab_pin.sym} 1920 70 0 1 {name=l21 lab=xa}
C {devices/lab_pin.sym} 1880 100 0 0 {name=l22 lab=s}
C {devices/lab_pin.sym} 1920 130 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1920 100 0 1 {name=l24 lab=vdd}
C {devices/nmos_lvt.sym} 200 300 0 0 {name=Ntgn nfin=4}
T {4+4 pass gate: delay of the splitter inverter} 240 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 270 0 1 {name=l25 lab=xb}
C {devices/lab_pin.sym} 180 300 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 220 330 0 1 {name=l27 lab=s}
C {devices/lab_pin.sym} 220 300 0 1 {name=l28 lab=vss}
C {devices/pmos_lvt.sym} 540 300 0 0 {name=Ntgp nfin=4}
C {devices/lab_pin.sym} 560 270 0 1 {name=l29 lab=xb}
C {devices/lab_pin.sym} 520 300 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 560 330 0 1 {name=l31 lab=s}
C {devices/lab_pin.sym} 560 300 0 1 {name=l32 lab=vdd}
C {devices/nmos_lvt.sym} 880 300 0 0 {name=Nxan nfin=2}
T {2+2 cross pair aligns the xa/xb crossing} 920 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 270 0 1 {name=l33 lab=xa}
C {devices/lab_pin.sym} 860 300 0 0 {name=l34 lab=xb}
C {devices/lab_pin.sym} 900 330 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 900 300 0 1 {name=l36 lab=vss}
C {devices/pmos_lvt.sym} 1220 300 0 0 {name=Nxap nfin=2}
C {devices/lab_pin.sym} 1240 270 0 1 {name=l37 lab=xa}
C {devices/lab_pin.sym} 1200 300 0 0 {name=l38 lab=xb}
C {devices/lab_pin.sym} 1240 330 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1240 300 0 1 {name=l40 lab=vdd}
C {devices/nmos_lvt.sym} 1560 300 0 0 {name=Nxbn nfin=2}
C {devices/lab_pin.sym} 1580 270 0 1 {name=l41 lab=xb}
C {devices/lab_pin.sym} 1540 300 0 0 {name=l42 lab=xa}
C {devices/lab_pin.sym} 1580 330 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1580 300 0 1 {name=l44 lab=vss}
C {devices/pmos_lvt.sym} 1900 300 0 0 {name=Nxbp nfin=2}
C {devices/lab_pin.sym} 1920 270 0 1 {name=l45 lab=xb}
C {devices/lab_pin.sym} 1880 300 0 0 {name=l46 lab=xa}
C {devices/lab_pin.sym} 1920 330 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1920 300 0 1 {name=l48 lab=vdd}
C {devices/nmos_lvt.sym} 200 500 0 0 {name=Nyan nfin=6}
T {6+8 predrivers, rise matches fall} 240 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 470 0 1 {name=l49 lab=ya}
C {devices/lab_pin.sym} 180 500 0 0 {name=l50 lab=xa}
C {devices/lab_pin.sym} 220 530 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 220 500 0 1 {name=l52 lab=vss}
C {devices/pmos_lvt.sym} 540 500 0 0 {name=Nyap nfin=8}
C {devices/lab_pin.sym} 560 470 0 1 {name=l53 lab=ya}
C {devices/lab_pin.sym} 520 500 0 0 {name=l54 lab=xa}
C {devices/lab_pin.sym} 560 530 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 560 500 0 1 {name=l56 lab=vdd}
C {devices/nmos_lvt.sym} 880 500 0 0 {name=Nybn nfin=6}
C {devices/lab_pin.sym} 900 470 0 1 {name=l57 lab=yb}
C {devices/lab_pin.sym} 860 500 0 0 {name=l58 lab=xb}
C {devices/lab_pin.sym} 900 530 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 900 500 0 1 {name=l60 lab=vss}
C {devices/pmos_lvt.sym} 1220 500 0 0 {name=Nybp nfin=8}
C {devices/lab_pin.sym} 1240 470 0 1 {name=l61 lab=yb}
C {devices/lab_pin.sym} 1200 500 0 0 {name=l62 lab=xb}
C {devices/lab_pin.sym} 1240 530 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1240 500 0 1 {name=l64 lab=vdd}
C {devices/nmos_lvt.sym} 1560 500 0 0 {name=Ncyan nfin=2}
T {2+2 cross pair between the predrivers} 1600 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 470 0 1 {name=l65 lab=ya}
C {devices/lab_pin.sym} 1540 500 0 0 {name=l66 lab=yb}
C {devices/lab_pin.sym} 1580 530 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1580 500 0 1 {name=l68 lab=vss}
C {devices/pmos_lvt.sym} 1900 500 0 0 {name=Ncyap nfin=2}
C {devices/lab_pin.sym} 1920 470 0 1 {name=l69 lab=ya}
C {devices/lab_pin.sym} 1880 500 0 0 {name=l70 lab=yb}
C {devices/lab_pin.sym} 1920 530 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 1920 500 0 1 {name=l72 lab=vdd}
C {devices/nmos_lvt.sym} 200 700 0 0 {name=Ncybn nfin=2}
C {devices/lab_pin.sym} 220 670 0 1 {name=l73 lab=yb}
C {devices/lab_pin.sym} 180 700 0 0 {name=l74 lab=ya}
C {devices/lab_pin.sym} 220 730 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 220 700 0 1 {name=l76 lab=vss}
C {devices/pmos_lvt.sym} 540 700 0 0 {name=Ncybp nfin=2}
C {devices/lab_pin.sym} 560 670 0 1 {name=l77 lab=yb}
C {devices/lab_pin.sym} 520 700 0 0 {name=l78 lab=ya}
C {devices/lab_pin.sym} 560 730 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 560 700 0 1 {name=l80 lab=vdd}
C {devices/nmos_lvt.sym} 880 700 0 0 {name=Ndpn nfin=12}
T {12+16: the three output drivers are one size} 920 740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 670 0 1 {name=l81 lab=ref_p}
C {devices/lab_pin.sym} 860 700 0 0 {name=l82 lab=yb}
C {devices/lab_pin.sym} 900 730 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 900 700 0 1 {name=l84 lab=vss}
C {devices/pmos_lvt.sym} 1220 700 0 0 {name=Ndpp nfin=16}
C {devices/lab_pin.sym} 1240 670 0 1 {name=l85 lab=ref_p}
C {devices/lab_pin.sym} 1200 700 0 0 {name=l86 lab=yb}
C {devices/lab_pin.sym} 1240 730 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1240 700 0 1 {name=l88 lab=vdd}
C {devices/nmos_lvt.sym} 1560 700 0 0 {name=Ndcn nfin=12}
C {devices/lab_pin.sym} 1580 670 0 1 {name=l89 lab=ref_clk}
C {devices/lab_pin.sym} 1540 700 0 0 {name=l90 lab=yb}
C {devices/lab_pin.sym} 1580 730 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1580 700 0 1 {name=l92 lab=vss}
C {devices/pmos_lvt.sym} 1900 700 0 0 {name=Ndcp nfin=16}
C {devices/lab_pin.sym} 1920 670 0 1 {name=l93 lab=ref_clk}
C {devices/lab_pin.sym} 1880 700 0 0 {name=l94 lab=yb}
C {devices/lab_pin.sym} 1920 730 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 1920 700 0 1 {name=l96 lab=vdd}
C {devices/nmos_lvt.sym} 200 900 0 0 {name=Ndnn nfin=12}
C {devices/lab_pin.sym} 220 870 0 1 {name=l97 lab=ref_n}
C {devices/lab_pin.sym} 180 900 0 0 {name=l98 lab=ya}
C {devices/lab_pin.sym} 220 930 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 220 900 0 1 {name=l100 lab=vss}
C {devices/pmos_lvt.sym} 540 900 0 0 {name=Ndnp nfin=16}
C {devices/lab_pin.sym} 560 870 0 1 {name=l101 lab=ref_n}
C {devices/lab_pin.sym} 520 900 0 0 {name=l102 lab=ya}
C {devices/lab_pin.sym} 560 930 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 560 900 0 1 {name=l104 lab=vdd}
C {devices/nmos_lvt.sym} 880 900 0 0 {name=Nddn nfin=12}
T {dummy driver: ya carries the load of yb} 920 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 870 0 1 {name=l105 lab=dummy}
C {devices/lab_pin.sym} 860 900 0 0 {name=l106 lab=ya}
C {devices/lab_pin.sym} 900 930 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 900 900 0 1 {name=l108 lab=vss}
C {devices/pmos_lvt.sym} 1220 900 0 0 {name=Nddp nfin=16}
C {devices/lab_pin.sym} 1240 870 0 1 {name=l109 lab=dummy}
C {devices/lab_pin.sym} 1200 900 0 0 {name=l110 lab=ya}
C {devices/lab_pin.sym} 1240 930 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 1240 900 0 1 {name=l112 lab=vdd}
C {devices/cap.sym} 1560 900 0 0 {name=Cdum_d value=4f}
T {logic and wire of a driven output} 1600 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1560 870 0 1 {name=l113 lab=dummy}
C {devices/lab_pin.sym} 1560 930 0 1 {name=l114 lab=vss}
C {devices/pmos_lvt.sym} 1900 900 0 0 {name=Nrcp_a nfin=6}
T {ref_clk copy of one mux reference input (6+9 / 12+8, selected)} 1940 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1920 870 0 1 {name=l115 lab=rc_p}
C {devices/lab_pin.sym} 1880 900 0 0 {name=l116 lab=ref_clk}
C {devices/lab_pin.sym} 1920 930 0 1 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 1920 900 0 1 {name=l118 lab=vdd}
C {devices/pmos_lvt.sym} 200 1100 0 0 {name=Nrcp_b nfin=9}
C {devices/lab_pin.sym} 220 1070 0 1 {name=l119 lab=rc_out}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l120 lab=vss}
C {devices/lab_pin.sym} 220 1130 0 1 {name=l121 lab=rc_p}
C {devices/lab_pin.sym} 220 1100 0 1 {name=l122 lab=vdd}
C {devices/nmos_lvt.sym} 540 1100 0 0 {name=Nrcn_b nfin=12}
C {devices/lab_pin.sym} 560 1070 0 1 {name=l123 lab=rc_out}
C {devices/lab_pin.sym} 520 1100 0 0 {name=l124 lab=vdd}
C {devices/lab_pin.sym} 560 1130 0 1 {name=l125 lab=rc_n}
C {devices/lab_pin.sym} 560 1100 0 1 {name=l126 lab=vss}
C {devices/nmos_lvt.sym} 880 1100 0 0 {name=Nrcn_a nfin=8}
C {devices/lab_pin.sym} 900 1070 0 1 {name=l127 lab=rc_n}
C {devices/lab_pin.sym} 860 1100 0 0 {name=l128 lab=ref_clk}
C {devices/lab_pin.sym} 900 1130 0 1 {name=l129 lab=vss}
C {devices/lab_pin.sym} 900 1100 0 1 {name=l130 lab=vss}
C {devices/cap.sym} 1220 1100 0 0 {name=Crc_out value=4f}
T {a ring node behind the mux} 1260 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l131 lab=rc_out}
C {devices/lab_pin.sym} 1220 1130 0 1 {name=l132 lab=vss}
C {devices/nmos_lvt.sym} 1560 1100 0 0 {name=Nrpn nfin=4}
T {ref_p copy of the detector and monitor clock inverters (2+2 each)} 1600 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 1070 0 1 {name=l133 lab=rp_out}
C {devices/lab_pin.sym} 1540 1100 0 0 {name=l134 lab=ref_p}
C {devices/lab_pin.sym} 1580 1130 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 1580 1100 0 1 {name=l136 lab=vss}
C {devices/pmos_lvt.sym} 1900 1100 0 0 {name=Nrpp nfin=4}
C {devices/lab_pin.sym} 1920 1070 0 1 {name=l137 lab=rp_out}
C {devices/lab_pin.sym} 1880 1100 0 0 {name=l138 lab=ref_p}
C {devices/lab_pin.sym} 1920 1130 0 1 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 1920 1100 0 1 {name=l140 lab=vdd}
C {devices/cap.sym} 200 1300 0 0 {name=Crp_out value=1f}
T {their first internal nodes} 240 1340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 1270 0 1 {name=l141 lab=rp_out}
C {devices/lab_pin.sym} 200 1330 0 1 {name=l142 lab=vss}
C {devices/cap.sym} 540 1300 0 0 {name=Crp_logic value=3f}
T {copy of the logic's 3 fF on ref_clk} 580 1340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 1270 0 1 {name=l143 lab=ref_p}
C {devices/lab_pin.sym} 540 1330 0 1 {name=l144 lab=vss}
C {devices/nmos_lvt.sym} 880 1300 0 0 {name=Nrnn nfin=4}
T {ref_n gets the same copies as ref_p} 920 1340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 1270 0 1 {name=l145 lab=rn_out}
C {devices/lab_pin.sym} 860 1300 0 0 {name=l146 lab=ref_n}
C {devices/lab_pin.sym} 900 1330 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 900 1300 0 1 {name=l148 lab=vss}
C {devices/pmos_lvt.sym} 1220 1300 0 0 {name=Nrnp nfin=4}
C {devices/lab_pin.sym} 1240 1270 0 1 {name=l149 lab=rn_out}
C {devices/lab_pin.sym} 1200 1300 0 0 {name=l150 lab=ref_n}
C {devices/lab_pin.sym} 1240 1330 0 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 1240 1300 0 1 {name=l152 lab=vdd}
C {devices/cap.sym} 1560 1300 0 0 {name=Crn_out value=1f}
C {devices/lab_pin.sym} 1560 1270 0 1 {name=l153 lab=rn_out}
C {devices/lab_pin.sym} 1560 1330 0 1 {name=l154 lab=vss}
C {devices/cap.sym} 1900 1300 0 0 {name=Crn_logic value=3f}
C {devices/lab_pin.sym} 1900 1270 0 1 {name=l155 lab=ref_n}
C {devices/lab_pin.sym} 1900 1330 0 1 {name=l156 lab=vss}
C {devices/pmos_lvt.sym} 200 1500 0 0 {name=Nrdp_a nfin=6}
T {dummy output loaded like ref_n and ref_p} 240 1540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 1470 0 1 {name=l157 lab=rd_p}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l158 lab=dummy}
C {devices/lab_pin.sym} 220 1530 0 1 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 220 1500 0 1 {name=l160 lab=vdd}
C {devices/pmos_lvt.sym} 540 1500 0 0 {name=Nrdp_b nfin=9}
C {devices/lab_pin.sym} 560 1470 0 1 {name=l161 lab=rd_out}
C {devices/lab_pin.sym} 520 1500 0 0 {name=l162 lab=vss}
C {devices/lab_pin.sym} 560 1530 0 1 {name=l163 lab=rd_p}
C {devices/lab_pin.sym} 560 1500 0 1 {name=l164 lab=vdd}
C {devices/nmos_lvt.sym} 880 1500 0 0 {name=Nrdn_b nfin=12}
C {devices/lab_pin.sym} 900 1470 0 1 {name=l165 lab=rd_out}
C {devices/lab_pin.sym} 860 1500 0 0 {name=l166 lab=vdd}
C {devices/lab_pin.sym} 900 1530 0 1 {name=l167 lab=rd_n}
C {devices/lab_pin.sym} 900 1500 0 1 {name=l168 lab=vss}
C {devices/nmos_lvt.sym} 1220 1500 0 0 {name=Nrdn_a nfin=8}
C {devices/lab_pin.sym} 1240 1470 0 1 {name=l169 lab=rd_n}
C {devices/lab_pin.sym} 1200 1500 0 0 {name=l170 lab=dummy}
C {devices/lab_pin.sym} 1240 1530 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 1240 1500 0 1 {name=l172 lab=vss}
C {devices/cap.sym} 1560 1500 0 0 {name=Crd_out value=4f}
C {devices/lab_pin.sym} 1560 1470 0 1 {name=l173 lab=rd_out}
C {devices/lab_pin.sym} 1560 1530 0 1 {name=l174 lab=vss}
C {devices/wire_load.sym} 200 1900 0 0 {name=CW1}
C {devices/lab_pin.sym} 200 1900 0 1 {name=l175 lab=a}
C {devices/wire_load.sym} 320 1900 0 0 {name=CW2}
C {devices/lab_pin.sym} 320 1900 0 1 {name=l176 lab=dummy}
C {devices/wire_load.sym} 440 1900 0 0 {name=CW3}
C {devices/lab_pin.sym} 440 1900 0 1 {name=l177 lab=rc_n}
C {devices/wire_load.sym} 560 1900 0 0 {name=CW4}
C {devices/lab_pin.sym} 560 1900 0 1 {name=l178 lab=rc_out}
C {devices/wire_load.sym} 680 1900 0 0 {name=CW5}
C {devices/lab_pin.sym} 680 1900 0 1 {name=l179 lab=rc_p}
C {devices/wire_load.sym} 800 1900 0 0 {name=CW6}
C {devices/lab_pin.sym} 800 1900 0 1 {name=l180 lab=rd_n}
C {devices/wire_load.sym} 920 1900 0 0 {name=CW7}
C {devices/lab_pin.sym} 920 1900 0 1 {name=l181 lab=rd_out}
C {devices/wire_load.sym} 1040 1900 0 0 {name=CW8}
C {devices/lab_pin.sym} 1040 1900 0 1 {name=l182 lab=rd_p}
C {devices/wire_load.sym} 1160 1900 0 0 {name=CW9}
C {devices/lab_pin.sym} 1160 1900 0 1 {name=l183 lab=rn_out}
C {devices/wire_load.sym} 1280 1900 0 0 {name=CW10}
C {devices/lab_pin.sym} 1280 1900 0 1 {name=l184 lab=rp_out}
C {devices/wire_load.sym} 1400 1900 0 0 {name=CW11}
C {devices/lab_pin.sym} 1400 1900 0 1 {name=l185 lab=s}
C {devices/wire_load.sym} 1520 1900 0 0 {name=CW12}
C {devices/lab_pin.sym} 1520 1900 0 1 {name=l186 lab=xa}
C {devices/wire_load.sym} 200 1980 0 0 {name=CW13}
C {devices/lab_pin.sym} 200 1980 0 1 {name=l187 lab=xb}
C {devices/wire_load.sym} 320 1980 0 0 {name=CW14}
C {devices/lab_pin.sym} 320 1980 0 1 {name=l188 lab=ya}
C {devices/wire_load.sym} 440 1980 0 0 {name=CW15}
C {devices/lab_pin.sym} 440 1980 0 1 {name=l189 lab=yb}

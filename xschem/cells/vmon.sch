v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -280 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -260 0 0 {name=p3 lab=ref_clk}
C {devices/ipin.sym} -200 -240 0 0 {name=p4 lab=vctrl}
C {devices/opin.sym} -200 -220 0 0 {name=p5 lab=vlow}
C {devices/opin.sym} -200 -200 0 0 {name=p6 lab=vhigh}
C {devices/nmos_lvt.sym} 100 0 0 0 {name=Nck1n nfin=2}
T {2+2: light load on ref_clk} 140 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l1 lab=clkb}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 lab=ref_clk}
C {devices/lab_pin.sym} 120 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 lab=vss}
C {devices/pmos_lvt.sym} 420 0 0 0 {name=Nck1p nfin=2}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=clkb}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=ref_clk}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=vdd}
C {devices/nmos_lvt.sym} 740 0 0 0 {name=Nck2n nfin=2}
C {devices/lab_pin.sym} 760 -30 0 1 {name=l9 lab=clk}
C {devices/lab_pin.sym} 720 0 0 0 {name=l10 lab=clkb}
C {devices/lab_pin.sym} 760 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 760 0 0 1 {name=l12 lab=vss}
C {devices/pmos_lvt.sym} 1060 0 0 0 {name=Nck2p nfin=2}
C {devices/lab_pin.sym} 1080 -30 0 1 {name=l13 lab=clk}
C {devices/lab_pin.sym} 1040 0 0 0 {name=l14 lab=clkb}
C {devices/lab_pin.sym} 1080 30 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1080 0 0 1 {name=l16 lab=vdd}
C {devices/res.sym} 1380 0 0 0 {name=Rtop value=100k}
T {2:3:2 divider: vdd - 0.2 V and 0.2 V at 0.7 V, 2 uA} 1420 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 -30 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1380 30 0 1 {name=l18 lab=ref_high}
C {devices/res.sym} 1700 0 0 0 {name=Rmid value=150k}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l19 lab=ref_high}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l20 lab=ref_low}
C {devices/res.sym} 100 160 0 0 {name=Rbot value=100k}
C {devices/lab_pin.sym} 100 130 0 1 {name=l21 lab=ref_low}
C {devices/lab_pin.sym} 100 190 0 1 {name=l22 lab=vss}
C {devices/cap.sym} 420 160 0 0 {name=Chigh value=100f}
T {100 fF holds the divider against kickback} 460 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 130 0 1 {name=l23 lab=ref_high}
C {devices/lab_pin.sym} 420 190 0 1 {name=l24 lab=vss}
C {devices/cap.sym} 740 160 0 0 {name=Clow value=100f}
C {devices/lab_pin.sym} 740 130 0 1 {name=l25 lab=ref_low}
C {devices/lab_pin.sym} 740 190 0 1 {name=l26 lab=vss}
C {devices/nmos_lvt.sym} 1060 160 0 0 {name=Nhtail nfin=4}
T {4-fin tail: resolves 1 mV within the clock half} 1100 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1080 130 0 1 {name=l27 lab=htail}
C {devices/lab_pin.sym} 1040 160 0 0 {name=l28 lab=clk}
C {devices/lab_pin.sym} 1080 190 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 1080 160 0 1 {name=l30 lab=vss}
C {devices/nmos_lvt.sym} 1380 160 0 0 {name=Nhin1 nfin=4}
T {4-fin nMOS pair: 0.5 V input, gate-only load on vctrl} 1420 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 130 0 1 {name=l31 lab=hx1}
C {devices/lab_pin.sym} 1360 160 0 0 {name=l32 lab=vctrl}
C {devices/lab_pin.sym} 1400 190 0 1 {name=l33 lab=htail}
C {devices/lab_pin.sym} 1400 160 0 1 {name=l34 lab=vss}
C {devices/nmos_lvt.sym} 1700 160 0 0 {name=Nhin2 nfin=4}
C {devices/lab_pin.sym} 1720 130 0 1 {name=l35 lab=hx2}
C {devices/lab_pin.sym} 1680 160 0 0 {name=l36 lab=ref_high}
C {devices/lab_pin.sym} 1720 190 0 1 {name=l37 lab=htail}
C {devices/lab_pin.sym} 1720 160 0 1 {name=l38 lab=vss}
C {devices/nmos_lvt.sym} 100 320 0 0 {name=Nhl1 nfin=2}
T {2+2 regenerative latch} 140 360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 290 0 1 {name=l39 lab=hom}
C {devices/lab_pin.sym} 80 320 0 0 {name=l40 lab=hop}
C {devices/lab_pin.sym} 120 350 0 1 {name=l41 lab=hx1}
C {devices/lab_pin.sym} 120 320 0 1 {name=l42 lab=vss}
C {devices/nmos_lvt.sym} 420 320 0 0 {name=Nhl2 nfin=2}
C {devices/lab_pin.sym} 440 290 0 1 {name=l43 lab=hop}
C {devices/lab_pin.sym} 400 320 0 0 {name=l44 lab=hom}
C {devices/lab_pin.sym} 440 350 0 1 {name=l45 lab=hx2}
C {devices/lab_pin.sym} 440 320 0 1 {name=l46 lab=vss}
C {devices/pmos_lvt.sym} 740 320 0 0 {name=Nhl3 nfin=2}
C {devices/lab_pin.sym} 760 290 0 1 {name=l47 lab=hom}
C {devices/lab_pin.sym} 720 320 0 0 {name=l48 lab=hop}
C {devices/lab_pin.sym} 760 350 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 760 320 0 1 {name=l50 lab=vdd}
C {devices/pmos_lvt.sym} 1060 320 0 0 {name=Nhl4 nfin=2}
C {devices/lab_pin.sym} 1080 290 0 1 {name=l51 lab=hop}
C {devices/lab_pin.sym} 1040 320 0 0 {name=l52 lab=hom}
C {devices/lab_pin.sym} 1080 350 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1080 320 0 1 {name=l54 lab=vdd}
C {devices/pmos_lvt.sym} 1380 320 0 0 {name=Nhr_hom nfin=1}
T {precharge while ref_clk is low} 1420 360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 290 0 1 {name=l55 lab=hom}
C {devices/lab_pin.sym} 1360 320 0 0 {name=l56 lab=clk}
C {devices/lab_pin.sym} 1400 350 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1400 320 0 1 {name=l58 lab=vdd}
C {devices/pmos_lvt.sym} 1700 320 0 0 {name=Nhr_hop nfin=1}
C {devices/lab_pin.sym} 1720 290 0 1 {name=l59 lab=hop}
C {devices/lab_pin.sym} 1680 320 0 0 {name=l60 lab=clk}
C {devices/lab_pin.sym} 1720 350 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1720 320 0 1 {name=l62 lab=vdd}
C {devices/pmos_lvt.sym} 100 480 0 0 {name=Nhr_hx1 nfin=1}
C {devices/lab_pin.sym} 120 450 0 1 {name=l63 lab=hx1}
C {devices/lab_pin.sym} 80 480 0 0 {name=l64 lab=clk}
C {devices/lab_pin.sym} 120 510 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 120 480 0 1 {name=l66 lab=vdd}
C {devices/pmos_lvt.sym} 420 480 0 0 {name=Nhr_hx2 nfin=1}
C {devices/lab_pin.sym} 440 450 0 1 {name=l67 lab=hx2}
C {devices/lab_pin.sym} 400 480 0 0 {name=l68 lab=clk}
C {devices/lab_pin.sym} 440 510 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 440 480 0 1 {name=l70 lab=vdd}
C {devices/nmos_lvt.sym} 740 480 0 0 {name=Nhbsn nfin=1}
T {1+1 buffers: the latch state would load one side and add 10 mV of hysteresis} 780 520 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 760 450 0 1 {name=l71 lab=hset}
C {devices/lab_pin.sym} 720 480 0 0 {name=l72 lab=hom}
C {devices/lab_pin.sym} 760 510 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 760 480 0 1 {name=l74 lab=vss}
C {devices/pmos_lvt.sym} 1060 480 0 0 {name=Nhbsp nfin=1}
C {devices/lab_pin.sym} 1080 450 0 1 {name=l75 lab=hset}
C {devices/lab_pin.sym} 1040 480 0 0 {name=l76 lab=hom}
C {devices/lab_pin.sym} 1080 510 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1080 480 0 1 {name=l78 lab=vdd}
C {devices/nmos_lvt.sym} 1380 480 0 0 {name=Nhbrn nfin=1}
C {devices/lab_pin.sym} 1400 450 0 1 {name=l79 lab=hrst}
C {devices/lab_pin.sym} 1360 480 0 0 {name=l80 lab=hop}
C {devices/lab_pin.sym} 1400 510 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 1400 480 0 1 {name=l82 lab=vss}
C {devices/pmos_lvt.sym} 1700 480 0 0 {name=Nhbrp nfin=1}
C {devices/lab_pin.sym} 1720 450 0 1 {name=l83 lab=hrst}
C {devices/lab_pin.sym} 1680 480 0 0 {name=l84 lab=hop}
C {devices/lab_pin.sym} 1720 510 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1720 480 0 1 {name=l86 lab=vdd}
C {devices/pmos_lvt.sym} 100 640 0 0 {name=Nhqp1 nfin=1}
T {NOR set-reset latch} 140 680 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 610 0 1 {name=l87 lab=hq}
C {devices/lab_pin.sym} 80 640 0 0 {name=l88 lab=hrst}
C {devices/lab_pin.sym} 120 670 0 1 {name=l89 lab=hq_s}
C {devices/lab_pin.sym} 120 640 0 1 {name=l90 lab=vdd}
C {devices/pmos_lvt.sym} 420 640 0 0 {name=Nhqp2 nfin=1}
C {devices/lab_pin.sym} 440 610 0 1 {name=l91 lab=hq_s}
C {devices/lab_pin.sym} 400 640 0 0 {name=l92 lab=hqb}
C {devices/lab_pin.sym} 440 670 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 440 640 0 1 {name=l94 lab=vdd}
C {devices/nmos_lvt.sym} 740 640 0 0 {name=Nhqn1 nfin=1}
C {devices/lab_pin.sym} 760 610 0 1 {name=l95 lab=hq}
C {devices/lab_pin.sym} 720 640 0 0 {name=l96 lab=hrst}
C {devices/lab_pin.sym} 760 670 0 1 {name=l97 lab=vss}
C {devices/lab_pin.sym} 760 640 0 1 {name=l98 lab=vss}
C {devices/nmos_lvt.sym} 1060 640 0 0 {name=Nhqn2 nfin=1}
C {devices/lab_pin.sym} 1080 610 0 1 {name=l99 lab=hq}
C {devices/lab_pin.sym} 1040 640 0 0 {name=l100 lab=hqb}
C {devices/lab_pin.sym} 1080 670 0 1 {name=l101 lab=vss}
C {devices/lab_pin.sym} 1080 640 0 1 {name=l102 lab=vss}
C {devices/pmos_lvt.sym} 1380 640 0 0 {name=Nhqbp1 nfin=1}
C {devices/lab_pin.sym} 1400 610 0 1 {name=l103 lab=hqb}
C {devices/lab_pin.sym} 1360 640 0 0 {name=l104 lab=hset}
C {devices/lab_pin.sym} 1400 670 0 1 {name=l105 lab=hqb_s}
C {devices/lab_pin.sym} 1400 640 0 1 {name=l106 lab=vdd}
C {devices/pmos_lvt.sym} 1700 640 0 0 {name=Nhqbp2 nfin=1}
C {devices/lab_pin.sym} 1720 610 0 1 {name=l107 lab=hqb_s}
C {devices/lab_pin.sym} 1680 640 0 0 {name=l108 lab=hq}
C {devices/lab_pin.sym} 1720 670 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 1720 640 0 1 {name=l110 lab=vdd}
C {devices/nmos_lvt.sym} 100 800 0 0 {name=Nhqbn1 nfin=1}
C {devices/lab_pin.sym} 120 770 0 1 {name=l111 lab=hqb}
C {devices/lab_pin.sym} 80 800 0 0 {name=l112 lab=hset}
C {devices/lab_pin.sym} 120 830 0 1 {name=l113 lab=vss}
C {devices/lab_pin.sym} 120 800 0 1 {name=l114 lab=vss}
C {devices/nmos_lvt.sym} 420 800 0 0 {name=Nhqbn2 nfin=1}
C {devices/lab_pin.sym} 440 770 0 1 {name=l115 lab=hqb}
C {devices/lab_pin.sym} 400 800 0 0 {name=l116 lab=hq}
C {devices/lab_pin.sym} 440 830 0 1 {name=l117 lab=vss}
C {devices/lab_pin.sym} 440 800 0 1 {name=l118 lab=vss}
C {devices/nmos_lvt.sym} 740 800 0 0 {name=Nhon nfin=2}
T {2+2 drives the logic} 780 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 760 770 0 1 {name=l119 lab=vhigh}
C {devices/lab_pin.sym} 720 800 0 0 {name=l120 lab=hqb}
C {devices/lab_pin.sym} 760 830 0 1 {name=l121 lab=vss}
C {devices/lab_pin.sym} 760 800 0 1 {name=l122 lab=vss}
C {devices/pmos_lvt.sym} 1060 800 0 0 {name=Nhop nfin=2}
C {devices/lab_pin.sym} 1080 770 0 1 {name=l123 lab=vhigh}
C {devices/lab_pin.sym} 1040 800 0 0 {name=l124 lab=hqb}
C {devices/lab_pin.sym} 1080 830 0 1 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 1080 800 0 1 {name=l126 lab=vdd}
C {devices/pmos_lvt.sym} 1380 800 0 0 {name=Nltail nfin=4}
T {4-fin tail} 1420 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 770 0 1 {name=l127 lab=ltail}
C {devices/lab_pin.sym} 1360 800 0 0 {name=l128 lab=clkb}
C {devices/lab_pin.sym} 1400 830 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 1400 800 0 1 {name=l130 lab=vdd}
C {devices/pmos_lvt.sym} 1700 800 0 0 {name=Nlin1 nfin=4}
T {4-fin pMOS pair: 0.2 V input} 1740 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1720 770 0 1 {name=l131 lab=ly1}
C {devices/lab_pin.sym} 1680 800 0 0 {name=l132 lab=vctrl}
C {devices/lab_pin.sym} 1720 830 0 1 {name=l133 lab=ltail}
C {devices/lab_pin.sym} 1720 800 0 1 {name=l134 lab=vdd}
C {devices/pmos_lvt.sym} 100 960 0 0 {name=Nlin2 nfin=4}
C {devices/lab_pin.sym} 120 930 0 1 {name=l135 lab=ly2}
C {devices/lab_pin.sym} 80 960 0 0 {name=l136 lab=ref_low}
C {devices/lab_pin.sym} 120 990 0 1 {name=l137 lab=ltail}
C {devices/lab_pin.sym} 120 960 0 1 {name=l138 lab=vdd}
C {devices/pmos_lvt.sym} 420 960 0 0 {name=Nll1 nfin=2}
T {2+2 regenerative latch} 460 1000 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 440 930 0 1 {name=l139 lab=lqm}
C {devices/lab_pin.sym} 400 960 0 0 {name=l140 lab=lqp}
C {devices/lab_pin.sym} 440 990 0 1 {name=l141 lab=ly1}
C {devices/lab_pin.sym} 440 960 0 1 {name=l142 lab=vdd}
C {devices/pmos_lvt.sym} 740 960 0 0 {name=Nll2 nfin=2}
C {devices/lab_pin.sym} 760 930 0 1 {name=l143 lab=lqp}
C {devices/lab_pin.sym} 720 960 0 0 {name=l144 lab=lqm}
C {devices/lab_pin.sym} 760 990 0 1 {name=l145 lab=ly2}
C {devices/lab_pin.sym} 760 960 0 1 {name=l146 lab=vdd}
C {devices/nmos_lvt.sym} 1060 960 0 0 {name=Nll3 nfin=2}
C {devices/lab_pin.sym} 1080 930 0 1 {name=l147 lab=lqm}
C {devices/lab_pin.sym} 1040 960 0 0 {name=l148 lab=lqp}
C {devices/lab_pin.sym} 1080 990 0 1 {name=l149 lab=vss}
C {devices/lab_pin.sym} 1080 960 0 1 {name=l150 lab=vss}
C {devices/nmos_lvt.sym} 1380 960 0 0 {name=Nll4 nfin=2}
C {devices/lab_pin.sym} 1400 930 0 1 {name=l151 lab=lqp}
C {devices/lab_pin.sym} 1360 960 0 0 {name=l152 lab=lqm}
C {devices/lab_pin.sym} 1400 990 0 1 {name=l153 lab=vss}
C {devices/lab_pin.sym} 1400 960 0 1 {name=l154 lab=vss}
C {devices/nmos_lvt.sym} 1700 960 0 0 {name=Nlr_lqm nfin=1}
T {discharge while ref_clk is low} 1740 1000 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1720 930 0 1 {name=l155 lab=lqm}
C {devices/lab_pin.sym} 1680 960 0 0 {name=l156 lab=clkb}
C {devices/lab_pin.sym} 1720 990 0 1 {name=l157 lab=vss}
C {devices/lab_pin.sym} 1720 960 0 1 {name=l158 lab=vss}
C {devices/nmos_lvt.sym} 100 1120 0 0 {name=Nlr_lqp nfin=1}
C {devices/lab_pin.sym} 120 1090 0 1 {name=l159 lab=lqp}
C {devices/lab_pin.sym} 80 1120 0 0 {name=l160 lab=clkb}
C {devices/lab_pin.sym} 120 1150 0 1 {name=l161 lab=vss}
C {devices/lab_pin.sym} 120 1120 0 1 {name=l162 lab=vss}
C {devices/nmos_lvt.sym} 420 1120 0 0 {name=Nlr_ly1 nfin=1}
C {devices/lab_pin.sym} 440 1090 0 1 {name=l163 lab=ly1}
C {devices/lab_pin.sym} 400 1120 0 0 {name=l164 lab=clkb}
C {devices/lab_pin.sym} 440 1150 0 1 {name=l165 lab=vss}
C {devices/lab_pin.sym} 440 1120 0 1 {name=l166 lab=vss}
C {devices/nmos_lvt.sym} 740 1120 0 0 {name=Nlr_ly2 nfin=1}
C {devices/lab_pin.sym} 760 1090 0 1 {name=l167 lab=ly2}
C {devices/lab_pin.sym} 720 1120 0 0 {name=l168 lab=clkb}
C {devices/lab_pin.sym} 760 1150 0 1 {name=l169 lab=vss}
C {devices/lab_pin.sym} 760 1120 0 1 {name=l170 lab=vss}
C {devices/nmos_lvt.sym} 1060 1120 0 0 {name=Nlbsn nfin=1}
T {1+1 buffers: the latch state would load one side and add 10 mV of hysteresis} 1100 1160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1080 1090 0 1 {name=l171 lab=lset}
C {devices/lab_pin.sym} 1040 1120 0 0 {name=l172 lab=lqm}
C {devices/lab_pin.sym} 1080 1150 0 1 {name=l173 lab=vss}
C {devices/lab_pin.sym} 1080 1120 0 1 {name=l174 lab=vss}
C {devices/pmos_lvt.sym} 1380 1120 0 0 {name=Nlbsp nfin=1}
C {devices/lab_pin.sym} 1400 1090 0 1 {name=l175 lab=lset}
C {devices/lab_pin.sym} 1360 1120 0 0 {name=l176 lab=lqm}
C {devices/lab_pin.sym} 1400 1150 0 1 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 1400 1120 0 1 {name=l178 lab=vdd}
C {devices/nmos_lvt.sym} 1700 1120 0 0 {name=Nlbrn nfin=1}
C {devices/lab_pin.sym} 1720 1090 0 1 {name=l179 lab=lrst}
C {devices/lab_pin.sym} 1680 1120 0 0 {name=l180 lab=lqp}
C {devices/lab_pin.sym} 1720 1150 0 1 {name=l181 lab=vss}
C {devices/lab_pin.sym} 1720 1120 0 1 {name=l182 lab=vss}
C {devices/pmos_lvt.sym} 100 1280 0 0 {name=Nlbrp nfin=1}
C {devices/lab_pin.sym} 120 1250 0 1 {name=l183 lab=lrst}
C {devices/lab_pin.sym} 80 1280 0 0 {name=l184 lab=lqp}
C {devices/lab_pin.sym} 120 1310 0 1 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 120 1280 0 1 {name=l186 lab=vdd}
C {devices/nmos_lvt.sym} 420 1280 0 0 {name=Nlqn1 nfin=1}
T {NAND set-reset latch} 460 1320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 440 1250 0 1 {name=l187 lab=lq}
C {devices/lab_pin.sym} 400 1280 0 0 {name=l188 lab=lset}
C {devices/lab_pin.sym} 440 1310 0 1 {name=l189 lab=lq_s}
C {devices/lab_pin.sym} 440 1280 0 1 {name=l190 lab=vss}
C {devices/nmos_lvt.sym} 740 1280 0 0 {name=Nlqn2 nfin=1}
C {devices/lab_pin.sym} 760 1250 0 1 {name=l191 lab=lq_s}
C {devices/lab_pin.sym} 720 1280 0 0 {name=l192 lab=lqb}
C {devices/lab_pin.sym} 760 1310 0 1 {name=l193 lab=vss}
C {devices/lab_pin.sym} 760 1280 0 1 {name=l194 lab=vss}
C {devices/pmos_lvt.sym} 1060 1280 0 0 {name=Nlqp1 nfin=1}
C {devices/lab_pin.sym} 1080 1250 0 1 {name=l195 lab=lq}
C {devices/lab_pin.sym} 1040 1280 0 0 {name=l196 lab=lset}
C {devices/lab_pin.sym} 1080 1310 0 1 {name=l197 lab=vdd}
C {devices/lab_pin.sym} 1080 1280 0 1 {name=l198 lab=vdd}
C {devices/pmos_lvt.sym} 1380 1280 0 0 {name=Nlqp2 nfin=1}
C {devices/lab_pin.sym} 1400 1250 0 1 {name=l199 lab=lq}
C {devices/lab_pin.sym} 1360 1280 0 0 {name=l200 lab=lqb}
C {devices/lab_pin.sym} 1400 1310 0 1 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 1400 1280 0 1 {name=l202 lab=vdd}
C {devices/nmos_lvt.sym} 1700 1280 0 0 {name=Nlqbn1 nfin=1}
C {devices/lab_pin.sym} 1720 1250 0 1 {name=l203 lab=lqb}
C {devices/lab_pin.sym} 1680 1280 0 0 {name=l204 lab=lrst}
C {devices/lab_pin.sym} 1720 1310 0 1 {name=l205 lab=lqb_s}
C {devices/lab_pin.sym} 1720 1280 0 1 {name=l206 lab=vss}
C {devices/nmos_lvt.sym} 100 1440 0 0 {name=Nlqbn2 nfin=1}
C {devices/lab_pin.sym} 120 1410 0 1 {name=l207 lab=lqb_s}
C {devices/lab_pin.sym} 80 1440 0 0 {name=l208 lab=lq}
C {devices/lab_pin.sym} 120 1470 0 1 {name=l209 lab=vss}
C {devices/lab_pin.sym} 120 1440 0 1 {name=l210 lab=vss}
C {devices/pmos_lvt.sym} 420 1440 0 0 {name=Nlqbp1 nfin=1}
C {devices/lab_pin.sym} 440 1410 0 1 {name=l211 lab=lqb}
C {devices/lab_pin.sym} 400 1440 0 0 {name=l212 lab=lrst}
C {devices/lab_pin.sym} 440 1470 0 1 {name=l213 lab=vdd}
C {devices/lab_pin.sym} 440 1440 0 1 {name=l214 lab=vdd}
C {devices/pmos_lvt.sym} 740 1440 0 0 {name=Nlqbp2 nfin=1}
C {devices/lab_pin.sym} 760 1410 0 1 {name=l215 lab=lqb}
C {devices/lab_pin.sym} 720 1440 0 0 {name=l216 lab=lq}
C {devices/lab_pin.sym} 760 1470 0 1 {name=l217 lab=vdd}
C {devices/lab_pin.sym} 760 1440 0 1 {name=l218 lab=vdd}
C {devices/nmos_lvt.sym} 1060 1440 0 0 {name=Nlon nfin=2}
T {2+2 drives the logic} 1100 1480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1080 1410 0 1 {name=l219 lab=vlow}
C {devices/lab_pin.sym} 1040 1440 0 0 {name=l220 lab=lqb}
C {devices/lab_pin.sym} 1080 1470 0 1 {name=l221 lab=vss}
C {devices/lab_pin.sym} 1080 1440 0 1 {name=l222 lab=vss}
C {devices/pmos_lvt.sym} 1380 1440 0 0 {name=Nlop nfin=2}
C {devices/lab_pin.sym} 1400 1410 0 1 {name=l223 lab=vlow}
C {devices/lab_pin.sym} 1360 1440 0 0 {name=l224 lab=lqb}
C {devices/lab_pin.sym} 1400 1470 0 1 {name=l225 lab=vdd}
C {devices/lab_pin.sym} 1400 1440 0 1 {name=l226 lab=vdd}
C {devices/wire_load.sym} 1700 1440 0 0 {name=CW_clkb}
C {devices/lab_pin.sym} 1700 1440 0 1 {name=l227 lab=clkb}
C {devices/wire_load.sym} 100 1600 0 0 {name=CW_clk}
C {devices/lab_pin.sym} 100 1600 0 1 {name=l228 lab=clk}
C {devices/wire_load.sym} 420 1600 0 0 {name=CW_ref_high}
C {devices/lab_pin.sym} 420 1600 0 1 {name=l229 lab=ref_high}
C {devices/wire_load.sym} 740 1600 0 0 {name=CW_ref_low}
C {devices/lab_pin.sym} 740 1600 0 1 {name=l230 lab=ref_low}
C {devices/wire_load.sym} 1060 1600 0 0 {name=CW_htail}
C {devices/lab_pin.sym} 1060 1600 0 1 {name=l231 lab=htail}
C {devices/wire_load.sym} 1380 1600 0 0 {name=CW_hx1}
C {devices/lab_pin.sym} 1380 1600 0 1 {name=l232 lab=hx1}
C {devices/wire_load.sym} 1700 1600 0 0 {name=CW_hx2}
C {devices/lab_pin.sym} 1700 1600 0 1 {name=l233 lab=hx2}
C {devices/wire_load.sym} 100 1760 0 0 {name=CW_hom}
C {devices/lab_pin.sym} 100 1760 0 1 {name=l234 lab=hom}
C {devices/wire_load.sym} 420 1760 0 0 {name=CW_hop}
C {devices/lab_pin.sym} 420 1760 0 1 {name=l235 lab=hop}
C {devices/wire_load.sym} 740 1760 0 0 {name=CW_hset}
C {devices/lab_pin.sym} 740 1760 0 1 {name=l236 lab=hset}
C {devices/wire_load.sym} 1060 1760 0 0 {name=CW_hrst}
C {devices/lab_pin.sym} 1060 1760 0 1 {name=l237 lab=hrst}
C {devices/wire_load.sym} 1380 1760 0 0 {name=CW_hq}
C {devices/lab_pin.sym} 1380 1760 0 1 {name=l238 lab=hq}
C {devices/wire_load.sym} 1700 1760 0 0 {name=CW_hqb}
C {devices/lab_pin.sym} 1700 1760 0 1 {name=l239 lab=hqb}
C {devices/wire_load.sym} 100 1920 0 0 {name=CW_hq_s}
C {devices/lab_pin.sym} 100 1920 0 1 {name=l240 lab=hq_s}
C {devices/wire_load.sym} 420 1920 0 0 {name=CW_hqb_s}
C {devices/lab_pin.sym} 420 1920 0 1 {name=l241 lab=hqb_s}
C {devices/wire_load.sym} 740 1920 0 0 {name=CW_ltail}
C {devices/lab_pin.sym} 740 1920 0 1 {name=l242 lab=ltail}
C {devices/wire_load.sym} 1060 1920 0 0 {name=CW_ly1}
C {devices/lab_pin.sym} 1060 1920 0 1 {name=l243 lab=ly1}
C {devices/wire_load.sym} 1380 1920 0 0 {name=CW_ly2}
C {devices/lab_pin.sym} 1380 1920 0 1 {name=l244 lab=ly2}
C {devices/wire_load.sym} 1700 1920 0 0 {name=CW_lqm}
C {devices/lab_pin.sym} 1700 1920 0 1 {name=l245 lab=lqm}
C {devices/wire_load.sym} 100 2080 0 0 {name=CW_lqp}
C {devices/lab_pin.sym} 100 2080 0 1 {name=l246 lab=lqp}
C {devices/wire_load.sym} 420 2080 0 0 {name=CW_lset}
C {devices/lab_pin.sym} 420 2080 0 1 {name=l247 lab=lset}
C {devices/wire_load.sym} 740 2080 0 0 {name=CW_lrst}
C {devices/lab_pin.sym} 740 2080 0 1 {name=l248 lab=lrst}
C {devices/wire_load.sym} 1060 2080 0 0 {name=CW_lq}
C {devices/lab_pin.sym} 1060 2080 0 1 {name=l249 lab=lq}
C {devices/wire_load.sym} 1380 2080 0 0 {name=CW_lqb}
C {devices/lab_pin.sym} 1380 2080 0 1 {name=l250 lab=lqb}
C {devices/wire_load.sym} 1700 2080 0 0 {name=CW_lq_s}
C {devices/lab_pin.sym} 1700 2080 0 1 {name=l251 lab=lq_s}
C {devices/wire_load.sym} 100 2240 0 0 {name=CW_lqb_s}
C {devices/lab_pin.sym} 100 2240 0 1 {name=l252 lab=lqb_s}

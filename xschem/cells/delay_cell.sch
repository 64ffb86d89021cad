v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -180 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -160 0 0 {name=p3 lab=vctrl}
C {devices/ipin.sym} -200 -140 0 0 {name=p4 lab=in_p}
C {devices/ipin.sym} -200 -120 0 0 {name=p5 lab=in_n}
C {devices/opin.sym} -200 -100 0 0 {name=p6 lab=out_p}
C {devices/opin.sym} -200 -80 0 0 {name=p7 lab=out_n}
C {devices/pmos_lvt.sym} 100 0 0 0 {name=Np1 nfin=9}
T {9 fins: (gm/ID)p 14.4 at the crossing, band 0 over 4.68 GHz at ss with junction loads} 40 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l1 lab=out_n}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 lab=in_p}
C {devices/lab_pin.sym} 120 30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 lab=vdd}
C {devices/nmos_lvt.sym} 400 0 0 0 {name=Nn1 nfin=10}
T {10 fins: (gm/ID)n 18 above the footer, crossing near vdd/2} 340 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=out_n}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=in_p}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=src}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
C {devices/pmos_lvt.sym} 700 0 0 0 {name=Np2 nfin=9}
T {9 fins: mirror of Np1} 640 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l9 lab=out_p}
C {devices/lab_pin.sym} 680 0 0 0 {name=l10 lab=in_n}
C {devices/lab_pin.sym} 720 30 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 720 0 0 1 {name=l12 lab=vdd}
C {devices/nmos_lvt.sym} 1000 0 0 0 {name=Nn2 nfin=10}
T {10 fins: mirror of Nn1} 940 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l13 lab=out_p}
C {devices/lab_pin.sym} 980 0 0 0 {name=l14 lab=in_n}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l15 lab=src}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l16 lab=vss}
C {devices/pmos_lvt.sym} 100 250 0 0 {name=Nlp1 nfin=4}
T {4 fins: pMOS pair at 0.45 of the inverter, ratioless} 40 300 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 120 220 0 1 {name=l17 lab=out_n}
C {devices/lab_pin.sym} 80 250 0 0 {name=l18 lab=out_p}
C {devices/lab_pin.sym} 120 280 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 120 250 0 1 {name=l20 lab=vdd}
C {devices/pmos_lvt.sym} 400 250 0 0 {name=Nlp2 nfin=4}
T {4 fins: mirror of Nlp1} 340 300 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 220 0 1 {name=l21 lab=out_p}
C {devices/lab_pin.sym} 380 250 0 0 {name=l22 lab=out_n}
C {devices/lab_pin.sym} 420 280 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 420 250 0 1 {name=l24 lab=vdd}
C {devices/nmos_lvt.sym} 700 250 0 0 {name=Nln1 nfin=4}
T {4 fins: nMOS pair at 0.45 of the inverter, ratioless} 640 300 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 720 220 0 1 {name=l25 lab=out_n}
C {devices/lab_pin.sym} 680 250 0 0 {name=l26 lab=out_p}
C {devices/lab_pin.sym} 720 280 0 1 {name=l27 lab=src}
C {devices/lab_pin.sym} 720 250 0 1 {name=l28 lab=vss}
C {devices/nmos_lvt.sym} 1000 250 0 0 {name=Nln2 nfin=4}
T {4 fins: mirror of Nln1} 940 300 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 220 0 1 {name=l29 lab=out_p}
C {devices/lab_pin.sym} 980 250 0 0 {name=l30 lab=out_n}
C {devices/lab_pin.sym} 1020 280 0 1 {name=l31 lab=src}
C {devices/lab_pin.sym} 1020 250 0 1 {name=l32 lab=vss}
C {devices/nmos_lvt.sym} 100 500 0 0 {name=Nf nfin=16}
T {16 fins: footer on vctrl, 0.65 of the footer current at vdd/2, a light starve} 40 550 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 120 470 0 1 {name=l33 lab=src}
C {devices/lab_pin.sym} 80 500 0 0 {name=l34 lab=vctrl}
C {devices/lab_pin.sym} 120 530 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 120 500 0 1 {name=l36 lab=vss}
C {devices/nmos_lvt.sym} 400 500 0 0 {name=Nb nfin=3}
T {3 fins: bypass keeps the starve light, sets the slow end} 340 550 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 470 0 1 {name=l37 lab=src}
C {devices/lab_pin.sym} 380 500 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 420 530 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 420 500 0 1 {name=l40 lab=vss}
C {devices/wire_load.sym} 1000 500 0 0 {name=CWsrc}
C {devices/lab_pin.sym} 1000 500 0 1 {name=l41 lab=src}
T {footer node: one wire load} 960 530 0 0 0.15 0.15 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -200 0 0 {name=p1 lab=vss}
C {devices/iopin.sym} 0 -180 0 0 {name=p2 lab=out_p}
C {devices/iopin.sym} 0 -160 0 0 {name=p3 lab=out_n}
C {devices/ipin.sym} 0 -140 0 0 {name=p4 lab=b0}
C {devices/ipin.sym} 0 -120 0 0 {name=p5 lab=b1}
C {devices/ipin.sym} 0 -100 0 0 {name=p6 lab=b2}
C {devices/ipin.sym} 0 -80 0 0 {name=p7 lab=b3}
C {devices/ipin.sym} 0 -60 0 0 {name=p8 lab=b4}
C {devices/ipin.sym} 0 -40 0 0 {name=p9 lab=b5}
C {devices/cap.sym} 200 100 0 0 {name=Cp0 value=0.437f}
C {devices/lab_pin.sym} 200 70 0 1 {name=l1 lab=out_p}
C {devices/lab_pin.sym} 200 130 0 1 {name=l2 lab=xp0}
T {0.437f: adds 0.31 fF when closed, as C^2/(C+Cp) with Cp the wire and drain load of its switch node} 250 140 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 400 100 0 0 {name=Np0 nfin=1}
C {devices/lab_pin.sym} 420 70 0 1 {name=l3 lab=xp0}
C {devices/lab_pin.sym} 380 100 0 0 {name=l4 lab=b0}
C {devices/lab_pin.sym} 420 130 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} 420 100 0 1 {name=l6 lab=vss}
T {1 fin: R_on C 2.3 ps at 5.3 kohm a fin, within a third of the 13 ps stage delay at band 0} 450 140 0 0 0.2 0.2 {}
C {devices/wire_load.sym} 600 100 0 0 {name=CWp0}
C {devices/lab_pin.sym} 600 100 0 1 {name=l7 lab=xp0}
C {devices/cap.sym} 800 100 0 0 {name=Cp1 value=0.765f}
C {devices/lab_pin.sym} 800 70 0 1 {name=l8 lab=out_p}
C {devices/lab_pin.sym} 800 130 0 1 {name=l9 lab=xp1}
T {0.765f: adds 0.62 fF when closed, as C^2/(C+Cp) with Cp the wire and drain load of its switch node} 850 140 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1000 100 0 0 {name=Np1 nfin=1}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l10 lab=xp1}
C {devices/lab_pin.sym} 980 100 0 0 {name=l11 lab=b1}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l13 lab=vss}
T {1 fin: R_on C 4.1 ps at 5.3 kohm a fin, within a third of the 13 ps stage delay at band 0} 1050 140 0 0 0.2 0.2 {}
C {devices/wire_load.sym} 1200 100 0 0 {name=CWp1}
C {devices/lab_pin.sym} 1200 100 0 1 {name=l14 lab=xp1}
C {devices/cap.sym} 1400 100 0 0 {name=Cp2 value=1.42f}
C {devices/lab_pin.sym} 1400 70 0 1 {name=l15 lab=out_p}
C {devices/lab_pin.sym} 1400 130 0 1 {name=l16 lab=xp2}
T {1.42f: adds 1.24 fF when closed, as C^2/(C+Cp) with Cp the wire and drain load of its switch node} 1450 140 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1600 100 0 0 {name=Np2 nfin=2}
C {devices/lab_pin.sym} 1620 70 0 1 {name=l17 lab=xp2}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l18 lab=b2}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l20 lab=vss}
T {2 fins: R_on C 3.8 ps at 5.3 kohm a fin, within a third of the 13 ps stage delay at band 0} 1650 140 0 0 0.2 0.2 {}
C {devices/wire_load.sym} 200 260 0 0 {name=CWp2}
C {devices/lab_pin.sym} 200 260 0 1 {name=l21 lab=xp2}
C {devices/cap.sym} 400 260 0 0 {name=Cp3 value=2.70f}
C {devices/lab_pin.sym} 400 230 0 1 {name=l22 lab=out_p}
C {devices/lab_pin.sym} 400 290 0 1 {name=l23 lab=xp3}
T {2.70f: adds 2.48 fF when closed, as C^2/(C+Cp) with Cp the wire and drain load of its switch node} 450 300 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 600 260 0 0 {name=Np3 nfin=4}
C {devices/lab_pin.sym} 620 230 0 1 {name=l24 lab=xp3}
C {devices/lab_pin.sym} 580 260 0 0 {name=l25 lab=b3}
C {devices/lab_pin.sym} 620 290 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 620 260 0 1 {name=l27 lab=vss}
T {4 fins: R_on C 3.6 ps at 5.3 kohm a fin, within a third of the 13 ps stage delay at band 0} 650 300 0 0 0.2 0.2 {}
C {devices/wire_load.sym} 800 260 0 0 {name=CWp3}
C {devices/lab_pin.sym} 800 260 0 1 {name=l28 lab=xp3}
C {devices/cap.sym} 1000 260 0 0 {name=Cp4 value=5.21f}
C {devices/lab_pin.sym} 1000 230 0 1 {name=l29 lab=out_p}
C {devices/lab_pin.sym} 1000 290 0 1 {name=l30 lab=xp4}
T {5.21f: adds 4.96 fF when closed, as C^2/(C+Cp) with Cp the wire and drain load of its switch node} 1050 300 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1200 260 0 0 {name=Np4 nfin=7}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l31 lab=xp4}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l32 lab=b4}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l34 lab=vss}
T {7 fins: R_on C 4.0 ps at 5.3 kohm a fin, within a third of the 13 ps stage delay at band 0} 1250 300 0 0 0.2 0.2 {}
C {devices/wire_load.sym} 1400 260 0 0 {name=CWp4}
C {devices/lab_pin.sym} 1400 260 0 1 {name=l35 lab=xp4}
C {devices/cap.sym} 1600 260 0 0 {name=Cp5 value=10.2f}
C {devices/lab_pin.sym} 1600 230 0 1 {name=l36 lab=out_p}
C {devices/lab_pin.sym} 1600 290 0 1 {name=l37 lab=xp5}
T {10.2f: adds 9.92 fF when closed, as C^2/(C+Cp) with Cp the wire and drain load of its switch node} 1650 300 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 200 420 0 0 {name=Np5 nfin=13}
C {devices/lab_pin.sym} 220 390 0 1 {name=l38 lab=xp5}
C {devices/lab_pin.sym} 180 420 0 0 {name=l39 lab=b5}
C {devices/lab_pin.sym} 220 450 0 1 {name=l40 lab=vss}
C {devices/lab_pin.sym} 220 420 0 1 {name=l41 lab=vss}
T {13 fins: R_on C 4.2 ps at 5.3 kohm a fin, within a third of the 13 ps stage delay at band 0} 250 460 0 0 0.2 0.2 {}
C {devices/wire_load.sym} 400 420 0 0 {name=CWp5}
C {devices/lab_pin.sym} 400 420 0 1 {name=l42 lab=xp5}
C {devices/cap.sym} 600 420 0 0 {name=Cn0 value=0.437f}
C {devices/lab_pin.sym} 600 390 0 1 {name=l43 lab=out_n}
C {devices/lab_pin.sym} 600 450 0 1 {name=l44 lab=xn0}
T {0.437f: adds 0.31 fF when closed, as C^2/(C+Cp) with Cp the wire and drain load of its switch node} 650 460 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 800 420 0 0 {name=Nn0 nfin=1}
C {devices/lab_pin.sym} 820 390 0 1 {name=l45 lab=xn0}
C {devices/lab_pin.sym} 780 420 0 0 {name=l46 lab=b0}
C {devices/lab_pin.sym} 820 450 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 820 420 0 1 {name=l48 lab=vss}
T {1 fin: R_on C 2.3 ps at 5.3 kohm a fin, within a third of the 13 ps stage delay at band 0} 850 460 0 0 0.2 0.2 {}
C {devices/wire_load.sym} 1000 420 0 0 {name=CWn0}
C {devices/lab_pin.sym} 1000 420 0 1 {name=l49 lab=xn0}
C {devices/cap.sym} 1200 420 0 0 {name=Cn1 value=0.765f}
C {devices/lab_pin.sym} 1200 390 0 1 {name=l50 lab=out_n}
C {devices/lab_pin.sym} 1200 450 0 1 {name=l51 lab=xn1}
T {0.765f: adds 0.62 fF when closed, as C^2/(C+Cp) with Cp the wire and drain load of its switch node} 1250 460 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1400 420 0 0 {name=Nn1 nfin=1}
C {devices/lab_pin.sym} 1420 390 0 1 {name=l52 lab=xn1}
C {devices/lab_pin.sym} 1380 420 0 0 {name=l53 lab=b1}
C {devices/lab_pin.sym} 1420 450 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1420 420 0 1 {name=l55 lab=vss}
T {1 fin: R_on C 4.1 ps at 5.3 kohm a fin, within a third of the 13 ps stage delay at band 0} 1450 460 0 0 0.2 0.2 {}
C {devices/wire_load.sym} 1600 420 0 0 {name=CWn1}
C {devices/lab_pin.sym} 1600 420 0 1 {name=l56 lab=xn1}
C {devices/cap.sym} 200 580 0 0 {name=Cn2 value=1.42f}
C {devices/lab_pin.sym} 200 550 0 1 {name=l57 lab=out_n}
C {devices/lab_pin.sym} 200 610 0 1 {name=l58 lab=xn2}
T {1.42f: adds 1.24 fF when closed, as C^2/(C+Cp) with Cp the wire and drain load of its switch node} 250 620 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 400 580 0 0 {name=Nn2 nfin=2}
C {devices/lab_pin.sym} 420 550 0 1 {name=l59 lab=xn2}
C {devices/lab_pin.sym} 380 580 0 0 {name=l60 lab=b2}
C {devices/lab_pin.sym} 420 610 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 420 580 0 1 {name=l62 lab=vss}
T {2 fins: R_on C 3.8 ps at 5.3 kohm a fin, within a third of the 13 ps stage delay at band 0} 450 620 0 0 0.2 0.2 {}
C {devices/wire_load.sym} 600 580 0 0 {name=CWn2}
C {devices/lab_pin.sym} 600 580 0 1 {name=l63 lab=xn2}
C {devices/cap.sym} 800 580 0 0 {name=Cn3 value=2.70f}
C {devices/lab_pin.sym} 800 550 0 1 {name=l64 lab=out_n}
C {devices/lab_pin.sym} 800 610 0 1 {name=l65 lab=xn3}
T {2.70f: adds 2.48 fF when closed, as C^2/(C+Cp) with Cp the wire and drain load of its switch node} 850 620 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1000 580 0 0 {name=Nn3 nfin=4}
C {devices/lab_pin.sym} 1020 550 0 1 {name=l66 lab=xn3}
C {devices/lab_pin.sym} 980 580 0 0 {name=l67 lab=b3}
C {devices/lab_pin.sym} 1020 610 0 1 {name=l68 lab=vss}
C {devices/lab_pin.sym} 1020 580 0 1 {name=l69 lab=vss}
T {4 fins: R_on C 3.6 ps at 5.3 kohm a fin, within a third of the 13 ps stage delay at band 0} 1050 620 0 0 0.2 0.2 {}
C {devices/wire_load.sym} 1200 580 0 0 {name=CWn3}
C {devices/lab_pin.sym} 1200 580 0 1 {name=l70 lab=xn3}
C {devices/cap.sym} 1400 580 0 0 {name=Cn4 value=5.21f}
C {devices/lab_pin.sym} 1400 550 0 1 {name=l71 lab=out_n}
C {devices/lab_pin.sym} 1400 610 0 1 {name=l72 lab=xn4}
T {5.21f: adds 4.96 fF when closed, as C^2/(C+Cp) with Cp the wire and drain load of its switch node} 1450 620 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1600 580 0 0 {name=Nn4 nfin=7}
C {devices/lab_pin.sym} 1620 550 0 1 {name=l73 lab=xn4}
C {devices/lab_pin.sym} 1580 580 0 0 {name=l74 lab=b4}
C {devices/lab_pin.sym} 1620 610 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1620 580 0 1 {name=l76 lab=vss}
T {7 fins: R_on C 4.0 ps at 5.3 kohm a fin, within a third of the 13 ps stage delay at band 0} 1650 620 0 0 0.2 0.2 {}
C {devices/wire_load.sym} 200 740 0 0 {name=CWn4}
C {devices/lab_pin.sym} 200 740 0 1 {name=l77 lab=xn4}
C {devices/cap.sym} 400 740 0 0 {name=Cn5 value=10.2f}
C {devices/lab_pin.sym} 400 710 0 1 {name=l78 lab=out_n}
C {devices/lab_pin.sym} 400 770 0 1 {name=l79 lab=xn5}
T {10.2f: adds 9.92 fF when closed, as C^2/(C+Cp) with Cp the wire and drain load of its switch node} 450 780 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 600 740 0 0 {name=Nn5 nfin=13}
C {devices/lab_pin.sym} 620 710 0 1 {name=l80 lab=xn5}
C {devices/lab_pin.sym} 580 740 0 0 {name=l81 lab=b5}
C {devices/lab_pin.sym} 620 770 0 1 {name=l82 lab=vss}
C {devices/lab_pin.sym} 620 740 0 1 {name=l83 lab=vss}
T {13 fins: R_on C 4.2 ps at 5.3 kohm a fin, within a third of the 13 ps stage delay at band 0} 650 780 0 0 0.2 0.2 {}
C {devices/wire_load.sym} 800 740 0 0 {name=CWn5}
C {devices/lab_pin.sym} 800 740 0 1 {name=l84 lab=xn5}
T {Band bank: binary-weighted capacitors switched to vss on each ring node} 0 -320 0 0 0.3 0.3 {}
T {Each capacitor sits on the ring node with its switch at the vss end, so a closed switch sees its full gate drive} 0 -290 0 0 0.3 0.3 {}
T {Unit step 0.31 fF: band 63 centre under 2.88 GHz at ff with the resized cell; switches are the fewest fins with R_on C within a third of the stage delay at band 0, at tt} 0 -260 0 0 0.3 0.3 {}
T {Every bit gets about the same R_on C, so that band 32 is never faster than band 31; 5 fins on b5 made it 5.4 % faster at ss} 0 -230 0 0 0.3 0.3 {}

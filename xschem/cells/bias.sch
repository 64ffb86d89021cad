v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {devices/iopin.sym} 0 -140 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -120 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -100 0 0 {name=p3 lab=en}
C {devices/opin.sym} 0 -80 0 0 {name=p4 lab=ibias}
C {devices/opin.sym} 0 -60 0 0 {name=p5 lab=vpre}
C {devices/pmos_lvt.sym} 200 0 0 0 {name=Np_a1 nfin=2}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=pa_m}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=vgp}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
T {stacked mirror, 1:1} 245 -45 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 540 0 0 0 {name=Np_a2 nfin=2}
C {devices/lab_pin.sym} 560 -30 0 1 {name=l5 lab=vgn}
C {devices/lab_pin.sym} 520 0 0 0 {name=l6 lab=vgp}
C {devices/lab_pin.sym} 560 30 0 1 {name=l7 lab=pa_m}
C {devices/lab_pin.sym} 560 0 0 1 {name=l8 lab=vdd}
C {devices/pmos_lvt.sym} 880 0 0 0 {name=Np_b1 nfin=2}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l9 lab=pb_m}
C {devices/lab_pin.sym} 860 0 0 0 {name=l10 lab=vgp}
C {devices/lab_pin.sym} 900 30 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 900 0 0 1 {name=l12 lab=vdd}
T {stacked mirror, 1:1} 925 -45 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 1220 0 0 0 {name=Np_b2 nfin=2}
C {devices/lab_pin.sym} 1240 -30 0 1 {name=l13 lab=vgp}
C {devices/lab_pin.sym} 1200 0 0 0 {name=l14 lab=vgp}
C {devices/lab_pin.sym} 1240 30 0 1 {name=l15 lab=pb_m}
C {devices/lab_pin.sym} 1240 0 0 1 {name=l16 lab=vdd}
T {diode side} 1265 -45 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1560 0 0 0 {name=Nn_a nfin=2}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l17 lab=vgn}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l18 lab=vgn}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l20 lab=vss}
T {1 unit, diode} 1605 -45 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1900 0 0 0 {name=Nn_b nfin=8}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l21 lab=vgp}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l22 lab=vgn}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l23 lab=nb_s}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l24 lab=vss}
T {4 units: gives the delta Vgs across R} 1945 -45 0 0 0.2 0.2 {}
C {devices/res.sym} 200 200 0 0 {name=Rset value=7.5k}
C {devices/lab_pin.sym} 200 170 0 1 {name=l25 lab=nb_s}
C {devices/lab_pin.sym} 200 230 0 1 {name=l26 lab=vss}
T {sets 8 uA, gm tracks 1/R} 245 155 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 540 200 0 0 {name=Np_su1 nfin=1}
C {devices/lab_pin.sym} 560 170 0 1 {name=l27 lab=su_m1}
C {devices/lab_pin.sym} 520 200 0 0 {name=l28 lab=vgn}
C {devices/lab_pin.sym} 560 230 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 560 200 0 1 {name=l30 lab=vdd}
T {weak pull-up, two in series, off as vgn rises} 585 155 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 880 200 0 0 {name=Np_su2 nfin=1}
C {devices/lab_pin.sym} 900 170 0 1 {name=l31 lab=su}
C {devices/lab_pin.sym} 860 200 0 0 {name=l32 lab=vgn}
C {devices/lab_pin.sym} 900 230 0 1 {name=l33 lab=su_m1}
C {devices/lab_pin.sym} 900 200 0 1 {name=l34 lab=vdd}
C {devices/nmos_lvt.sym} 1220 200 0 0 {name=Nn_su nfin=4}
C {devices/lab_pin.sym} 1240 170 0 1 {name=l35 lab=su}
C {devices/lab_pin.sym} 1200 200 0 0 {name=l36 lab=vgn}
C {devices/lab_pin.sym} 1240 230 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1240 200 0 1 {name=l38 lab=vss}
T {4 fins: holds the kick off once vgn is up} 1265 155 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1560 200 0 0 {name=Nn_kick nfin=1}
C {devices/lab_pin.sym} 1580 170 0 1 {name=l39 lab=vgp}
C {devices/lab_pin.sym} 1540 200 0 0 {name=l40 lab=su}
C {devices/lab_pin.sym} 1580 230 0 1 {name=l41 lab=kick_s}
C {devices/lab_pin.sym} 1580 200 0 1 {name=l42 lab=vss}
T {start-up kick} 1605 155 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1900 200 0 0 {name=Nn_kick_en nfin=1}
C {devices/lab_pin.sym} 1920 170 0 1 {name=l43 lab=kick_s}
C {devices/lab_pin.sym} 1880 200 0 0 {name=l44 lab=en}
C {devices/lab_pin.sym} 1920 230 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1920 200 0 1 {name=l46 lab=vss}
T {no kick while disabled} 1945 155 0 0 0.2 0.2 {}
C {devices/pmos_lvt.sym} 200 400 0 0 {name=Npen nfin=1}
C {devices/lab_pin.sym} 220 370 0 1 {name=l47 lab=enb}
C {devices/lab_pin.sym} 180 400 0 0 {name=l48 lab=en}
C {devices/lab_pin.sym} 220 430 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 220 400 0 1 {name=l50 lab=vdd}
C {devices/nmos_lvt.sym} 540 400 0 0 {name=Nnen nfin=1}
C {devices/lab_pin.sym} 560 370 0 1 {name=l51 lab=enb}
C {devices/lab_pin.sym} 520 400 0 0 {name=l52 lab=en}
C {devices/lab_pin.sym} 560 430 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 560 400 0 1 {name=l54 lab=vss}
C {devices/pmos_lvt.sym} 880 400 0 0 {name=Np_off nfin=1}
C {devices/lab_pin.sym} 900 370 0 1 {name=l55 lab=vgp}
C {devices/lab_pin.sym} 860 400 0 0 {name=l56 lab=en}
C {devices/lab_pin.sym} 900 430 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 900 400 0 1 {name=l58 lab=vdd}
T {holds the mirror off while disabled} 925 355 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1220 400 0 0 {name=Nn_off nfin=1}
C {devices/lab_pin.sym} 1240 370 0 1 {name=l59 lab=vgn}
C {devices/lab_pin.sym} 1200 400 0 0 {name=l60 lab=enb}
C {devices/lab_pin.sym} 1240 430 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1240 400 0 1 {name=l62 lab=vss}
T {holds the mirror off while disabled} 1265 355 0 0 0.2 0.2 {}
C {devices/nmos_lvt.sym} 1560 400 0 0 {name=Nn_out nfin=2}
C {devices/lab_pin.sym} 1580 370 0 1 {name=l63 lab=ibias}
C {devices/lab_pin.sym} 1540 400 0 0 {name=l64 lab=vgn}
C {devices/lab_pin.sym} 1580 430 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 1580 400 0 1 {name=l66 lab=vss}
T {copy of the 1-unit diode} 1605 355 0 0 0.2 0.2 {}
C {devices/res.sym} 1900 400 0 0 {name=Rpre_top value=10k}
C {devices/lab_pin.sym} 1900 370 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1900 430 0 1 {name=l68 lab=vpre}
T {vdd/2, 5k source resistance} 1945 355 0 0 0.2 0.2 {}
C {devices/res.sym} 200 600 0 0 {name=Rpre_bot value=10k}
C {devices/lab_pin.sym} 200 570 0 1 {name=l69 lab=vpre}
C {devices/lab_pin.sym} 200 630 0 1 {name=l70 lab=vss}
C {devices/wire_load.sym} 200 1000 0 0 {name=CW1}
C {devices/lab_pin.sym} 200 1000 0 0 {name=l71 lab=pa_m}
C {devices/wire_load.sym} 320 1000 0 0 {name=CW2}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l72 lab=vgp}
C {devices/wire_load.sym} 440 1000 0 0 {name=CW3}
C {devices/lab_pin.sym} 440 1000 0 0 {name=l73 lab=vgn}
C {devices/wire_load.sym} 560 1000 0 0 {name=CW4}
C {devices/lab_pin.sym} 560 1000 0 0 {name=l74 lab=pb_m}
C {devices/wire_load.sym} 680 1000 0 0 {name=CW5}
C {devices/lab_pin.sym} 680 1000 0 0 {name=l75 lab=nb_s}
C {devices/wire_load.sym} 800 1000 0 0 {name=CW6}
C {devices/lab_pin.sym} 800 1000 0 0 {name=l76 lab=su_m1}
C {devices/wire_load.sym} 920 1000 0 0 {name=CW7}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l77 lab=su}
C {devices/wire_load.sym} 1040 1000 0 0 {name=CW8}
C {devices/lab_pin.sym} 1040 1000 0 0 {name=l78 lab=kick_s}
C {devices/wire_load.sym} 1160 1000 0 0 {name=CW9}
C {devices/lab_pin.sym} 1160 1000 0 0 {name=l79 lab=enb}

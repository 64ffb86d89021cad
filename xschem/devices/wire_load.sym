v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=capacitor
format="@name @pinlist 0 \{0.15f*wire*cscale\}"
template="name=CW1"
}
V {}
S {}
E {}
L 4 0 0 0 10 {}
L 4 -6 10 6 10 {}
L 4 -6 14 6 14 {}
B 5 -2.5 -2.5 2.5 2.5 {name=p dir=inout}
T {w} 8 4 0 0 0.15 0.15 {}

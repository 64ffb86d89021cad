v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist DFFASRHQNx1_ASAP7_75t_L"
template="name=X1"
}
V {}
S {}
E {}
B 4 -40 -50 40 50 {}
B 5 -42.5 -42.5 -37.5 -37.5 {name=VSS dir=inout}
B 5 -42.5 -32.5 -37.5 -27.5 {name=VDD dir=inout}
B 5 -42.5 -22.5 -37.5 -17.5 {name=CLK dir=in}
B 5 -42.5 -12.5 -37.5 -7.5 {name=D dir=in}
B 5 -42.5 -2.5 -37.5 2.5 {name=RESETN dir=in}
B 5 -42.5 7.5 -37.5 12.5 {name=SETN dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=QN dir=out}
T {@name DFFASRHQNx1} -35 -70 0 0 0.2 0.2 {}
T {VSS} -35 -44 0 0 0.12 0.12 {}
T {VDD} -35 -34 0 0 0.12 0.12 {}
T {CLK} -35 -24 0 0 0.12 0.12 {}
T {D} -35 -14 0 0 0.12 0.12 {}
T {RESETN} -35 -4 0 0 0.12 0.12 {}
T {SETN} -35 6 0 0 0.12 0.12 {}
T {QN} 20 -4 0 0 0.12 0.12 {}

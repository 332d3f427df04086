v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=X1"}
V {}
S {}
E {}
B 4 -40 -60 40 60 {}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -42.5 37.5 -37.5 42.5 {name=CLK dir=in}
B 5 -42.5 -42.5 -37.5 -37.5 {name=D dir=in}
B 5 17.5 57.5 22.5 62.5 {name=RESETN dir=in}
B 5 17.5 -62.5 22.5 -57.5 {name=SETN dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=QN dir=out}
T {@name} -35 -55 0 0 0.2 0.2 {}
T {DFFASRHQNx1} -35 -10 0 0 0.2 0.2 {}

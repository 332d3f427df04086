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
B 5 -42.5 -2.5 -37.5 2.5 {name=A dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=Y dir=out}
T {@name} -35 -55 0 0 0.2 0.2 {}
T {INVx2} -35 -10 0 0 0.2 0.2 {}

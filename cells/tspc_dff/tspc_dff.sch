v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 0 -460 2900 -460 {}
T {tspc_dff.sch  true single-phase clock flip-flop} 0 -440 0 0 0.4 0.4 {}
L 4 0 -390 2900 -390 {}
T {input stage} 100 -340 0 0 0.3 0.3 {}
T {precharge stage} 600 -340 0 0 0.3 0.3 {}
T {state stage} 1100 -340 0 0 0.3 0.3 {}
T {output buffers} 2000 -340 0 0 0.3 0.3 {}
C {devices/ipin.sym} 60 380 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} 40 -20 0 0 {name=p2 lab=d}
C {devices/opin.sym} 2540 380 0 0 {name=p3 lab=q}
C {devices/opin.sym} 2800 -10 0 0 {name=p4 lab=qb}
C {devices/iopin.sym} 60 -260 2 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 60 460 2 0 {name=p6 lab=vss}
N 60 -260 2700 -260 {}
N 60 460 2700 460 {}
C {sym/pfet.sym} 200 -160 0 0 {name=NP1 model=pmos_lvt l=20n nfin=2}
C {sym/pfet.sym} 200 -60 0 0 {name=NP2 model=pmos_lvt l=20n nfin=2}
C {sym/nfet.sym} 200 100 0 0 {name=N1 model=nmos_lvt l=20n nfin=2}
T {2 fins, stacked pull-up} 290 -175 0 0 0.2 0.2 {}
T {2 fins, same as NP1} 290 -75 0 0 0.2 0.2 {}
T {2 fins, discharges a
while clk is low} 290 85 0 0 0.2 0.2 {}
N 40 -20 100 -20 {}
N 100 -160 100 100 {}
N 100 -160 180 -160 {}
N 100 100 180 100 {}
N 180 -60 150 -60 {}
C {devices/lab_pin.sym} 150 -60 0 0 {name=l1 lab=clk}
N 220 -260 220 -190 {}
N 220 -130 220 -90 {}
N 220 -30 220 70 {}
N 220 130 220 460 {}
N 220 -160 270 -160 {}
N 270 -160 270 -260 {}
N 220 -60 270 -60 {}
N 270 -60 270 -160 {}
N 220 100 270 100 {}
N 270 100 270 460 {}
C {sym/pfet.sym} 700 -160 0 0 {name=NP3 model=pmos_lvt l=20n nfin=2}
C {sym/nfet.sym} 700 100 0 0 {name=N2 model=nmos_lvt l=20n nfin=3}
C {sym/nfet.sym} 700 200 0 0 {name=N3 model=nmos_lvt l=20n nfin=3}
T {2 fins, precharges b
while clk is low} 790 -175 0 0 0.2 0.2 {}
T {3 fins each, two-high
evaluate stack} 790 135 0 0 0.2 0.2 {}
N 220 20 600 20 {}
N 600 20 600 100 {}
N 600 100 680 100 {}
N 720 -260 720 -190 {}
N 720 -130 720 70 {}
N 720 130 720 170 {}
N 720 230 720 460 {}
N 720 -160 770 -160 {}
N 770 -160 770 -260 {}
N 720 100 770 100 {}
N 770 100 770 200 {}
N 720 200 770 200 {}
N 770 200 770 460 {}
N 680 -160 640 -160 {}
C {devices/lab_pin.sym} 640 -160 0 0 {name=l2 lab=clk}
N 680 200 640 200 {}
C {devices/lab_pin.sym} 640 200 0 0 {name=l3 lab=clk}
C {sym/pfet.sym} 1200 -160 0 0 {name=NP4 model=pmos_lvt l=20n nfin=3}
C {sym/nfet.sym} 1200 100 0 0 {name=N4 model=nmos_lvt l=20n nfin=3}
C {sym/nfet.sym} 1200 200 0 0 {name=N5 model=nmos_lvt l=20n nfin=3}
T {3 fins, pulls the state node up} 1290 -175 0 0 0.2 0.2 {}
T {3 fins each, two-high stack} 1290 135 0 0 0.2 0.2 {}
N 720 -40 1060 -40 {}
N 1060 -160 1060 200 {}
N 1060 -160 1180 -160 {}
N 1060 200 1180 200 {}
N 1220 -260 1220 -190 {}
N 1220 -130 1220 70 {}
N 1220 130 1220 170 {}
N 1220 230 1220 460 {}
N 1220 -160 1270 -160 {}
N 1270 -160 1270 -260 {}
N 1220 100 1270 100 {}
N 1270 100 1270 200 {}
N 1220 200 1270 200 {}
N 1270 200 1270 460 {}
N 1180 100 1140 100 {}
C {devices/lab_pin.sym} 1140 100 0 0 {name=l4 lab=clk}
C {sym/pfet.sym} 2100 -160 0 0 {name=NPQ model=pmos_lvt l=20n nfin=2}
C {sym/nfet.sym} 2100 100 0 0 {name=NQ model=nmos_lvt l=20n nfin=2}
C {sym/pfet.sym} 2600 -160 0 0 {name=NPQB model=pmos_lvt l=20n nfin=2}
C {sym/nfet.sym} 2600 100 0 0 {name=NQB model=nmos_lvt l=20n nfin=2}
T {2 fins, light load on
the state node} 2190 -175 0 0 0.2 0.2 {}
T {2 fins, light load on
the state node} 2190 85 0 0 0.2 0.2 {}
T {2 fins, same as
the q inverter} 2690 -175 0 0 0.2 0.2 {}
T {2 fins, same as
the q inverter} 2690 85 0 0 0.2 0.2 {}
N 1220 -10 1980 -10 {}
N 1980 -160 1980 100 {}
N 1980 -160 2080 -160 {}
N 1980 100 2080 100 {}
N 2120 -260 2120 -190 {}
N 2120 -130 2120 70 {}
N 2120 130 2120 460 {}
N 2120 -160 2170 -160 {}
N 2170 -160 2170 -260 {}
N 2120 100 2170 100 {}
N 2170 100 2170 460 {}
N 2120 -10 2480 -10 {}
N 2480 -160 2480 380 {}
N 2480 -160 2580 -160 {}
N 2480 100 2580 100 {}
N 2480 380 2540 380 {}
N 2620 -260 2620 -190 {}
N 2620 -130 2620 70 {}
N 2620 130 2620 460 {}
N 2620 -160 2670 -160 {}
N 2670 -160 2670 -260 {}
N 2620 100 2670 100 {}
N 2670 100 2670 460 {}
N 2620 -10 2800 -10 {}

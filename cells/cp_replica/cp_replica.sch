v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp_replica.sch  replica servo for the NMOS source gates} 0 -440 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -360 0 0 {name=p1 lab=replica}
C {devices/ipin.sym} 0 -320 0 0 {name=p2 lab=sense}
C {devices/opin.sym} 900 -280 0 0 {name=p3 lab=gate}
C {devices/ipin.sym} 0 -240 0 0 {name=p4 lab=bias}
C {devices/iopin.sym} 900 -200 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 900 -160 0 0 {name=p6 lab=vss}
C {sym/nfet.sym} 100 100 0 0 {name=N1 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 120 70 0 0 {name=l1 lab=x}
C {devices/lab_pin.sym} 80 100 0 0 {name=l2 lab=replica}
C {devices/lab_pin.sym} 120 130 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} 120 100 0 0 {name=l4 lab=vss}
T {4 fins: subthreshold, input to 0.25 V} 40 150 0 0 0.15 0.15 {}
C {sym/nfet.sym} 350 100 0 0 {name=N2 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 370 70 0 0 {name=l5 lab=gate}
C {devices/lab_pin.sym} 330 100 0 0 {name=l6 lab=sense}
C {devices/lab_pin.sym} 370 130 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 370 100 0 0 {name=l8 lab=vss}
T {4 fins: subthreshold, input to 0.25 V} 290 150 0 0 0.15 0.15 {}
C {sym/pfet.sym} 600 100 0 0 {name=NP1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 130 0 0 {name=l9 lab=x}
C {devices/lab_pin.sym} 580 100 0 0 {name=l10 lab=x}
C {devices/lab_pin.sym} 620 70 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 620 100 0 0 {name=l12 lab=vdd}
T {mirror load} 540 150 0 0 0.15 0.15 {}
C {sym/pfet.sym} 100 350 0 0 {name=NP2 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 120 380 0 0 {name=l13 lab=gate}
C {devices/lab_pin.sym} 80 350 0 0 {name=l14 lab=x}
C {devices/lab_pin.sym} 120 320 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 120 350 0 0 {name=l16 lab=vdd}
T {mirror load} 40 400 0 0 0.15 0.15 {}
C {sym/nfet.sym} 350 350 0 0 {name=NT model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 370 320 0 0 {name=l17 lab=tail}
C {devices/lab_pin.sym} 330 350 0 0 {name=l18 lab=bias}
C {devices/lab_pin.sym} 370 380 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 370 350 0 0 {name=l20 lab=vss}
T {1 fin: 2.5 uA tail} 290 400 0 0 0.15 0.15 {}
C {sym/cap.sym} 600 350 0 0 {name=CG value="\{1p*cap_scale\}"}
C {devices/lab_pin.sym} 600 320 0 0 {name=l21 lab=gate}
C {devices/lab_pin.sym} 600 380 0 0 {name=l22 lab=vss}
T {dominant pole of replica loop} 540 400 0 0 0.15 0.15 {}

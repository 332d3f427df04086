v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp_replica.sch  replica servo for the NMOS source gates} 0 -160 0 0 0.4 0.4 {}
C {devices/ipin.sym} 100 -60 0 0 {name=p1 lab=replica}
C {devices/ipin.sym} 100 -20 0 0 {name=p2 lab=sense}
C {devices/opin.sym} 1100 350 0 0 {name=p3 lab=gate}
C {devices/ipin.sym} 420 520 0 0 {name=p4 lab=bias}
C {devices/ipin.sym} 100 20 0 0 {name=p5 lab=hold}
C {devices/ipin.sym} 100 60 0 0 {name=p6 lab=holdb}
C {devices/iopin.sym} 300 -60 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 300 -20 0 0 {name=p8 lab=vss}
T {error amplifier} 340 100 0 0 0.3 0.3 {}
T {replica leg against the filter node; gate falls when the replica sits high} 340 125 0 0 0.2 0.2 {}
C {sym/pfet.sym} 400 200 0 0 {name=NP1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 170 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 420 200 2 0 {name=l2 lab=vdd}
C {sym/pfet.sym} 600 200 0 0 {name=NP2 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 170 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 620 200 2 0 {name=l4 lab=vdd}
T {mirror load} 640 160 0 0 0.2 0.2 {}
C {sym/nfet.sym} 400 400 0 0 {name=N1 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 420 400 2 0 {name=l5 lab=vss}
C {sym/nfet.sym} 600 400 0 0 {name=N2 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 620 400 2 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 580 400 0 0 {name=l7 lab=sense}
T {4 fins: subthreshold pair, inputs near 0.35 V} 640 390 0 0 0.2 0.2 {}
C {sym/nfet.sym} 520 520 0 0 {name=NT model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 540 550 0 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} 540 520 2 0 {name=l9 lab=vss}
T {1 fin: 2.5 uA tail} 560 530 0 0 0.2 0.2 {}
N 300 400 380 400 {lab=replica}
C {devices/lab_pin.sym} 300 400 0 0 {name=l10 lab=replica}
N 420 230 420 260 {lab=x}
N 420 260 420 370 {lab=x}
N 420 260 360 260 {lab=x}
N 360 260 360 200 {lab=x}
N 360 200 380 200 {lab=x}
N 420 260 540 260 {lab=x}
N 540 260 540 200 {lab=x}
N 540 200 580 200 {lab=x}
N 620 230 620 300 {lab=amp}
N 620 300 620 370 {lab=amp}
N 620 300 700 300 {lab=amp}
N 700 300 700 250 {lab=amp}
N 700 250 820 250 {lab=amp}
N 820 250 820 270 {lab=amp}
N 820 250 920 250 {lab=amp}
N 920 250 920 270 {lab=amp}
N 420 430 420 460 {lab=tail}
N 420 460 540 460 {lab=tail}
N 540 460 620 460 {lab=tail}
N 620 430 620 460 {lab=tail}
N 540 460 540 490 {lab=tail}
N 420 520 500 520 {lab=bias}
T {hold switch} 780 160 0 0 0.3 0.3 {}
T {opens in hold so that CG keeps the servo level for the first cycle after release.} 780 185 0 0 0.2 0.2 {}
T {1 fin at 60n on each side to keep the off leakage from CG small through a long hold} 780 210 0 0 0.2 0.2 {}
C {sym/nfet.sym} 800 300 0 0 {name=NSWN model=nmos_lvt l=60n nfin=1}
C {devices/lab_pin.sym} 780 300 0 0 {name=l11 lab=holdb}
C {devices/lab_pin.sym} 820 300 2 0 {name=l12 lab=vss}
C {sym/pfet.sym} 900 300 0 0 {name=NSWP model=pmos_lvt l=60n nfin=1}
C {devices/lab_pin.sym} 880 300 0 0 {name=l13 lab=hold}
C {devices/lab_pin.sym} 920 300 2 0 {name=l14 lab=vdd}
N 820 330 820 350 {lab=gate}
N 820 350 920 350 {lab=gate}
N 920 330 920 350 {lab=gate}
N 920 350 1000 350 {lab=gate}
N 1000 350 1000 370 {lab=gate}
N 1000 350 1100 350 {lab=gate}
C {sym/cap.sym} 1000 400 0 0 {name=CG value="\{1p*cap_scale\}"}
C {devices/lab_pin.sym} 1000 430 0 0 {name=l15 lab=vss}
T {dominant pole of the servo, and the held level} 1020 400 0 0 0.2 0.2 {}

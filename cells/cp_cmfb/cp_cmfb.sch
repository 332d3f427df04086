v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp_cmfb.sch  common-mode feedback for the pump outputs} 0 -160 0 0 0.4 0.4 {}
C {devices/ipin.sym} 100 200 0 0 {name=p1 lab=sense_p}
C {devices/ipin.sym} 200 200 0 0 {name=p2 lab=sense_n}
C {devices/ipin.sym} 300 400 0 0 {name=p3 lab=vcm}
C {devices/opin.sym} 1000 520 0 0 {name=p4 lab=outp}
C {devices/opin.sym} 1100 520 0 0 {name=p5 lab=outn}
C {devices/ipin.sym} 420 520 0 0 {name=p6 lab=bias}
C {devices/ipin.sym} 100 -60 0 0 {name=p7 lab=hold}
C {devices/ipin.sym} 100 -20 0 0 {name=p8 lab=holdb}
C {devices/iopin.sym} 300 -60 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} 300 -20 0 0 {name=p10 lab=vss}
T {sense} 60 100 0 0 0.3 0.3 {}
T {100k each, on the buffered dump nodes, never the filter} 60 125 0 0 0.2 0.2 {}
C {sym/res.sym} 100 300 0 0 {name=RSP value="\{100k*res_scale\}"}
C {sym/res.sym} 200 300 0 0 {name=RSN value="\{100k*res_scale\}"}
N 100 200 100 270 {lab=sense_p}
N 200 200 200 270 {lab=sense_n}
N 100 330 100 360 {lab=cm}
N 100 360 200 360 {lab=cm}
N 200 330 200 360 {lab=cm}
C {devices/lab_pin.sym} 200 360 2 0 {name=l1 lab=cm}
T {amplifier} 340 100 0 0 0.3 0.3 {}
T {cm on the output side, so drive falls as the common mode rises} 340 125 0 0 0.2 0.2 {}
C {sym/pfet.sym} 400 200 0 0 {name=NP1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 170 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 420 200 2 0 {name=l3 lab=vdd}
C {sym/pfet.sym} 600 200 0 0 {name=NP2 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 170 0 0 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 620 200 2 0 {name=l5 lab=vdd}
T {mirror load} 640 160 0 0 0.2 0.2 {}
C {sym/nfet.sym} 400 400 0 0 {name=N1 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 420 400 2 0 {name=l6 lab=vss}
C {sym/nfet.sym} 600 400 0 0 {name=N2 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 620 400 2 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 580 400 0 0 {name=l8 lab=cm}
T {4 fins: subthreshold pair, inputs near 0.35 V} 640 390 0 0 0.2 0.2 {}
C {sym/nfet.sym} 520 520 0 0 {name=NT model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 540 550 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 540 520 2 0 {name=l10 lab=vss}
T {1 fin: 2.5 uA tail} 560 530 0 0 0.2 0.2 {}
N 300 400 380 400 {lab=vcm}
N 420 230 420 260 {lab=x}
N 420 260 420 370 {lab=x}
N 420 260 360 260 {lab=x}
N 360 260 360 200 {lab=x}
N 360 200 380 200 {lab=x}
N 420 260 540 260 {lab=x}
N 540 260 540 200 {lab=x}
N 540 200 580 200 {lab=x}
N 620 230 620 300 {lab=drive}
N 620 300 620 370 {lab=drive}
N 620 300 700 300 {lab=drive}
N 700 300 700 250 {lab=drive}
N 700 250 820 250 {lab=drive}
N 820 250 820 270 {lab=drive}
N 820 250 920 250 {lab=drive}
N 920 250 920 270 {lab=drive}
N 420 430 420 460 {lab=tail}
N 420 460 540 460 {lab=tail}
N 540 460 620 460 {lab=tail}
N 620 430 620 460 {lab=tail}
N 540 460 540 490 {lab=tail}
N 420 520 500 520 {lab=bias}
T {return switch} 780 160 0 0 0.3 0.3 {}
T {a transmission gate, since ret sits near mid-rail; opens the return in hold} 780 185 0 0 0.2 0.2 {}
C {sym/nfet.sym} 800 300 0 0 {name=NSWN model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 780 300 0 0 {name=l11 lab=holdb}
C {devices/lab_pin.sym} 820 300 2 0 {name=l12 lab=vss}
C {sym/pfet.sym} 900 300 0 0 {name=NSWP model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 880 300 0 0 {name=l13 lab=hold}
C {devices/lab_pin.sym} 920 300 2 0 {name=l14 lab=vdd}
N 820 330 820 350 {lab=ret}
N 820 350 920 350 {lab=ret}
N 920 330 920 350 {lab=ret}
N 920 350 1000 350 {lab=ret}
N 1000 350 1100 350 {lab=ret}
N 1000 350 1000 390 {lab=ret}
N 1100 350 1100 390 {lab=ret}
T {return} 1140 330 0 0 0.3 0.3 {}
T {6M from one driven node into both sides: no device mismatch reaches the} 1140 355 0 0 0.2 0.2 {}
T {differential, and vd/6M is 33 nA (1.3 ps) at the 0.2 V window edge} 1140 380 0 0 0.2 0.2 {}
C {sym/res.sym} 1000 420 0 0 {name=RRP value="\{6meg*res_scale\}"}
C {sym/res.sym} 1100 420 0 0 {name=RRN value="\{6meg*res_scale\}"}
N 1000 450 1000 520 {lab=outp}
N 1100 450 1100 520 {lab=outn}

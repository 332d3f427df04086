v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp_buffer.sch  unity-gain buffer for the dump nodes} 0 -160 0 0 0.4 0.4 {}
C {devices/ipin.sym} 100 -60 0 0 {name=p1 lab=in}
C {devices/opin.sym} 960 300 0 0 {name=p2 lab=out}
C {devices/ipin.sym} 420 520 0 0 {name=p3 lab=bias}
C {devices/iopin.sym} 300 -60 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 300 -20 0 0 {name=p5 lab=vss}
T {input stage} 340 100 0 0 0.3 0.3 {}
T {NP1, NP2 and NPO run at one current density, so the output carries no systematic offset} 340 125 0 0 0.2 0.2 {}
C {sym/pfet.sym} 400 200 0 0 {name=NP1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 420 170 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 420 200 2 0 {name=l2 lab=vdd}
C {sym/pfet.sym} 600 200 0 0 {name=NP2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 620 170 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 620 200 2 0 {name=l4 lab=vdd}
T {1 fin: density of NPO} 640 160 0 0 0.2 0.2 {}
C {sym/nfet.sym} 400 400 0 0 {name=N1 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 420 400 2 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 380 400 0 0 {name=l6 lab=out}
C {sym/nfet.sym} 600 400 0 0 {name=N2 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 620 400 2 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 580 400 0 0 {name=l8 lab=in}
T {4 fins: subthreshold, input to 0.25 V} 640 390 0 0 0.2 0.2 {}
C {sym/nfet.sym} 520 520 0 0 {name=NT model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 540 550 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 540 520 2 0 {name=l10 lab=vss}
T {2 fins: 5 uA tail} 560 530 0 0 0.2 0.2 {}
N 420 230 420 260 {lab=x}
N 420 260 420 370 {lab=x}
N 420 260 360 260 {lab=x}
N 360 260 360 200 {lab=x}
N 360 200 380 200 {lab=x}
N 420 260 540 260 {lab=x}
N 540 260 540 200 {lab=x}
N 540 200 580 200 {lab=x}
N 620 230 620 300 {lab=y}
N 620 300 620 370 {lab=y}
N 620 300 700 300 {lab=y}
N 700 300 700 200 {lab=y}
N 700 200 780 200 {lab=y}
N 700 300 700 330 {lab=y}
N 420 430 420 460 {lab=tail}
N 420 460 540 460 {lab=tail}
N 540 460 620 460 {lab=tail}
N 620 430 620 460 {lab=tail}
N 540 460 540 490 {lab=tail}
N 420 520 500 520 {lab=bias}
T {output stage} 760 100 0 0 0.3 0.3 {}
C {sym/pfet.sym} 800 200 0 0 {name=NPO model=pmos_lvt l=20n nfin=44}
C {devices/lab_pin.sym} 820 170 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 820 200 2 0 {name=l12 lab=vdd}
T {44 fins: 110 uA idle, 210 uA peak} 840 160 0 0 0.2 0.2 {}
C {sym/nfet.sym} 800 400 0 0 {name=NNO model=nmos_lvt l=20n nfin=44}
C {devices/lab_pin.sym} 780 400 0 0 {name=l13 lab=bias}
C {devices/lab_pin.sym} 820 430 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 820 400 2 0 {name=l15 lab=vss}
T {44 fins: 110 uA, above Icp} 840 410 0 0 0.2 0.2 {}
N 820 230 820 300 {lab=out}
N 820 300 820 370 {lab=out}
N 820 300 860 300 {lab=out}
N 860 300 960 300 {lab=out}
N 860 300 860 470 {lab=out}
N 860 470 700 470 {lab=out}
N 700 470 700 390 {lab=out}
C {sym/cap.sym} 700 360 0 0 {name=CC value="\{0.3p*cap_scale\}"}
T {Miller, about 16 MHz} 600 330 0 0 0.2 0.2 {}

v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -100 -260 800 -260 {}
T {lpf.sch  differential third-order loop filter} -100 -240 0 0 0.4 0.4 {}
L 4 -100 -170 800 -170 {}
T {zero near fc/6,
Icp*R1 tracks res_scale} 20 -130 0 0 0.2 0.2 {}
T {C2 well above C3
to keep the poles apart} 220 -130 0 0 0.2 0.2 {}
T {fp3 near 90 MHz,
V-to-I gate in C3} 420 -130 0 0 0.2 0.2 {}
T {zp and zn carry names because the loop benches preset them.} -100 700 0 0 0.25 0.25 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 0 400 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 650 0 0 0 {name=p3 lab=outp}
C {devices/opin.sym} 650 400 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} 0 220 2 0 {name=p5 lab=vss}
C {sym/res.sym} 100 60 0 0 {name=R1P value="\{1.2k*res_scale\}"}
C {sym/cap.sym} 100 160 0 0 {name=C1P value="\{100p*cap_scale\}"}
C {sym/cap.sym} 250 60 0 0 {name=C2P value="\{1.6p*cap_scale\}"}
C {sym/res.sym} 430 0 3 0 {name=R3P value="\{6k*res_scale\}"}
C {sym/cap.sym} 550 60 0 0 {name=C3P value="\{0.3p*cap_scale\}"}
N 0 0 400 0 {}
N 100 0 100 30 {}
N 100 90 100 130 {}
N 100 110 160 110 {}
C {devices/lab_pin.sym} 160 110 2 0 {name=l1 lab=zp}
N 100 190 100 220 {}
N 250 0 250 30 {}
N 250 90 250 220 {}
N 460 0 650 0 {}
N 550 0 550 30 {}
N 550 90 550 220 {}
N 0 220 650 220 {}
C {sym/res.sym} 100 460 0 0 {name=R1N value="\{1.2k*res_scale\}"}
C {sym/cap.sym} 100 560 0 0 {name=C1N value="\{100p*cap_scale\}"}
C {sym/cap.sym} 250 460 0 0 {name=C2N value="\{1.6p*cap_scale\}"}
C {sym/res.sym} 430 400 3 0 {name=R3N value="\{6k*res_scale\}"}
C {sym/cap.sym} 550 460 0 0 {name=C3N value="\{0.3p*cap_scale\}"}
N 0 400 400 400 {}
N 100 400 100 430 {}
N 100 490 100 530 {}
N 100 510 160 510 {}
C {devices/lab_pin.sym} 160 510 2 0 {name=l2 lab=zn}
N 100 590 100 620 {}
N 250 400 250 430 {}
N 250 490 250 620 {}
N 460 400 650 400 {}
N 550 400 550 430 {}
N 550 490 550 620 {}
N 0 620 650 620 {}
C {devices/lab_pin.sym} 0 620 0 0 {name=l3 lab=vss}

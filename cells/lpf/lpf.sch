v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lpf.sch  differential third-order loop filter} 0 -260 0 0 0.4 0.4 {}
T {zero near fc/6, Icp*R1 tracks res_scale} 120 -140 0 0 0.2 0.2 {}
T {C2 well above C3 to keep poles apart} 320 -140 0 0 0.2 0.2 {}
T {fp3 near 90 MHz, V-to-I gate in C3} 520 -140 0 0 0.2 0.2 {}
C {devices/ipin.sym} 0 -200 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 0 -160 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 700 -200 0 0 {name=p3 lab=outp}
C {devices/opin.sym} 700 -160 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} 700 -120 0 0 {name=p5 lab=vss}
C {sym/res.sym} 100 0 0 0 {name=R1P value="\{1.2k*res_scale\}"}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} 100 30 0 0 {name=l2 lab=zp}
C {sym/cap.sym} 100 100 0 0 {name=C1P value="\{100p*cap_scale\}"}
C {devices/lab_pin.sym} 100 70 0 0 {name=l3 lab=zp}
C {devices/lab_pin.sym} 100 130 0 0 {name=l4 lab=vss}
C {sym/cap.sym} 300 0 0 0 {name=C2P value="\{1.6p*cap_scale\}"}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l5 lab=inp}
C {devices/lab_pin.sym} 300 30 0 0 {name=l6 lab=vss}
C {sym/res.sym} 500 0 0 0 {name=R3P value="\{6k*res_scale\}"}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l7 lab=inp}
C {devices/lab_pin.sym} 500 30 0 0 {name=l8 lab=outp}
C {sym/cap.sym} 600 0 0 0 {name=C3P value="\{0.3p*cap_scale\}"}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l9 lab=outp}
C {devices/lab_pin.sym} 600 30 0 0 {name=l10 lab=vss}
C {sym/res.sym} 100 300 0 0 {name=R1N value="\{1.2k*res_scale\}"}
C {devices/lab_pin.sym} 100 270 0 0 {name=l11 lab=inn}
C {devices/lab_pin.sym} 100 330 0 0 {name=l12 lab=zn}
C {sym/cap.sym} 100 400 0 0 {name=C1N value="\{100p*cap_scale\}"}
C {devices/lab_pin.sym} 100 370 0 0 {name=l13 lab=zn}
C {devices/lab_pin.sym} 100 430 0 0 {name=l14 lab=vss}
C {sym/cap.sym} 300 300 0 0 {name=C2N value="\{1.6p*cap_scale\}"}
C {devices/lab_pin.sym} 300 270 0 0 {name=l15 lab=inn}
C {devices/lab_pin.sym} 300 330 0 0 {name=l16 lab=vss}
C {sym/res.sym} 500 300 0 0 {name=R3N value="\{6k*res_scale\}"}
C {devices/lab_pin.sym} 500 270 0 0 {name=l17 lab=inn}
C {devices/lab_pin.sym} 500 330 0 0 {name=l18 lab=outn}
C {sym/cap.sym} 600 300 0 0 {name=C3N value="\{0.3p*cap_scale\}"}
C {devices/lab_pin.sym} 600 270 0 0 {name=l19 lab=outn}
C {devices/lab_pin.sym} 600 330 0 0 {name=l20 lab=vss}

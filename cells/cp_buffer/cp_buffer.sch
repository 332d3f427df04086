v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp_buffer.sch  unity-gain buffer for the dump nodes} 0 -400 0 0 0.4 0.4 {}
T {NP1, NP2 and NPO run at one current density, so the output carries no systematic offset} 0 -120 0 0 0.2 0.2 {}
C {devices/ipin.sym} 0 -320 0 0 {name=p1 lab=in}
C {devices/opin.sym} 900 -280 0 0 {name=p2 lab=out}
C {devices/ipin.sym} 0 -240 0 0 {name=p3 lab=bias}
C {devices/iopin.sym} 900 -200 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 900 -160 0 0 {name=p5 lab=vss}
C {sym/nfet.sym} 100 100 0 0 {name=N1 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 120 70 0 0 {name=l1 lab=x}
C {devices/lab_pin.sym} 80 100 0 0 {name=l2 lab=out}
C {devices/lab_pin.sym} 120 130 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} 120 100 0 0 {name=l4 lab=vss}
T {4 fins: subthreshold, input to 0.25 V} 40 150 0 0 0.15 0.15 {}
C {sym/nfet.sym} 350 100 0 0 {name=N2 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 370 70 0 0 {name=l5 lab=y}
C {devices/lab_pin.sym} 330 100 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 370 130 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 370 100 0 0 {name=l8 lab=vss}
T {4 fins: subthreshold, input to 0.25 V} 290 150 0 0 0.15 0.15 {}
C {sym/pfet.sym} 600 100 0 0 {name=NP1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 620 130 0 0 {name=l9 lab=x}
C {devices/lab_pin.sym} 580 100 0 0 {name=l10 lab=x}
C {devices/lab_pin.sym} 620 70 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 620 100 0 0 {name=l12 lab=vdd}
T {1 fin: same density as NPO} 540 150 0 0 0.15 0.15 {}
C {sym/pfet.sym} 850 100 0 0 {name=NP2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 870 130 0 0 {name=l13 lab=y}
C {devices/lab_pin.sym} 830 100 0 0 {name=l14 lab=x}
C {devices/lab_pin.sym} 870 70 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 870 100 0 0 {name=l16 lab=vdd}
T {1 fin: same density as NPO} 790 150 0 0 0.15 0.15 {}
C {sym/nfet.sym} 100 350 0 0 {name=NT model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 120 320 0 0 {name=l17 lab=tail}
C {devices/lab_pin.sym} 80 350 0 0 {name=l18 lab=bias}
C {devices/lab_pin.sym} 120 380 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 120 350 0 0 {name=l20 lab=vss}
T {2 fins: 5 uA tail} 40 400 0 0 0.15 0.15 {}
C {sym/pfet.sym} 350 350 0 0 {name=NPO model=pmos_lvt l=20n nfin=44}
C {devices/lab_pin.sym} 370 380 0 0 {name=l21 lab=out}
C {devices/lab_pin.sym} 330 350 0 0 {name=l22 lab=y}
C {devices/lab_pin.sym} 370 320 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 370 350 0 0 {name=l24 lab=vdd}
T {44 fins: 110 uA idle, 210 uA peak} 290 400 0 0 0.15 0.15 {}
C {sym/nfet.sym} 600 350 0 0 {name=NNO model=nmos_lvt l=20n nfin=44}
C {devices/lab_pin.sym} 620 320 0 0 {name=l25 lab=out}
C {devices/lab_pin.sym} 580 350 0 0 {name=l26 lab=bias}
C {devices/lab_pin.sym} 620 380 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 620 350 0 0 {name=l28 lab=vss}
T {44 fins: 110 uA, above Icp} 540 400 0 0 0.15 0.15 {}
C {sym/cap.sym} 850 350 0 0 {name=CC value="\{0.3p*cap_scale\}"}
C {devices/lab_pin.sym} 850 320 0 0 {name=l29 lab=y}
C {devices/lab_pin.sym} 850 380 0 0 {name=l30 lab=out}
T {Miller, about 16 MHz} 790 400 0 0 0.15 0.15 {}

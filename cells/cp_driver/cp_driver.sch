v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp_driver.sch  steering gate drivers between two levels} 0 -680 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -600 0 0 {name=p1 lab=up}
C {devices/ipin.sym} 0 -560 0 0 {name=p2 lab=upb}
C {devices/ipin.sym} 0 -520 0 0 {name=p3 lab=dn}
C {devices/ipin.sym} 0 -480 0 0 {name=p4 lab=dnb}
C {devices/ipin.sym} 0 -440 0 0 {name=p5 lab=vgh}
C {devices/ipin.sym} 0 -400 0 0 {name=p6 lab=vgl}
C {devices/opin.sym} 900 -360 0 0 {name=p7 lab=sw0}
C {devices/opin.sym} 900 -320 0 0 {name=p8 lab=sw1}
C {devices/opin.sym} 900 -280 0 0 {name=p9 lab=sw2}
C {devices/opin.sym} 900 -240 0 0 {name=p10 lab=sw3}
C {devices/iopin.sym} 900 -200 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} 900 -160 0 0 {name=p12 lab=vss}
C {sym/pfet.sym} 100 100 0 0 {name=NP0 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 120 130 0 0 {name=l1 lab=sw0}
C {devices/lab_pin.sym} 80 100 0 0 {name=l2 lab=up}
C {devices/lab_pin.sym} 120 70 0 0 {name=l3 lab=vgh}
C {devices/lab_pin.sym} 120 100 0 0 {name=l4 lab=vdd}
T {2 fins: 8 slices, about 10 ps edge} 40 150 0 0 0.15 0.15 {}
C {sym/nfet.sym} 350 100 0 0 {name=NN0 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 370 70 0 0 {name=l5 lab=sw0}
C {devices/lab_pin.sym} 330 100 0 0 {name=l6 lab=up}
C {devices/lab_pin.sym} 370 130 0 0 {name=l7 lab=vgl}
C {devices/lab_pin.sym} 370 100 0 0 {name=l8 lab=vss}
T {2 fins: matches pull-up edge} 290 150 0 0 0.15 0.15 {}
C {sym/pfet.sym} 100 350 0 0 {name=NP1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 120 380 0 0 {name=l9 lab=sw1}
C {devices/lab_pin.sym} 80 350 0 0 {name=l10 lab=upb}
C {devices/lab_pin.sym} 120 320 0 0 {name=l11 lab=vgh}
C {devices/lab_pin.sym} 120 350 0 0 {name=l12 lab=vdd}
T {2 fins: 8 slices, about 10 ps edge} 40 400 0 0 0.15 0.15 {}
C {sym/nfet.sym} 350 350 0 0 {name=NN1 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 370 320 0 0 {name=l13 lab=sw1}
C {devices/lab_pin.sym} 330 350 0 0 {name=l14 lab=upb}
C {devices/lab_pin.sym} 370 380 0 0 {name=l15 lab=vgl}
C {devices/lab_pin.sym} 370 350 0 0 {name=l16 lab=vss}
T {2 fins: matches pull-up edge} 290 400 0 0 0.15 0.15 {}
C {sym/pfet.sym} 100 600 0 0 {name=NP2 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 120 630 0 0 {name=l17 lab=sw2}
C {devices/lab_pin.sym} 80 600 0 0 {name=l18 lab=dn}
C {devices/lab_pin.sym} 120 570 0 0 {name=l19 lab=vgh}
C {devices/lab_pin.sym} 120 600 0 0 {name=l20 lab=vdd}
T {2 fins: 8 slices, about 10 ps edge} 40 650 0 0 0.15 0.15 {}
C {sym/nfet.sym} 350 600 0 0 {name=NN2 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 370 570 0 0 {name=l21 lab=sw2}
C {devices/lab_pin.sym} 330 600 0 0 {name=l22 lab=dn}
C {devices/lab_pin.sym} 370 630 0 0 {name=l23 lab=vgl}
C {devices/lab_pin.sym} 370 600 0 0 {name=l24 lab=vss}
T {2 fins: matches pull-up edge} 290 650 0 0 0.15 0.15 {}
C {sym/pfet.sym} 100 850 0 0 {name=NP3 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 120 880 0 0 {name=l25 lab=sw3}
C {devices/lab_pin.sym} 80 850 0 0 {name=l26 lab=dnb}
C {devices/lab_pin.sym} 120 820 0 0 {name=l27 lab=vgh}
C {devices/lab_pin.sym} 120 850 0 0 {name=l28 lab=vdd}
T {2 fins: 8 slices, about 10 ps edge} 40 900 0 0 0.15 0.15 {}
C {sym/nfet.sym} 350 850 0 0 {name=NN3 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 370 820 0 0 {name=l29 lab=sw3}
C {devices/lab_pin.sym} 330 850 0 0 {name=l30 lab=dnb}
C {devices/lab_pin.sym} 370 880 0 0 {name=l31 lab=vgl}
C {devices/lab_pin.sym} 370 850 0 0 {name=l32 lab=vss}
T {2 fins: matches pull-up edge} 290 900 0 0 0.15 0.15 {}

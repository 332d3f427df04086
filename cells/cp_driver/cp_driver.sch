v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp_driver.sch  steering-gate drivers between two bias levels} 0 -160 0 0 0.4 0.4 {}
C {devices/ipin.sym} 100 265 0 0 {name=p1 lab=up}
C {devices/ipin.sym} 350 265 0 0 {name=p2 lab=upb}
C {devices/ipin.sym} 600 265 0 0 {name=p3 lab=dn}
C {devices/ipin.sym} 850 265 0 0 {name=p4 lab=dnb}
C {devices/ipin.sym} 100 -60 0 0 {name=p5 lab=vgh}
C {devices/ipin.sym} 100 -20 0 0 {name=p6 lab=vgl}
C {devices/opin.sym} 280 265 0 0 {name=p7 lab=sw0}
C {devices/opin.sym} 530 265 0 0 {name=p8 lab=sw1}
C {devices/opin.sym} 780 265 0 0 {name=p9 lab=sw2}
C {devices/opin.sym} 1030 265 0 0 {name=p10 lab=sw3}
C {devices/iopin.sym} 300 -60 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} 300 -20 0 0 {name=p12 lab=vss}
T {Each inverter swings its switch gate between vgh and vgl, not the rails, so the steering pairs stay saturated.} 120 40 0 0 0.2 0.2 {}
T {2 fins each: eight slices load each output, about 10 ps edges, and the pull-down matches the pull-up.} 120 70 0 0 0.2 0.2 {}
C {sym/pfet.sym} 200 200 0 0 {name=NP0 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 220 170 0 0 {name=l1 lab=vgh}
C {devices/lab_pin.sym} 220 200 2 0 {name=l2 lab=vdd}
C {sym/nfet.sym} 200 330 0 0 {name=NN0 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 220 360 0 0 {name=l3 lab=vgl}
C {devices/lab_pin.sym} 220 330 2 0 {name=l4 lab=vss}
N 100 265 160 265 {lab=up}
N 160 265 160 200 {lab=up}
N 160 200 180 200 {lab=up}
N 160 265 160 330 {lab=up}
N 160 330 180 330 {lab=up}
N 220 230 220 265 {lab=sw0}
N 220 265 220 300 {lab=sw0}
N 220 265 280 265 {lab=sw0}
C {sym/pfet.sym} 450 200 0 0 {name=NP1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 470 170 0 0 {name=l5 lab=vgh}
C {devices/lab_pin.sym} 470 200 2 0 {name=l6 lab=vdd}
C {sym/nfet.sym} 450 330 0 0 {name=NN1 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 470 360 0 0 {name=l7 lab=vgl}
C {devices/lab_pin.sym} 470 330 2 0 {name=l8 lab=vss}
N 350 265 410 265 {lab=upb}
N 410 265 410 200 {lab=upb}
N 410 200 430 200 {lab=upb}
N 410 265 410 330 {lab=upb}
N 410 330 430 330 {lab=upb}
N 470 230 470 265 {lab=sw1}
N 470 265 470 300 {lab=sw1}
N 470 265 530 265 {lab=sw1}
C {sym/pfet.sym} 700 200 0 0 {name=NP2 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 720 170 0 0 {name=l9 lab=vgh}
C {devices/lab_pin.sym} 720 200 2 0 {name=l10 lab=vdd}
C {sym/nfet.sym} 700 330 0 0 {name=NN2 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 720 360 0 0 {name=l11 lab=vgl}
C {devices/lab_pin.sym} 720 330 2 0 {name=l12 lab=vss}
N 600 265 660 265 {lab=dn}
N 660 265 660 200 {lab=dn}
N 660 200 680 200 {lab=dn}
N 660 265 660 330 {lab=dn}
N 660 330 680 330 {lab=dn}
N 720 230 720 265 {lab=sw2}
N 720 265 720 300 {lab=sw2}
N 720 265 780 265 {lab=sw2}
C {sym/pfet.sym} 950 200 0 0 {name=NP3 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 970 170 0 0 {name=l13 lab=vgh}
C {devices/lab_pin.sym} 970 200 2 0 {name=l14 lab=vdd}
C {sym/nfet.sym} 950 330 0 0 {name=NN3 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 970 360 0 0 {name=l15 lab=vgl}
C {devices/lab_pin.sym} 970 330 2 0 {name=l16 lab=vss}
N 850 265 910 265 {lab=dnb}
N 910 265 910 200 {lab=dnb}
N 910 200 930 200 {lab=dnb}
N 910 265 910 330 {lab=dnb}
N 910 330 930 330 {lab=dnb}
N 970 230 970 265 {lab=sw3}
N 970 265 970 300 {lab=sw3}
N 970 265 1030 265 {lab=sw3}

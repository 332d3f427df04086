v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp_cmfb.sch  common-mode feedback for the pump outputs} 0 -520 0 0 0.4 0.4 {}
T {the loop drives the PMOS sources, whose gates sit near the NP1 diode level} 0 -120 0 0 0.2 0.2 {}
C {devices/ipin.sym} 0 -440 0 0 {name=p1 lab=sense_p}
C {devices/ipin.sym} 0 -400 0 0 {name=p2 lab=sense_n}
C {devices/ipin.sym} 0 -360 0 0 {name=p3 lab=vcm}
C {devices/opin.sym} 900 -320 0 0 {name=p4 lab=outp}
C {devices/opin.sym} 900 -280 0 0 {name=p5 lab=outn}
C {devices/ipin.sym} 0 -240 0 0 {name=p6 lab=bias}
C {devices/iopin.sym} 900 -200 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 900 -160 0 0 {name=p8 lab=vss}
C {sym/res.sym} 100 100 0 0 {name=RSP value="\{200k*res_scale\}"}
C {devices/lab_pin.sym} 100 70 0 0 {name=l1 lab=sense_p}
C {devices/lab_pin.sym} 100 130 0 0 {name=l2 lab=cm}
T {light load on dump_p} 40 150 0 0 0.15 0.15 {}
C {sym/res.sym} 350 100 0 0 {name=RSN value="\{200k*res_scale\}"}
C {devices/lab_pin.sym} 350 70 0 0 {name=l3 lab=sense_n}
C {devices/lab_pin.sym} 350 130 0 0 {name=l4 lab=cm}
T {light load on dump_n} 290 150 0 0 0.15 0.15 {}
C {sym/nfet.sym} 600 100 0 0 {name=N1 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 620 70 0 0 {name=l5 lab=x}
C {devices/lab_pin.sym} 580 100 0 0 {name=l6 lab=cm}
C {devices/lab_pin.sym} 620 130 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 620 100 0 0 {name=l8 lab=vss}
T {4 fins: subthreshold, input to 0.25 V} 540 150 0 0 0.15 0.15 {}
C {sym/nfet.sym} 850 100 0 0 {name=N2 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 870 70 0 0 {name=l9 lab=vgc}
C {devices/lab_pin.sym} 830 100 0 0 {name=l10 lab=vcm}
C {devices/lab_pin.sym} 870 130 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 870 100 0 0 {name=l12 lab=vss}
T {4 fins: subthreshold, input to 0.25 V} 790 150 0 0 0.15 0.15 {}
C {sym/pfet.sym} 100 350 0 0 {name=NP1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 120 380 0 0 {name=l13 lab=x}
C {devices/lab_pin.sym} 80 350 0 0 {name=l14 lab=x}
C {devices/lab_pin.sym} 120 320 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 120 350 0 0 {name=l16 lab=vdd}
T {2 fins: density of NPP} 40 400 0 0 0.15 0.15 {}
C {sym/pfet.sym} 350 350 0 0 {name=NP2 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 370 380 0 0 {name=l17 lab=vgc}
C {devices/lab_pin.sym} 330 350 0 0 {name=l18 lab=x}
C {devices/lab_pin.sym} 370 320 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 370 350 0 0 {name=l20 lab=vdd}
T {2 fins: density of NPP} 290 400 0 0 0.15 0.15 {}
C {sym/nfet.sym} 600 350 0 0 {name=NT model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 620 320 0 0 {name=l21 lab=tail}
C {devices/lab_pin.sym} 580 350 0 0 {name=l22 lab=bias}
C {devices/lab_pin.sym} 620 380 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 620 350 0 0 {name=l24 lab=vss}
T {1 fin: 2.5 uA tail} 540 400 0 0 0.15 0.15 {}
C {sym/nfet.sym} 850 350 0 0 {name=NF model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 870 320 0 0 {name=l25 lab=pb}
C {devices/lab_pin.sym} 830 350 0 0 {name=l26 lab=bias}
C {devices/lab_pin.sym} 870 380 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 870 350 0 0 {name=l28 lab=vss}
T {1 fin: 2.5 uA feed} 790 400 0 0 0.15 0.15 {}
C {sym/pfet.sym} 100 600 0 0 {name=NPB model=pmos_lvt l=20n nfin=5}
C {devices/lab_pin.sym} 120 630 0 0 {name=l29 lab=pb}
C {devices/lab_pin.sym} 80 600 0 0 {name=l30 lab=pb}
C {devices/lab_pin.sym} 120 570 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 120 600 0 0 {name=l32 lab=vdd}
T {5 fins: 2.5 uA diode} 40 650 0 0 0.15 0.15 {}
C {sym/pfet.sym} 350 600 0 0 {name=NPF model=pmos_lvt l=20n nfin=5}
C {devices/lab_pin.sym} 370 630 0 0 {name=l33 lab=nb}
C {devices/lab_pin.sym} 330 600 0 0 {name=l34 lab=pb}
C {devices/lab_pin.sym} 370 570 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 370 600 0 0 {name=l36 lab=vdd}
T {5 fins: 2.5 uA to NNB} 290 650 0 0 0.15 0.15 {}
C {sym/nfet.sym} 600 600 0 0 {name=NNB model=nmos_lvt l=20n nfin=5}
C {devices/lab_pin.sym} 620 570 0 0 {name=l37 lab=nb}
C {devices/lab_pin.sym} 580 600 0 0 {name=l38 lab=nb}
C {devices/lab_pin.sym} 620 630 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 620 600 0 0 {name=l40 lab=vss}
T {5 fins: 1:5 to the sinks} 540 650 0 0 0.15 0.15 {}
C {sym/pfet.sym} 850 600 0 0 {name=NPP model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 870 630 0 0 {name=l41 lab=outp}
C {devices/lab_pin.sym} 830 600 0 0 {name=l42 lab=vgc}
C {devices/lab_pin.sym} 870 570 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 870 600 0 0 {name=l44 lab=vdd}
T {1 fin: 0.5 uA, set by loop} 790 650 0 0 0.15 0.15 {}
C {sym/pfet.sym} 100 850 0 0 {name=NPN model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 120 880 0 0 {name=l45 lab=outn}
C {devices/lab_pin.sym} 80 850 0 0 {name=l46 lab=vgc}
C {devices/lab_pin.sym} 120 820 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 120 850 0 0 {name=l48 lab=vdd}
T {1 fin: 0.5 uA, set by loop} 40 900 0 0 0.15 0.15 {}
C {sym/nfet.sym} 350 850 0 0 {name=NNP model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 370 820 0 0 {name=l49 lab=outp}
C {devices/lab_pin.sym} 330 850 0 0 {name=l50 lab=nb}
C {devices/lab_pin.sym} 370 880 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 370 850 0 0 {name=l52 lab=vss}
T {1 fin: 0.5 uA sink} 290 900 0 0 0.15 0.15 {}
C {sym/nfet.sym} 600 850 0 0 {name=NNN model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 620 820 0 0 {name=l53 lab=outn}
C {devices/lab_pin.sym} 580 850 0 0 {name=l54 lab=nb}
C {devices/lab_pin.sym} 620 880 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 620 850 0 0 {name=l56 lab=vss}
T {1 fin: 0.5 uA sink} 540 900 0 0 0.15 0.15 {}

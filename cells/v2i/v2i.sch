v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {v2i.sch  degenerated V-to-I with starve bias masters} 0 -400 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -340 0 0 {name=p1 lab=vp}
C {devices/ipin.sym} 0 -300 0 0 {name=p2 lab=vn}
C {devices/ipin.sym} 0 -260 0 0 {name=p3 lab=run}
C {devices/iopin.sym} 300 -340 0 0 {name=p4 lab=ibias}
C {devices/opin.sym} 300 -300 0 0 {name=p5 lab=starve_p}
C {devices/opin.sym} 300 -260 0 0 {name=p6 lab=starve_n}
C {devices/iopin.sym} 600 -340 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 600 -300 0 0 {name=p8 lab=vss}
T {bias input and tail reference} 0 -100 0 0 0.3 0.3 {}
C {sym/pfet.sym} 0 0 0 0 {name=Np1a model=pmos_lvt l=40n nfin=2}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=ibias}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {2 fins: diode for the 10 uA sink} 60 30 0 0 0.15 0.15 {}
C {sym/pfet.sym} 200 0 0 0 {name=Np1b model=pmos_lvt l=40n nfin=2}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=ibias}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
T {2 fins: diode for the 10 uA sink} 260 30 0 0 0.15 0.15 {}
C {sym/pfet.sym} 400 0 0 0 {name=Np2 model=pmos_lvt l=40n nfin=4}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=ibias}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=nbias}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
T {4 fins: 10 uA copy} 460 30 0 0 0.15 0.15 {}
C {sym/nfet.sym} 400 200 0 0 {name=Nn1 model=nmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 420 170 0 0 {name=l13 lab=nbias}
C {devices/lab_pin.sym} 380 200 0 0 {name=l14 lab=nbias}
C {devices/lab_pin.sym} 420 230 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 420 200 0 0 {name=l16 lab=vss}
T {8 fins: half of one tail sink} 460 230 0 0 0.15 0.15 {}
T {input pair, degenerated} 800 -100 0 0 0.3 0.3 {}
C {sym/pfet.sym} 800 0 0 0 {name=Np3a model=pmos_lvt l=40n nfin=4}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=dp}
C {devices/lab_pin.sym} 820 30 0 0 {name=l19 lab=dp}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=vdd}
T {4 fins: diode load} 860 30 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1200 0 0 0 {name=Np4a model=pmos_lvt l=40n nfin=4}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l22 lab=dn}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l23 lab=dn}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l24 lab=vdd}
T {4 fins: matching dummy load} 1260 30 0 0 0.15 0.15 {}
C {sym/nfet.sym} 800 200 0 0 {name=Nn2a model=nmos_lvt l=20n nfin=32}
C {devices/lab_pin.sym} 820 170 0 0 {name=l25 lab=dp}
C {devices/lab_pin.sym} 780 200 0 0 {name=l26 lab=vp}
C {devices/lab_pin.sym} 820 230 0 0 {name=l27 lab=sp}
C {devices/lab_pin.sym} 820 200 0 0 {name=l28 lab=vss}
T {32 fins: weak inversion for headroom} 860 230 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1200 200 0 0 {name=Nn3a model=nmos_lvt l=20n nfin=32}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l29 lab=dn}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l30 lab=vn}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l31 lab=sn}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l32 lab=vss}
T {32 fins: weak inversion for headroom} 1260 230 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1000 0 0 0 {name=Np3b model=pmos_lvt l=40n nfin=4}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 980 0 0 0 {name=l34 lab=dp}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l35 lab=dp}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l36 lab=vdd}
T {4 fins: diode load} 1060 30 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1400 0 0 0 {name=Np4b model=pmos_lvt l=40n nfin=4}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l38 lab=dn}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l39 lab=dn}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l40 lab=vdd}
T {4 fins: matching dummy load} 1460 30 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1000 200 0 0 {name=Nn2b model=nmos_lvt l=20n nfin=32}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l41 lab=dp}
C {devices/lab_pin.sym} 980 200 0 0 {name=l42 lab=vp}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l43 lab=sp}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l44 lab=vss}
T {32 fins: weak inversion for headroom} 1060 230 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1400 200 0 0 {name=Nn3b model=nmos_lvt l=20n nfin=32}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l45 lab=dn}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l46 lab=vn}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l47 lab=sn}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l48 lab=vss}
T {32 fins: weak inversion for headroom} 1460 230 0 0 0.15 0.15 {}
C {sym/res.sym} 900 400 0 0 {name=RDP value="\{4k*res_scale\}"}
C {devices/lab_pin.sym} 900 370 0 0 {name=l49 lab=sp}
C {devices/lab_pin.sym} 900 430 0 0 {name=l50 lab=smid}
T {sets the gain, no DC drop} 960 430 0 0 0.15 0.15 {}
C {sym/res.sym} 1300 400 0 0 {name=RDN value="\{4k*res_scale\}"}
C {devices/lab_pin.sym} 1300 370 0 0 {name=l51 lab=sn}
C {devices/lab_pin.sym} 1300 430 0 0 {name=l52 lab=smid}
T {sets the gain, no DC drop} 1360 430 0 0 0.15 0.15 {}
C {sym/nfet.sym} 800 600 0 0 {name=Nn4 model=nmos_lvt l=40n nfin=16}
C {devices/lab_pin.sym} 820 570 0 0 {name=l53 lab=sp}
C {devices/lab_pin.sym} 780 600 0 0 {name=l54 lab=nbias}
C {devices/lab_pin.sym} 820 630 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 820 600 0 0 {name=l56 lab=vss}
T {16 fins: low saturation voltage} 860 630 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1200 600 0 0 {name=Nn5 model=nmos_lvt l=40n nfin=16}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l57 lab=sn}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l58 lab=nbias}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l60 lab=vss}
T {16 fins: low saturation voltage} 1260 630 0 0 0.15 0.15 {}
T {floor, gain copy and starve masters} 1800 -100 0 0 0.3 0.3 {}
C {sym/pfet.sym} 1800 0 0 0 {name=Np5a model=pmos_lvt l=40n nfin=11}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l62 lab=ibias}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l63 lab=starve_n}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l64 lab=vdd}
T {11 fins: half of the 55 uA floor} 1860 30 0 0 0.15 0.15 {}
C {sym/pfet.sym} 2200 0 0 0 {name=Np6a model=pmos_lvt l=40n nfin=7}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l66 lab=dp}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l67 lab=starve_n}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l68 lab=vdd}
T {7 fins: 1.75x copy of the pair} 2260 30 0 0 0.15 0.15 {}
C {sym/pfet.sym} 2000 0 0 0 {name=Np5b model=pmos_lvt l=40n nfin=11}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l70 lab=ibias}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l71 lab=starve_n}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l72 lab=vdd}
T {11 fins: half of the 55 uA floor} 2060 30 0 0 0.15 0.15 {}
C {sym/pfet.sym} 2400 0 0 0 {name=Np6b model=pmos_lvt l=40n nfin=7}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l74 lab=dp}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l75 lab=starve_n}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l76 lab=vdd}
T {7 fins: 1.75x copy of the pair} 2460 30 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1800 400 0 0 {name=Nn6 model=nmos_lvt l=40n nfin=6}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l77 lab=starve_n}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l78 lab=starve_n}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l80 lab=vss}
T {6 fins: sets starve_n near 0.48 V} 1860 430 0 0 0.15 0.15 {}
C {sym/nfet.sym} 2200 400 0 0 {name=Nn7 model=nmos_lvt l=40n nfin=6}
C {devices/lab_pin.sym} 2220 370 0 0 {name=l81 lab=starve_p}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l82 lab=starve_n}
C {devices/lab_pin.sym} 2220 430 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 2220 400 0 0 {name=l84 lab=vss}
T {6 fins: copy into PMOS master} 2260 430 0 0 0.15 0.15 {}
C {sym/pfet.sym} 2600 0 0 0 {name=Np7 model=pmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 2620 -30 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l86 lab=starve_p}
C {devices/lab_pin.sym} 2620 30 0 0 {name=l87 lab=starve_p}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l88 lab=vdd}
T {8 fins: ring P/N starve ratio} 2660 30 0 0 0.15 0.15 {}
T {standby} 0 500 0 0 0.3 0.3 {}
C {sym/pfet.sym} 0 600 0 0 {name=Np8 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 570 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l90 lab=run}
C {devices/lab_pin.sym} 20 630 0 0 {name=l91 lab=runb}
C {devices/lab_pin.sym} 20 600 0 0 {name=l92 lab=vdd}
T {1 fin: run inverter} 60 630 0 0 0.15 0.15 {}
C {sym/nfet.sym} 0 800 0 0 {name=Nn8 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 770 0 0 {name=l93 lab=runb}
C {devices/lab_pin.sym} -20 800 0 0 {name=l94 lab=run}
C {devices/lab_pin.sym} 20 830 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 20 800 0 0 {name=l96 lab=vss}
T {1 fin: run inverter} 60 830 0 0 0.15 0.15 {}
C {sym/pfet.sym} 200 600 0 0 {name=Np9 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 220 570 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 180 600 0 0 {name=l98 lab=run}
C {devices/lab_pin.sym} 220 630 0 0 {name=l99 lab=ibias}
C {devices/lab_pin.sym} 220 600 0 0 {name=l100 lab=vdd}
T {2 fins: bias mirrors off} 260 630 0 0 0.15 0.15 {}
C {sym/pfet.sym} 400 600 0 0 {name=Np10 model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 420 570 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 380 600 0 0 {name=l102 lab=run}
C {devices/lab_pin.sym} 420 630 0 0 {name=l103 lab=starve_p}
C {devices/lab_pin.sym} 420 600 0 0 {name=l104 lab=vdd}
T {4 fins: PMOS starve off} 460 630 0 0 0.15 0.15 {}
C {sym/nfet.sym} 200 800 0 0 {name=Nn9 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 220 770 0 0 {name=l105 lab=nbias}
C {devices/lab_pin.sym} 180 800 0 0 {name=l106 lab=runb}
C {devices/lab_pin.sym} 220 830 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 220 800 0 0 {name=l108 lab=vss}
T {2 fins: tail off} 260 830 0 0 0.15 0.15 {}
C {sym/nfet.sym} 400 800 0 0 {name=Nn10 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 420 770 0 0 {name=l109 lab=starve_n}
C {devices/lab_pin.sym} 380 800 0 0 {name=l110 lab=runb}
C {devices/lab_pin.sym} 420 830 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 420 800 0 0 {name=l112 lab=vss}
T {4 fins: NMOS starve off} 460 830 0 0 0.15 0.15 {}

v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {outbuf.sch  clock driver into the PHY load} 0 -360 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -280 0 0 {name=p1 lab=in}
C {devices/opin.sym} 1200 -240 0 0 {name=p2 lab=out}
C {devices/iopin.sym} 1200 -200 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 1200 -160 0 0 {name=p4 lab=vss}
T {first stage} 0 -100 0 0 0.3 0.3 {}
L 4 0 -60 1500 -60 {}
C {sym/pfet.sym} 0 0 0 0 {name=N2a model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=mid}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {2 fins: 3 units, fanout 4 to output stage} -40 45 0 0 0.2 0.2 {}
C {sym/pfet.sym} 400 0 0 0 {name=N2b model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=mid}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {2 fins: matched unit of 3} 360 45 0 0 0.2 0.2 {}
C {sym/pfet.sym} 800 0 0 0 {name=N2c model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=in}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=mid}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
T {2 fins: matched unit of 3} 760 45 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 150 0 0 {name=N1a model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 120 0 0 {name=l13 lab=mid}
C {devices/lab_pin.sym} -20 150 0 0 {name=l14 lab=in}
C {devices/lab_pin.sym} 20 180 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 150 0 0 {name=l16 lab=vss}
T {2 fins: 3 units, fanout 4 to output stage} -40 195 0 0 0.2 0.2 {}
C {sym/nfet.sym} 400 150 0 0 {name=N1b model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 120 0 0 {name=l17 lab=mid}
C {devices/lab_pin.sym} 380 150 0 0 {name=l18 lab=in}
C {devices/lab_pin.sym} 420 180 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 420 150 0 0 {name=l20 lab=vss}
T {2 fins: matched unit of 3} 360 195 0 0 0.2 0.2 {}
C {sym/nfet.sym} 800 150 0 0 {name=N1c model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 820 120 0 0 {name=l21 lab=mid}
C {devices/lab_pin.sym} 780 150 0 0 {name=l22 lab=in}
C {devices/lab_pin.sym} 820 180 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 820 150 0 0 {name=l24 lab=vss}
T {2 fins: matched unit of 3} 760 195 0 0 0.2 0.2 {}
T {output stage} 0 400 0 0 0.3 0.3 {}
L 4 0 440 1500 440 {}
C {sym/pfet.sym} 0 500 0 0 {name=N4a model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 470 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -20 500 0 0 {name=l26 lab=mid}
C {devices/lab_pin.sym} 20 530 0 0 {name=l27 lab=out}
C {devices/lab_pin.sym} 20 500 0 0 {name=l28 lab=vdd}
T {2 fins: 12 units, 20 ps rise into 20 fF} -40 545 0 0 0.2 0.2 {}
C {sym/pfet.sym} 400 500 0 0 {name=N4b model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 470 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 380 500 0 0 {name=l30 lab=mid}
C {devices/lab_pin.sym} 420 530 0 0 {name=l31 lab=out}
C {devices/lab_pin.sym} 420 500 0 0 {name=l32 lab=vdd}
T {2 fins: matched unit of 12} 360 545 0 0 0.2 0.2 {}
C {sym/pfet.sym} 800 500 0 0 {name=N4c model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 820 470 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 780 500 0 0 {name=l34 lab=mid}
C {devices/lab_pin.sym} 820 530 0 0 {name=l35 lab=out}
C {devices/lab_pin.sym} 820 500 0 0 {name=l36 lab=vdd}
T {2 fins: matched unit of 12} 760 545 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 500 0 0 {name=N4d model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l38 lab=mid}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l39 lab=out}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l40 lab=vdd}
T {2 fins: matched unit of 12} 1160 545 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1600 500 0 0 {name=N4e model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1620 470 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l42 lab=mid}
C {devices/lab_pin.sym} 1620 530 0 0 {name=l43 lab=out}
C {devices/lab_pin.sym} 1620 500 0 0 {name=l44 lab=vdd}
T {2 fins: matched unit of 12} 1560 545 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2000 500 0 0 {name=N4f model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2020 470 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l46 lab=mid}
C {devices/lab_pin.sym} 2020 530 0 0 {name=l47 lab=out}
C {devices/lab_pin.sym} 2020 500 0 0 {name=l48 lab=vdd}
T {2 fins: matched unit of 12} 1960 545 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2400 500 0 0 {name=N4g model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2420 470 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 2380 500 0 0 {name=l50 lab=mid}
C {devices/lab_pin.sym} 2420 530 0 0 {name=l51 lab=out}
C {devices/lab_pin.sym} 2420 500 0 0 {name=l52 lab=vdd}
T {2 fins: matched unit of 12} 2360 545 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2800 500 0 0 {name=N4h model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2820 470 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 2780 500 0 0 {name=l54 lab=mid}
C {devices/lab_pin.sym} 2820 530 0 0 {name=l55 lab=out}
C {devices/lab_pin.sym} 2820 500 0 0 {name=l56 lab=vdd}
T {2 fins: matched unit of 12} 2760 545 0 0 0.2 0.2 {}
C {sym/pfet.sym} 3200 500 0 0 {name=N4i model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 3220 470 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 3180 500 0 0 {name=l58 lab=mid}
C {devices/lab_pin.sym} 3220 530 0 0 {name=l59 lab=out}
C {devices/lab_pin.sym} 3220 500 0 0 {name=l60 lab=vdd}
T {2 fins: matched unit of 12} 3160 545 0 0 0.2 0.2 {}
C {sym/pfet.sym} 3600 500 0 0 {name=N4j model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 3620 470 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 3580 500 0 0 {name=l62 lab=mid}
C {devices/lab_pin.sym} 3620 530 0 0 {name=l63 lab=out}
C {devices/lab_pin.sym} 3620 500 0 0 {name=l64 lab=vdd}
T {2 fins: matched unit of 12} 3560 545 0 0 0.2 0.2 {}
C {sym/pfet.sym} 4000 500 0 0 {name=N4k model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 4020 470 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 3980 500 0 0 {name=l66 lab=mid}
C {devices/lab_pin.sym} 4020 530 0 0 {name=l67 lab=out}
C {devices/lab_pin.sym} 4020 500 0 0 {name=l68 lab=vdd}
T {2 fins: matched unit of 12} 3960 545 0 0 0.2 0.2 {}
C {sym/pfet.sym} 4400 500 0 0 {name=N4l model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 4420 470 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 4380 500 0 0 {name=l70 lab=mid}
C {devices/lab_pin.sym} 4420 530 0 0 {name=l71 lab=out}
C {devices/lab_pin.sym} 4420 500 0 0 {name=l72 lab=vdd}
T {2 fins: matched unit of 12} 4360 545 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 650 0 0 {name=N3a model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 620 0 0 {name=l73 lab=out}
C {devices/lab_pin.sym} -20 650 0 0 {name=l74 lab=mid}
C {devices/lab_pin.sym} 20 680 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 20 650 0 0 {name=l76 lab=vss}
T {2 fins: 10 units, fall matched to rise} -40 695 0 0 0.2 0.2 {}
C {sym/nfet.sym} 400 650 0 0 {name=N3b model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 620 0 0 {name=l77 lab=out}
C {devices/lab_pin.sym} 380 650 0 0 {name=l78 lab=mid}
C {devices/lab_pin.sym} 420 680 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 420 650 0 0 {name=l80 lab=vss}
T {2 fins: matched unit of 10} 360 695 0 0 0.2 0.2 {}
C {sym/nfet.sym} 800 650 0 0 {name=N3c model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 820 620 0 0 {name=l81 lab=out}
C {devices/lab_pin.sym} 780 650 0 0 {name=l82 lab=mid}
C {devices/lab_pin.sym} 820 680 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 820 650 0 0 {name=l84 lab=vss}
T {2 fins: matched unit of 10} 760 695 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 650 0 0 {name=N3d model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 620 0 0 {name=l85 lab=out}
C {devices/lab_pin.sym} 1180 650 0 0 {name=l86 lab=mid}
C {devices/lab_pin.sym} 1220 680 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1220 650 0 0 {name=l88 lab=vss}
T {2 fins: matched unit of 10} 1160 695 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1600 650 0 0 {name=N3e model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1620 620 0 0 {name=l89 lab=out}
C {devices/lab_pin.sym} 1580 650 0 0 {name=l90 lab=mid}
C {devices/lab_pin.sym} 1620 680 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1620 650 0 0 {name=l92 lab=vss}
T {2 fins: matched unit of 10} 1560 695 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2000 650 0 0 {name=N3f model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2020 620 0 0 {name=l93 lab=out}
C {devices/lab_pin.sym} 1980 650 0 0 {name=l94 lab=mid}
C {devices/lab_pin.sym} 2020 680 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2020 650 0 0 {name=l96 lab=vss}
T {2 fins: matched unit of 10} 1960 695 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2400 650 0 0 {name=N3g model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2420 620 0 0 {name=l97 lab=out}
C {devices/lab_pin.sym} 2380 650 0 0 {name=l98 lab=mid}
C {devices/lab_pin.sym} 2420 680 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 2420 650 0 0 {name=l100 lab=vss}
T {2 fins: matched unit of 10} 2360 695 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2800 650 0 0 {name=N3h model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2820 620 0 0 {name=l101 lab=out}
C {devices/lab_pin.sym} 2780 650 0 0 {name=l102 lab=mid}
C {devices/lab_pin.sym} 2820 680 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 2820 650 0 0 {name=l104 lab=vss}
T {2 fins: matched unit of 10} 2760 695 0 0 0.2 0.2 {}
C {sym/nfet.sym} 3200 650 0 0 {name=N3i model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 3220 620 0 0 {name=l105 lab=out}
C {devices/lab_pin.sym} 3180 650 0 0 {name=l106 lab=mid}
C {devices/lab_pin.sym} 3220 680 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 3220 650 0 0 {name=l108 lab=vss}
T {2 fins: matched unit of 10} 3160 695 0 0 0.2 0.2 {}
C {sym/nfet.sym} 3600 650 0 0 {name=N3j model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 3620 620 0 0 {name=l109 lab=out}
C {devices/lab_pin.sym} 3580 650 0 0 {name=l110 lab=mid}
C {devices/lab_pin.sym} 3620 680 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 3620 650 0 0 {name=l112 lab=vss}
T {2 fins: matched unit of 10} 3560 695 0 0 0.2 0.2 {}

v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring_stage.sch  pseudo-differential current-starved delay stage} 0 -400 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -340 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 0 -300 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 300 -340 0 0 {name=p3 lab=outp}
C {devices/opin.sym} 300 -300 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} 600 -340 0 0 {name=p5 lab=starve_p}
C {devices/ipin.sym} 600 -300 0 0 {name=p6 lab=starve_n}
C {devices/ipin.sym} 600 -260 0 0 {name=p7 lab=b0}
C {devices/ipin.sym} 600 -220 0 0 {name=p8 lab=b1}
C {devices/ipin.sym} 600 -180 0 0 {name=p9 lab=b2}
C {devices/ipin.sym} 600 -140 0 0 {name=p10 lab=b3}
C {devices/iopin.sym} 900 -340 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} 900 -300 0 0 {name=p12 lab=vss}
T {outp side} 0 -40 0 0 0.3 0.3 {}
C {sym/pfet.sym} 0 0 0 0 {name=Np1a model=pmos_lvt l=40n nfin=20}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=starve_p}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=xpp}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {20 fins: long, lightly starved} 60 30 0 0 0.15 0.15 {}
C {sym/pfet.sym} 0 200 0 0 {name=Np2a model=pmos_lvt l=40n nfin=20}
C {devices/lab_pin.sym} 20 170 0 0 {name=l5 lab=xpp}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 20 230 0 0 {name=l7 lab=outp}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 lab=vdd}
T {20 fins: rise matches fall} 60 230 0 0 0.15 0.15 {}
C {sym/nfet.sym} 0 400 0 0 {name=Nn2a model=nmos_lvt l=40n nfin=16}
C {devices/lab_pin.sym} 20 370 0 0 {name=l9 lab=outp}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 lab=inp}
C {devices/lab_pin.sym} 20 430 0 0 {name=l11 lab=xnp}
C {devices/lab_pin.sym} 20 400 0 0 {name=l12 lab=vss}
T {16 fins: 2x length for 1/f} 60 430 0 0 0.15 0.15 {}
C {sym/nfet.sym} 0 600 0 0 {name=Nn1a model=nmos_lvt l=40n nfin=16}
C {devices/lab_pin.sym} 20 570 0 0 {name=l13 lab=xnp}
C {devices/lab_pin.sym} -20 600 0 0 {name=l14 lab=starve_n}
C {devices/lab_pin.sym} 20 630 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l16 lab=vss}
T {16 fins: long, lightly starved} 60 630 0 0 0.15 0.15 {}
C {sym/pfet.sym} 200 0 0 0 {name=Np1b model=pmos_lvt l=40n nfin=20}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l18 lab=starve_p}
C {devices/lab_pin.sym} 220 30 0 0 {name=l19 lab=xpp}
C {devices/lab_pin.sym} 220 0 0 0 {name=l20 lab=vdd}
T {20 fins: long, lightly starved} 260 30 0 0 0.15 0.15 {}
C {sym/pfet.sym} 200 200 0 0 {name=Np2b model=pmos_lvt l=40n nfin=20}
C {devices/lab_pin.sym} 220 170 0 0 {name=l21 lab=xpp}
C {devices/lab_pin.sym} 180 200 0 0 {name=l22 lab=inp}
C {devices/lab_pin.sym} 220 230 0 0 {name=l23 lab=outp}
C {devices/lab_pin.sym} 220 200 0 0 {name=l24 lab=vdd}
T {20 fins: rise matches fall} 260 230 0 0 0.15 0.15 {}
C {sym/nfet.sym} 200 400 0 0 {name=Nn2b model=nmos_lvt l=40n nfin=16}
C {devices/lab_pin.sym} 220 370 0 0 {name=l25 lab=outp}
C {devices/lab_pin.sym} 180 400 0 0 {name=l26 lab=inp}
C {devices/lab_pin.sym} 220 430 0 0 {name=l27 lab=xnp}
C {devices/lab_pin.sym} 220 400 0 0 {name=l28 lab=vss}
T {16 fins: 2x length for 1/f} 260 430 0 0 0.15 0.15 {}
C {sym/nfet.sym} 200 600 0 0 {name=Nn1b model=nmos_lvt l=40n nfin=16}
C {devices/lab_pin.sym} 220 570 0 0 {name=l29 lab=xnp}
C {devices/lab_pin.sym} 180 600 0 0 {name=l30 lab=starve_n}
C {devices/lab_pin.sym} 220 630 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 220 600 0 0 {name=l32 lab=vss}
T {16 fins: long, lightly starved} 260 630 0 0 0.15 0.15 {}
C {sym/pfet.sym} 400 0 0 0 {name=Np1c model=pmos_lvt l=40n nfin=20}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l34 lab=starve_p}
C {devices/lab_pin.sym} 420 30 0 0 {name=l35 lab=xpp}
C {devices/lab_pin.sym} 420 0 0 0 {name=l36 lab=vdd}
T {20 fins: long, lightly starved} 460 30 0 0 0.15 0.15 {}
C {sym/pfet.sym} 400 200 0 0 {name=Np2c model=pmos_lvt l=40n nfin=20}
C {devices/lab_pin.sym} 420 170 0 0 {name=l37 lab=xpp}
C {devices/lab_pin.sym} 380 200 0 0 {name=l38 lab=inp}
C {devices/lab_pin.sym} 420 230 0 0 {name=l39 lab=outp}
C {devices/lab_pin.sym} 420 200 0 0 {name=l40 lab=vdd}
T {20 fins: rise matches fall} 460 230 0 0 0.15 0.15 {}
C {sym/nfet.sym} 400 400 0 0 {name=Nn2c model=nmos_lvt l=40n nfin=16}
C {devices/lab_pin.sym} 420 370 0 0 {name=l41 lab=outp}
C {devices/lab_pin.sym} 380 400 0 0 {name=l42 lab=inp}
C {devices/lab_pin.sym} 420 430 0 0 {name=l43 lab=xnp}
C {devices/lab_pin.sym} 420 400 0 0 {name=l44 lab=vss}
T {16 fins: 2x length for 1/f} 460 430 0 0 0.15 0.15 {}
C {sym/nfet.sym} 400 600 0 0 {name=Nn1c model=nmos_lvt l=40n nfin=16}
C {devices/lab_pin.sym} 420 570 0 0 {name=l45 lab=xnp}
C {devices/lab_pin.sym} 380 600 0 0 {name=l46 lab=starve_n}
C {devices/lab_pin.sym} 420 630 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 420 600 0 0 {name=l48 lab=vss}
T {16 fins: long, lightly starved} 460 630 0 0 0.15 0.15 {}
C {sym/pfet.sym} 600 0 0 0 {name=Np1d model=pmos_lvt l=40n nfin=20}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l50 lab=starve_p}
C {devices/lab_pin.sym} 620 30 0 0 {name=l51 lab=xpp}
C {devices/lab_pin.sym} 620 0 0 0 {name=l52 lab=vdd}
T {20 fins: long, lightly starved} 660 30 0 0 0.15 0.15 {}
C {sym/pfet.sym} 600 200 0 0 {name=Np2d model=pmos_lvt l=40n nfin=20}
C {devices/lab_pin.sym} 620 170 0 0 {name=l53 lab=xpp}
C {devices/lab_pin.sym} 580 200 0 0 {name=l54 lab=inp}
C {devices/lab_pin.sym} 620 230 0 0 {name=l55 lab=outp}
C {devices/lab_pin.sym} 620 200 0 0 {name=l56 lab=vdd}
T {20 fins: rise matches fall} 660 230 0 0 0.15 0.15 {}
C {sym/nfet.sym} 600 400 0 0 {name=Nn2d model=nmos_lvt l=40n nfin=16}
C {devices/lab_pin.sym} 620 370 0 0 {name=l57 lab=outp}
C {devices/lab_pin.sym} 580 400 0 0 {name=l58 lab=inp}
C {devices/lab_pin.sym} 620 430 0 0 {name=l59 lab=xnp}
C {devices/lab_pin.sym} 620 400 0 0 {name=l60 lab=vss}
T {16 fins: 2x length for 1/f} 660 430 0 0 0.15 0.15 {}
C {sym/nfet.sym} 600 600 0 0 {name=Nn1d model=nmos_lvt l=40n nfin=16}
C {devices/lab_pin.sym} 620 570 0 0 {name=l61 lab=xnp}
C {devices/lab_pin.sym} 580 600 0 0 {name=l62 lab=starve_n}
C {devices/lab_pin.sym} 620 630 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 620 600 0 0 {name=l64 lab=vss}
T {16 fins: long, lightly starved} 660 630 0 0 0.15 0.15 {}
T {outn side} 1600 -40 0 0 0.3 0.3 {}
C {sym/pfet.sym} 1600 0 0 0 {name=Np5a model=pmos_lvt l=40n nfin=20}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l66 lab=starve_p}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l67 lab=xpn}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l68 lab=vdd}
T {20 fins: long, lightly starved} 1660 30 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1600 200 0 0 {name=Np6a model=pmos_lvt l=40n nfin=20}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l69 lab=xpn}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l70 lab=inn}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l71 lab=outn}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l72 lab=vdd}
T {20 fins: rise matches fall} 1660 230 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1600 400 0 0 {name=Nn6a model=nmos_lvt l=40n nfin=16}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l73 lab=outn}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l74 lab=inn}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l75 lab=xnn}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l76 lab=vss}
T {16 fins: 2x length for 1/f} 1660 430 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1600 600 0 0 {name=Nn5a model=nmos_lvt l=40n nfin=16}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l77 lab=xnn}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l78 lab=starve_n}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l80 lab=vss}
T {16 fins: long, lightly starved} 1660 630 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1800 0 0 0 {name=Np5b model=pmos_lvt l=40n nfin=20}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l82 lab=starve_p}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l83 lab=xpn}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l84 lab=vdd}
T {20 fins: long, lightly starved} 1860 30 0 0 0.15 0.15 {}
C {sym/pfet.sym} 1800 200 0 0 {name=Np6b model=pmos_lvt l=40n nfin=20}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l85 lab=xpn}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l86 lab=inn}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l87 lab=outn}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l88 lab=vdd}
T {20 fins: rise matches fall} 1860 230 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1800 400 0 0 {name=Nn6b model=nmos_lvt l=40n nfin=16}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l89 lab=outn}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l90 lab=inn}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l91 lab=xnn}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l92 lab=vss}
T {16 fins: 2x length for 1/f} 1860 430 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1800 600 0 0 {name=Nn5b model=nmos_lvt l=40n nfin=16}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l93 lab=xnn}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l94 lab=starve_n}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l96 lab=vss}
T {16 fins: long, lightly starved} 1860 630 0 0 0.15 0.15 {}
C {sym/pfet.sym} 2000 0 0 0 {name=Np5c model=pmos_lvt l=40n nfin=20}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l98 lab=starve_p}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l99 lab=xpn}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l100 lab=vdd}
T {20 fins: long, lightly starved} 2060 30 0 0 0.15 0.15 {}
C {sym/pfet.sym} 2000 200 0 0 {name=Np6c model=pmos_lvt l=40n nfin=20}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l101 lab=xpn}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l102 lab=inn}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l103 lab=outn}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l104 lab=vdd}
T {20 fins: rise matches fall} 2060 230 0 0 0.15 0.15 {}
C {sym/nfet.sym} 2000 400 0 0 {name=Nn6c model=nmos_lvt l=40n nfin=16}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l105 lab=outn}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l106 lab=inn}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l107 lab=xnn}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l108 lab=vss}
T {16 fins: 2x length for 1/f} 2060 430 0 0 0.15 0.15 {}
C {sym/nfet.sym} 2000 600 0 0 {name=Nn5c model=nmos_lvt l=40n nfin=16}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l109 lab=xnn}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l110 lab=starve_n}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l112 lab=vss}
T {16 fins: long, lightly starved} 2060 630 0 0 0.15 0.15 {}
C {sym/pfet.sym} 2200 0 0 0 {name=Np5d model=pmos_lvt l=40n nfin=20}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l114 lab=starve_p}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l115 lab=xpn}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l116 lab=vdd}
T {20 fins: long, lightly starved} 2260 30 0 0 0.15 0.15 {}
C {sym/pfet.sym} 2200 200 0 0 {name=Np6d model=pmos_lvt l=40n nfin=20}
C {devices/lab_pin.sym} 2220 170 0 0 {name=l117 lab=xpn}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l118 lab=inn}
C {devices/lab_pin.sym} 2220 230 0 0 {name=l119 lab=outn}
C {devices/lab_pin.sym} 2220 200 0 0 {name=l120 lab=vdd}
T {20 fins: rise matches fall} 2260 230 0 0 0.15 0.15 {}
C {sym/nfet.sym} 2200 400 0 0 {name=Nn6d model=nmos_lvt l=40n nfin=16}
C {devices/lab_pin.sym} 2220 370 0 0 {name=l121 lab=outn}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l122 lab=inn}
C {devices/lab_pin.sym} 2220 430 0 0 {name=l123 lab=xnn}
C {devices/lab_pin.sym} 2220 400 0 0 {name=l124 lab=vss}
T {16 fins: 2x length for 1/f} 2260 430 0 0 0.15 0.15 {}
C {sym/nfet.sym} 2200 600 0 0 {name=Nn5d model=nmos_lvt l=40n nfin=16}
C {devices/lab_pin.sym} 2220 570 0 0 {name=l125 lab=xnn}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l126 lab=starve_n}
C {devices/lab_pin.sym} 2220 630 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 2220 600 0 0 {name=l128 lab=vss}
T {16 fins: long, lightly starved} 2260 630 0 0 0.15 0.15 {}
T {cross-coupled latch} 0 760 0 0 0.3 0.3 {}
C {sym/pfet.sym} 0 900 0 0 {name=Np9a model=pmos_lvt l=40n nfin=10}
C {devices/lab_pin.sym} 20 870 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} -20 900 0 0 {name=l130 lab=outp}
C {devices/lab_pin.sym} 20 930 0 0 {name=l131 lab=outn}
C {devices/lab_pin.sym} 20 900 0 0 {name=l132 lab=vdd}
T {10 fins: latch near 1/4 of driver} 60 930 0 0 0.15 0.15 {}
C {sym/nfet.sym} 0 1100 0 0 {name=Nn9a model=nmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l133 lab=outn}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l134 lab=outp}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l136 lab=vss}
T {8 fins: latch near 1/4 of driver} 60 1130 0 0 0.15 0.15 {}
C {sym/pfet.sym} 400 900 0 0 {name=Np10a model=pmos_lvt l=40n nfin=10}
C {devices/lab_pin.sym} 420 870 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 380 900 0 0 {name=l138 lab=outn}
C {devices/lab_pin.sym} 420 930 0 0 {name=l139 lab=outp}
C {devices/lab_pin.sym} 420 900 0 0 {name=l140 lab=vdd}
T {10 fins: latch near 1/4 of driver} 460 930 0 0 0.15 0.15 {}
C {sym/nfet.sym} 400 1100 0 0 {name=Nn10a model=nmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 420 1070 0 0 {name=l141 lab=outp}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l142 lab=outn}
C {devices/lab_pin.sym} 420 1130 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 420 1100 0 0 {name=l144 lab=vss}
T {8 fins: latch near 1/4 of driver} 460 1130 0 0 0.15 0.15 {}
C {sym/pfet.sym} 200 900 0 0 {name=Np9b model=pmos_lvt l=40n nfin=10}
C {devices/lab_pin.sym} 220 870 0 0 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 180 900 0 0 {name=l146 lab=outp}
C {devices/lab_pin.sym} 220 930 0 0 {name=l147 lab=outn}
C {devices/lab_pin.sym} 220 900 0 0 {name=l148 lab=vdd}
T {10 fins: latch near 1/4 of driver} 260 930 0 0 0.15 0.15 {}
C {sym/nfet.sym} 200 1100 0 0 {name=Nn9b model=nmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l149 lab=outn}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l150 lab=outp}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l152 lab=vss}
T {8 fins: latch near 1/4 of driver} 260 1130 0 0 0.15 0.15 {}
C {sym/pfet.sym} 600 900 0 0 {name=Np10b model=pmos_lvt l=40n nfin=10}
C {devices/lab_pin.sym} 620 870 0 0 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 580 900 0 0 {name=l154 lab=outn}
C {devices/lab_pin.sym} 620 930 0 0 {name=l155 lab=outp}
C {devices/lab_pin.sym} 620 900 0 0 {name=l156 lab=vdd}
T {10 fins: latch near 1/4 of driver} 660 930 0 0 0.15 0.15 {}
C {sym/nfet.sym} 600 1100 0 0 {name=Nn10b model=nmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 620 1070 0 0 {name=l157 lab=outp}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l158 lab=outn}
C {devices/lab_pin.sym} 620 1130 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 620 1100 0 0 {name=l160 lab=vss}
T {8 fins: latch near 1/4 of driver} 660 1130 0 0 0.15 0.15 {}
T {fixed load and band bank} 1600 760 0 0 0.3 0.3 {}
C {sym/cap.sym} 1600 900 0 0 {name=CFP value="\{12f*cap_scale\}"}
C {devices/lab_pin.sym} 1600 870 0 0 {name=l161 lab=outp}
C {devices/lab_pin.sym} 1600 930 0 0 {name=l162 lab=vss}
T {linear part of the node load} 1660 930 0 0 0.15 0.15 {}
C {sym/cap.sym} 1800 900 0 0 {name=CB0P value="\{5.2f*cap_scale\}"}
C {devices/lab_pin.sym} 1800 870 0 0 {name=l163 lab=outp}
C {devices/lab_pin.sym} 1800 930 0 0 {name=l164 lab=c0p}
T {0.15 C0, redundant steps} 1860 930 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1780 1130 0 0 {name=Nn11 model=nmos_lvt l=20n nfin=5}
C {devices/lab_pin.sym} 1800 1100 0 0 {name=l165 lab=c0p}
C {devices/lab_pin.sym} 1760 1130 0 0 {name=l166 lab=b0}
C {devices/lab_pin.sym} 1800 1160 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 1800 1130 0 0 {name=l168 lab=vss}
T {5 fins: Ron*C near 5 ps} 1840 1160 0 0 0.15 0.15 {}
C {sym/cap.sym} 2000 900 0 0 {name=CB1P value="\{6.1f*cap_scale\}"}
C {devices/lab_pin.sym} 2000 870 0 0 {name=l169 lab=outp}
C {devices/lab_pin.sym} 2000 930 0 0 {name=l170 lab=c1p}
T {0.17 C0, redundant steps} 2060 930 0 0 0.15 0.15 {}
C {sym/nfet.sym} 1980 1130 0 0 {name=Nn12 model=nmos_lvt l=20n nfin=6}
C {devices/lab_pin.sym} 2000 1100 0 0 {name=l171 lab=c1p}
C {devices/lab_pin.sym} 1960 1130 0 0 {name=l172 lab=b1}
C {devices/lab_pin.sym} 2000 1160 0 0 {name=l173 lab=vss}
C {devices/lab_pin.sym} 2000 1130 0 0 {name=l174 lab=vss}
T {6 fins: Ron*C near 5 ps} 2040 1160 0 0 0.15 0.15 {}
C {sym/cap.sym} 2200 900 0 0 {name=CB2P value="\{14.1f*cap_scale\}"}
C {devices/lab_pin.sym} 2200 870 0 0 {name=l175 lab=outp}
C {devices/lab_pin.sym} 2200 930 0 0 {name=l176 lab=c2p}
T {0.40 C0, redundant steps} 2260 930 0 0 0.15 0.15 {}
C {sym/nfet.sym} 2180 1130 0 0 {name=Nn13 model=nmos_lvt l=20n nfin=14}
C {devices/lab_pin.sym} 2200 1100 0 0 {name=l177 lab=c2p}
C {devices/lab_pin.sym} 2160 1130 0 0 {name=l178 lab=b2}
C {devices/lab_pin.sym} 2200 1160 0 0 {name=l179 lab=vss}
C {devices/lab_pin.sym} 2200 1130 0 0 {name=l180 lab=vss}
T {14 fins: Ron*C near 5 ps} 2240 1160 0 0 0.15 0.15 {}
C {sym/cap.sym} 2400 900 0 0 {name=CB3P value="\{32f*cap_scale\}"}
C {devices/lab_pin.sym} 2400 870 0 0 {name=l181 lab=outp}
C {devices/lab_pin.sym} 2400 930 0 0 {name=l182 lab=c3p}
T {0.91 C0, redundant steps} 2460 930 0 0 0.15 0.15 {}
C {sym/nfet.sym} 2380 1130 0 0 {name=Nn14 model=nmos_lvt l=20n nfin=32}
C {devices/lab_pin.sym} 2400 1100 0 0 {name=l183 lab=c3p}
C {devices/lab_pin.sym} 2360 1130 0 0 {name=l184 lab=b3}
C {devices/lab_pin.sym} 2400 1160 0 0 {name=l185 lab=vss}
C {devices/lab_pin.sym} 2400 1130 0 0 {name=l186 lab=vss}
T {32 fins: Ron*C near 5 ps} 2440 1160 0 0 0.15 0.15 {}
C {sym/cap.sym} 2600 900 0 0 {name=CFN value="\{12f*cap_scale\}"}
C {devices/lab_pin.sym} 2600 870 0 0 {name=l187 lab=outn}
C {devices/lab_pin.sym} 2600 930 0 0 {name=l188 lab=vss}
T {linear part of the node load} 2660 930 0 0 0.15 0.15 {}
C {sym/cap.sym} 2800 900 0 0 {name=CB0N value="\{5.2f*cap_scale\}"}
C {devices/lab_pin.sym} 2800 870 0 0 {name=l189 lab=outn}
C {devices/lab_pin.sym} 2800 930 0 0 {name=l190 lab=c0n}
T {0.15 C0, redundant steps} 2860 930 0 0 0.15 0.15 {}
C {sym/nfet.sym} 2780 1130 0 0 {name=Nn15 model=nmos_lvt l=20n nfin=5}
C {devices/lab_pin.sym} 2800 1100 0 0 {name=l191 lab=c0n}
C {devices/lab_pin.sym} 2760 1130 0 0 {name=l192 lab=b0}
C {devices/lab_pin.sym} 2800 1160 0 0 {name=l193 lab=vss}
C {devices/lab_pin.sym} 2800 1130 0 0 {name=l194 lab=vss}
T {5 fins: Ron*C near 5 ps} 2840 1160 0 0 0.15 0.15 {}
C {sym/cap.sym} 3000 900 0 0 {name=CB1N value="\{6.1f*cap_scale\}"}
C {devices/lab_pin.sym} 3000 870 0 0 {name=l195 lab=outn}
C {devices/lab_pin.sym} 3000 930 0 0 {name=l196 lab=c1n}
T {0.17 C0, redundant steps} 3060 930 0 0 0.15 0.15 {}
C {sym/nfet.sym} 2980 1130 0 0 {name=Nn16 model=nmos_lvt l=20n nfin=6}
C {devices/lab_pin.sym} 3000 1100 0 0 {name=l197 lab=c1n}
C {devices/lab_pin.sym} 2960 1130 0 0 {name=l198 lab=b1}
C {devices/lab_pin.sym} 3000 1160 0 0 {name=l199 lab=vss}
C {devices/lab_pin.sym} 3000 1130 0 0 {name=l200 lab=vss}
T {6 fins: Ron*C near 5 ps} 3040 1160 0 0 0.15 0.15 {}
C {sym/cap.sym} 3200 900 0 0 {name=CB2N value="\{14.1f*cap_scale\}"}
C {devices/lab_pin.sym} 3200 870 0 0 {name=l201 lab=outn}
C {devices/lab_pin.sym} 3200 930 0 0 {name=l202 lab=c2n}
T {0.40 C0, redundant steps} 3260 930 0 0 0.15 0.15 {}
C {sym/nfet.sym} 3180 1130 0 0 {name=Nn17 model=nmos_lvt l=20n nfin=14}
C {devices/lab_pin.sym} 3200 1100 0 0 {name=l203 lab=c2n}
C {devices/lab_pin.sym} 3160 1130 0 0 {name=l204 lab=b2}
C {devices/lab_pin.sym} 3200 1160 0 0 {name=l205 lab=vss}
C {devices/lab_pin.sym} 3200 1130 0 0 {name=l206 lab=vss}
T {14 fins: Ron*C near 5 ps} 3240 1160 0 0 0.15 0.15 {}
C {sym/cap.sym} 3400 900 0 0 {name=CB3N value="\{32f*cap_scale\}"}
C {devices/lab_pin.sym} 3400 870 0 0 {name=l207 lab=outn}
C {devices/lab_pin.sym} 3400 930 0 0 {name=l208 lab=c3n}
T {0.91 C0, redundant steps} 3460 930 0 0 0.15 0.15 {}
C {sym/nfet.sym} 3380 1130 0 0 {name=Nn18 model=nmos_lvt l=20n nfin=32}
C {devices/lab_pin.sym} 3400 1100 0 0 {name=l209 lab=c3n}
C {devices/lab_pin.sym} 3360 1130 0 0 {name=l210 lab=b3}
C {devices/lab_pin.sym} 3400 1160 0 0 {name=l211 lab=vss}
C {devices/lab_pin.sym} 3400 1130 0 0 {name=l212 lab=vss}
T {32 fins: Ron*C near 5 ps} 3440 1160 0 0 0.15 0.15 {}

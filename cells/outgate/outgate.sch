v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {outgate.sch  glitch-free clock gate, one phase} 0 -360 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -280 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} 0 -240 0 0 {name=p2 lab=en}
C {devices/opin.sym} 1200 -200 0 0 {name=p3 lab=gclk}
C {devices/iopin.sym} 1200 -160 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 1200 -120 0 0 {name=p5 lab=vss}
T {clock phases and enable input} 0 -100 0 0 0.3 0.3 {}
L 4 0 -60 1500 -60 {}
C {sym/nfet.sym} 0 150 0 0 {name=N1 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 120 0 0 {name=l1 lab=clkb}
C {devices/lab_pin.sym} -20 150 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 20 180 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 150 0 0 {name=l4 lab=vss}
T {2 fins: fast clkb closes latches} -40 195 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 0 0 0 {name=N2 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 20 30 0 0 {name=l7 lab=clkb}
C {devices/lab_pin.sym} 20 0 0 0 {name=l8 lab=vdd}
T {2 fins: fast clkb closes latches} -40 45 0 0 0.2 0.2 {}
C {sym/nfet.sym} 400 150 0 0 {name=N3 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 420 120 0 0 {name=l9 lab=clkd}
C {devices/lab_pin.sym} 380 150 0 0 {name=l10 lab=clkb}
C {devices/lab_pin.sym} 420 180 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 420 150 0 0 {name=l12 lab=vss}
T {1 fin: late clkd opens second latch} 360 195 0 0 0.2 0.2 {}
C {sym/pfet.sym} 400 0 0 0 {name=N4 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l14 lab=clkb}
C {devices/lab_pin.sym} 420 30 0 0 {name=l15 lab=clkd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l16 lab=vdd}
T {1 fin: late clkd opens second latch} 360 45 0 0 0.2 0.2 {}
C {sym/nfet.sym} 800 150 0 0 {name=N5 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 820 120 0 0 {name=l17 lab=enb}
C {devices/lab_pin.sym} 780 150 0 0 {name=l18 lab=en}
C {devices/lab_pin.sym} 820 180 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 820 150 0 0 {name=l20 lab=vss}
T {1 fin: light load on logic cell} 760 195 0 0 0.2 0.2 {}
C {sym/pfet.sym} 800 0 0 0 {name=N6 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l22 lab=en}
C {devices/lab_pin.sym} 820 30 0 0 {name=l23 lab=enb}
C {devices/lab_pin.sym} 820 0 0 0 {name=l24 lab=vdd}
T {1 fin: light load on logic cell} 760 45 0 0 0.2 0.2 {}
T {first latch, open while clk low} 0 500 0 0 0.3 0.3 {}
L 4 0 540 1500 540 {}
C {sym/nfet.sym} 0 750 0 0 {name=N7 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 720 0 0 {name=l25 lab=a}
C {devices/lab_pin.sym} -20 750 0 0 {name=l26 lab=clkb}
C {devices/lab_pin.sym} 20 780 0 0 {name=l27 lab=enb}
C {devices/lab_pin.sym} 20 750 0 0 {name=l28 lab=vss}
T {1 fin: pass gate, keeper clocked off} -40 795 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 600 0 0 {name=N8 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 570 0 0 {name=l29 lab=enb}
C {devices/lab_pin.sym} -20 600 0 0 {name=l30 lab=clk}
C {devices/lab_pin.sym} 20 630 0 0 {name=l31 lab=a}
C {devices/lab_pin.sym} 20 600 0 0 {name=l32 lab=vdd}
T {1 fin: pass gate, keeper clocked off} -40 645 0 0 0.2 0.2 {}
C {sym/nfet.sym} 400 750 0 0 {name=N9 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 420 720 0 0 {name=l33 lab=aq}
C {devices/lab_pin.sym} 380 750 0 0 {name=l34 lab=a}
C {devices/lab_pin.sym} 420 780 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 420 750 0 0 {name=l36 lab=vss}
T {1 fin: drives next pass gate only} 360 795 0 0 0.2 0.2 {}
C {sym/pfet.sym} 400 600 0 0 {name=N10 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 420 570 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 380 600 0 0 {name=l38 lab=a}
C {devices/lab_pin.sym} 420 630 0 0 {name=l39 lab=aq}
C {devices/lab_pin.sym} 420 600 0 0 {name=l40 lab=vdd}
T {1 fin: drives next pass gate only} 360 645 0 0 0.2 0.2 {}
C {sym/pfet.sym} 800 550 0 0 {name=N11 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 820 520 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 780 550 0 0 {name=l42 lab=aq}
C {devices/lab_pin.sym} 820 580 0 0 {name=l43 lab=kap}
C {devices/lab_pin.sym} 820 550 0 0 {name=l44 lab=vdd}
T {1 fin: minimum keeper} 760 595 0 0 0.2 0.2 {}
C {sym/pfet.sym} 800 700 0 0 {name=N12 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 820 670 0 0 {name=l45 lab=kap}
C {devices/lab_pin.sym} 780 700 0 0 {name=l46 lab=clkb}
C {devices/lab_pin.sym} 820 730 0 0 {name=l47 lab=a}
C {devices/lab_pin.sym} 820 700 0 0 {name=l48 lab=vdd}
T {1 fin: keeper off while open} 760 745 0 0 0.2 0.2 {}
C {sym/nfet.sym} 800 850 0 0 {name=N13 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 820 820 0 0 {name=l49 lab=a}
C {devices/lab_pin.sym} 780 850 0 0 {name=l50 lab=clk}
C {devices/lab_pin.sym} 820 880 0 0 {name=l51 lab=kan}
C {devices/lab_pin.sym} 820 850 0 0 {name=l52 lab=vss}
T {1 fin: keeper off while open} 760 895 0 0 0.2 0.2 {}
C {sym/nfet.sym} 800 1000 0 0 {name=N14 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 820 970 0 0 {name=l53 lab=kan}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l54 lab=aq}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l56 lab=vss}
T {1 fin: minimum keeper} 760 1045 0 0 0.2 0.2 {}
T {second latch, open while clk high} 0 1200 0 0 0.3 0.3 {}
L 4 0 1240 1500 1240 {}
C {sym/nfet.sym} 0 1450 0 0 {name=N15 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 1420 0 0 {name=l57 lab=m}
C {devices/lab_pin.sym} -20 1450 0 0 {name=l58 lab=clkd}
C {devices/lab_pin.sym} 20 1480 0 0 {name=l59 lab=aq}
C {devices/lab_pin.sym} 20 1450 0 0 {name=l60 lab=vss}
T {1 fin: pass gate, keeper clocked off} -40 1495 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 1300 0 0 {name=N16 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l61 lab=aq}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l62 lab=clkb}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l63 lab=m}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l64 lab=vdd}
T {1 fin: pass gate, keeper clocked off} -40 1345 0 0 0.2 0.2 {}
C {sym/nfet.sym} 400 1450 0 0 {name=N17 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 420 1420 0 0 {name=l65 lab=mq}
C {devices/lab_pin.sym} 380 1450 0 0 {name=l66 lab=m}
C {devices/lab_pin.sym} 420 1480 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 420 1450 0 0 {name=l68 lab=vss}
T {1 fin: drives next pass gate only} 360 1495 0 0 0.2 0.2 {}
C {sym/pfet.sym} 400 1300 0 0 {name=N18 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 420 1270 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l70 lab=m}
C {devices/lab_pin.sym} 420 1330 0 0 {name=l71 lab=mq}
C {devices/lab_pin.sym} 420 1300 0 0 {name=l72 lab=vdd}
T {1 fin: drives next pass gate only} 360 1345 0 0 0.2 0.2 {}
C {sym/pfet.sym} 800 1250 0 0 {name=N19 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 820 1220 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 780 1250 0 0 {name=l74 lab=mq}
C {devices/lab_pin.sym} 820 1280 0 0 {name=l75 lab=kmp}
C {devices/lab_pin.sym} 820 1250 0 0 {name=l76 lab=vdd}
T {1 fin: minimum keeper} 760 1295 0 0 0.2 0.2 {}
C {sym/pfet.sym} 800 1400 0 0 {name=N20 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 820 1370 0 0 {name=l77 lab=kmp}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l78 lab=clkd}
C {devices/lab_pin.sym} 820 1430 0 0 {name=l79 lab=m}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l80 lab=vdd}
T {1 fin: keeper off while open} 760 1445 0 0 0.2 0.2 {}
C {sym/nfet.sym} 800 1550 0 0 {name=N21 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 820 1520 0 0 {name=l81 lab=m}
C {devices/lab_pin.sym} 780 1550 0 0 {name=l82 lab=clkb}
C {devices/lab_pin.sym} 820 1580 0 0 {name=l83 lab=kmn}
C {devices/lab_pin.sym} 820 1550 0 0 {name=l84 lab=vss}
T {1 fin: keeper off while open} 760 1595 0 0 0.2 0.2 {}
C {sym/nfet.sym} 800 1700 0 0 {name=N22 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 820 1670 0 0 {name=l85 lab=kmn}
C {devices/lab_pin.sym} 780 1700 0 0 {name=l86 lab=mq}
C {devices/lab_pin.sym} 820 1730 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 820 1700 0 0 {name=l88 lab=vss}
T {1 fin: minimum keeper} 760 1745 0 0 0.2 0.2 {}
T {third latch, open while clk low} 0 1900 0 0 0.3 0.3 {}
L 4 0 1940 1500 1940 {}
C {sym/nfet.sym} 0 2150 0 0 {name=N23 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 2120 0 0 {name=l89 lab=s}
C {devices/lab_pin.sym} -20 2150 0 0 {name=l90 lab=clkb}
C {devices/lab_pin.sym} 20 2180 0 0 {name=l91 lab=mq}
C {devices/lab_pin.sym} 20 2150 0 0 {name=l92 lab=vss}
T {1 fin: pass gate, keeper clocked off} -40 2195 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 2000 0 0 {name=N24 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 1970 0 0 {name=l93 lab=mq}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l94 lab=clk}
C {devices/lab_pin.sym} 20 2030 0 0 {name=l95 lab=s}
C {devices/lab_pin.sym} 20 2000 0 0 {name=l96 lab=vdd}
T {1 fin: pass gate, keeper clocked off} -40 2045 0 0 0.2 0.2 {}
C {sym/nfet.sym} 400 2150 0 0 {name=N25 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 2120 0 0 {name=l97 lab=ens}
C {devices/lab_pin.sym} 380 2150 0 0 {name=l98 lab=s}
C {devices/lab_pin.sym} 420 2180 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 420 2150 0 0 {name=l100 lab=vss}
T {2 fins: drives four NAND gates} 360 2195 0 0 0.2 0.2 {}
C {sym/pfet.sym} 400 2000 0 0 {name=N26 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 1970 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 380 2000 0 0 {name=l102 lab=s}
C {devices/lab_pin.sym} 420 2030 0 0 {name=l103 lab=ens}
C {devices/lab_pin.sym} 420 2000 0 0 {name=l104 lab=vdd}
T {2 fins: drives four NAND gates} 360 2045 0 0 0.2 0.2 {}
C {sym/pfet.sym} 800 1950 0 0 {name=N27 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 820 1920 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 780 1950 0 0 {name=l106 lab=ens}
C {devices/lab_pin.sym} 820 1980 0 0 {name=l107 lab=ksp}
C {devices/lab_pin.sym} 820 1950 0 0 {name=l108 lab=vdd}
T {1 fin: minimum keeper} 760 1995 0 0 0.2 0.2 {}
C {sym/pfet.sym} 800 2100 0 0 {name=N28 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 820 2070 0 0 {name=l109 lab=ksp}
C {devices/lab_pin.sym} 780 2100 0 0 {name=l110 lab=clkb}
C {devices/lab_pin.sym} 820 2130 0 0 {name=l111 lab=s}
C {devices/lab_pin.sym} 820 2100 0 0 {name=l112 lab=vdd}
T {1 fin: keeper off while open} 760 2145 0 0 0.2 0.2 {}
C {sym/nfet.sym} 800 2250 0 0 {name=N29 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 820 2220 0 0 {name=l113 lab=s}
C {devices/lab_pin.sym} 780 2250 0 0 {name=l114 lab=clk}
C {devices/lab_pin.sym} 820 2280 0 0 {name=l115 lab=ksn}
C {devices/lab_pin.sym} 820 2250 0 0 {name=l116 lab=vss}
T {1 fin: keeper off while open} 760 2295 0 0 0.2 0.2 {}
C {sym/nfet.sym} 800 2400 0 0 {name=N30 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 820 2370 0 0 {name=l117 lab=ksn}
C {devices/lab_pin.sym} 780 2400 0 0 {name=l118 lab=ens}
C {devices/lab_pin.sym} 820 2430 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 820 2400 0 0 {name=l120 lab=vss}
T {1 fin: minimum keeper} 760 2445 0 0 0.2 0.2 {}
T {output AND, repeated units} 0 2600 0 0 0.3 0.3 {}
L 4 0 2640 1500 2640 {}
C {sym/nfet.sym} 0 2850 0 0 {name=N31a model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 20 2820 0 0 {name=l121 lab=gb}
C {devices/lab_pin.sym} -20 2850 0 0 {name=l122 lab=clk}
C {devices/lab_pin.sym} 20 2880 0 0 {name=l123 lab=mid}
C {devices/lab_pin.sym} 20 2850 0 0 {name=l124 lab=vss}
T {3 fins: stack matches rise to fall delay} -40 2895 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 3000 0 0 {name=N32a model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 20 2970 0 0 {name=l125 lab=mid}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l126 lab=ens}
C {devices/lab_pin.sym} 20 3030 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 20 3000 0 0 {name=l128 lab=vss}
T {3 fins: stack, static while enabled} -40 3045 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 2700 0 0 {name=N33a model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 2670 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l130 lab=clk}
C {devices/lab_pin.sym} 20 2730 0 0 {name=l131 lab=gb}
C {devices/lab_pin.sym} 20 2700 0 0 {name=l132 lab=vdd}
T {2 fins: sets gclk fall delay} -40 2745 0 0 0.2 0.2 {}
C {sym/pfet.sym} 400 2700 0 0 {name=N34a model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 420 2670 0 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 380 2700 0 0 {name=l134 lab=ens}
C {devices/lab_pin.sym} 420 2730 0 0 {name=l135 lab=gb}
C {devices/lab_pin.sym} 420 2700 0 0 {name=l136 lab=vdd}
T {1 fin: holds gb high when gated} 360 2745 0 0 0.2 0.2 {}
C {sym/nfet.sym} 800 2850 0 0 {name=N31b model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 820 2820 0 0 {name=l137 lab=gb}
C {devices/lab_pin.sym} 780 2850 0 0 {name=l138 lab=clk}
C {devices/lab_pin.sym} 820 2880 0 0 {name=l139 lab=mid}
C {devices/lab_pin.sym} 820 2850 0 0 {name=l140 lab=vss}
T {3 fins: stack matches rise to fall delay} 760 2895 0 0 0.2 0.2 {}
C {sym/nfet.sym} 800 3000 0 0 {name=N32b model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 820 2970 0 0 {name=l141 lab=mid}
C {devices/lab_pin.sym} 780 3000 0 0 {name=l142 lab=ens}
C {devices/lab_pin.sym} 820 3030 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 820 3000 0 0 {name=l144 lab=vss}
T {3 fins: stack, static while enabled} 760 3045 0 0 0.2 0.2 {}
C {sym/pfet.sym} 800 2700 0 0 {name=N33b model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 820 2670 0 0 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 780 2700 0 0 {name=l146 lab=clk}
C {devices/lab_pin.sym} 820 2730 0 0 {name=l147 lab=gb}
C {devices/lab_pin.sym} 820 2700 0 0 {name=l148 lab=vdd}
T {2 fins: sets gclk fall delay} 760 2745 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 2700 0 0 {name=N34b model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1220 2670 0 0 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 1180 2700 0 0 {name=l150 lab=ens}
C {devices/lab_pin.sym} 1220 2730 0 0 {name=l151 lab=gb}
C {devices/lab_pin.sym} 1220 2700 0 0 {name=l152 lab=vdd}
T {1 fin: holds gb high when gated} 1160 2745 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1600 2850 0 0 {name=N35a model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1620 2820 0 0 {name=l153 lab=gclk}
C {devices/lab_pin.sym} 1580 2850 0 0 {name=l154 lab=gb}
C {devices/lab_pin.sym} 1620 2880 0 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 1620 2850 0 0 {name=l156 lab=vss}
T {2 fins: two units drive outbuf input} 1560 2895 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1600 2700 0 0 {name=N36a model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1620 2670 0 0 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 1580 2700 0 0 {name=l158 lab=gb}
C {devices/lab_pin.sym} 1620 2730 0 0 {name=l159 lab=gclk}
C {devices/lab_pin.sym} 1620 2700 0 0 {name=l160 lab=vdd}
T {2 fins: two units drive outbuf input} 1560 2745 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2000 2850 0 0 {name=N35b model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2020 2820 0 0 {name=l161 lab=gclk}
C {devices/lab_pin.sym} 1980 2850 0 0 {name=l162 lab=gb}
C {devices/lab_pin.sym} 2020 2880 0 0 {name=l163 lab=vss}
C {devices/lab_pin.sym} 2020 2850 0 0 {name=l164 lab=vss}
T {2 fins: two units drive outbuf input} 1960 2895 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2000 2700 0 0 {name=N36b model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2020 2670 0 0 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 1980 2700 0 0 {name=l166 lab=gb}
C {devices/lab_pin.sym} 2020 2730 0 0 {name=l167 lab=gclk}
C {devices/lab_pin.sym} 2020 2700 0 0 {name=l168 lab=vdd}
T {2 fins: two units drive outbuf input} 1960 2745 0 0 0.2 0.2 {}

v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lockdet.sch  phase-window lock detector} 0 -300 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -200 0 0 {name=p1 lab=up}
C {devices/ipin.sym} 150 -200 0 0 {name=p2 lab=dn}
C {devices/ipin.sym} 300 -200 0 0 {name=p3 lab=ref}
C {devices/ipin.sym} 450 -200 0 0 {name=p4 lab=clear}
C {devices/opin.sym} 600 -200 0 0 {name=p5 lab=slip}
C {devices/iopin.sym} 750 -200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 900 -200 0 0 {name=p7 lab=vss}
T {window delay of UP: NAND2, three inverters and NOR2 as in the pfd reset path, 3 fins, so W follows tau; NPU6 restores the sense} 40 0 0 0 0.25 0.25 {}
C {sym/pfet.sym} 100 100 0 0 {name=NPU1A model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 120 70 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 80 100 0 0 {name=l2 lab=up}
C {devices/lab_pin.sym} 120 130 0 0 {name=l3 lab=wu1}
C {devices/lab_pin.sym} 120 100 2 0 {name=l4 lab=vdd}
C {sym/pfet.sym} 250 100 0 0 {name=NPU1B model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 270 70 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 230 100 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 270 130 0 0 {name=l7 lab=wu1}
C {devices/lab_pin.sym} 270 100 2 0 {name=l8 lab=vdd}
C {sym/nfet.sym} 100 250 0 0 {name=NNU1A model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 120 220 0 0 {name=l9 lab=wu1}
C {devices/lab_pin.sym} 80 250 0 0 {name=l10 lab=up}
C {devices/lab_pin.sym} 120 280 0 0 {name=l11 lab=mu1}
C {devices/lab_pin.sym} 120 250 2 0 {name=l12 lab=vss}
C {sym/nfet.sym} 250 250 0 0 {name=NNU1B model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 270 220 0 0 {name=l13 lab=mu1}
C {devices/lab_pin.sym} 230 250 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 270 280 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 270 250 2 0 {name=l16 lab=vss}
C {sym/pfet.sym} 400 100 0 0 {name=NPU2 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 420 70 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 380 100 0 0 {name=l18 lab=wu1}
C {devices/lab_pin.sym} 420 130 0 0 {name=l19 lab=wu2}
C {devices/lab_pin.sym} 420 100 2 0 {name=l20 lab=vdd}
C {sym/nfet.sym} 400 250 0 0 {name=NNU2 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 420 220 0 0 {name=l21 lab=wu2}
C {devices/lab_pin.sym} 380 250 0 0 {name=l22 lab=wu1}
C {devices/lab_pin.sym} 420 280 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 420 250 2 0 {name=l24 lab=vss}
C {sym/pfet.sym} 550 100 0 0 {name=NPU3 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 570 70 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 530 100 0 0 {name=l26 lab=wu2}
C {devices/lab_pin.sym} 570 130 0 0 {name=l27 lab=wu3}
C {devices/lab_pin.sym} 570 100 2 0 {name=l28 lab=vdd}
C {sym/nfet.sym} 550 250 0 0 {name=NNU3 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 570 220 0 0 {name=l29 lab=wu3}
C {devices/lab_pin.sym} 530 250 0 0 {name=l30 lab=wu2}
C {devices/lab_pin.sym} 570 280 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 570 250 2 0 {name=l32 lab=vss}
C {sym/pfet.sym} 700 100 0 0 {name=NPU4 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 720 70 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 680 100 0 0 {name=l34 lab=wu3}
C {devices/lab_pin.sym} 720 130 0 0 {name=l35 lab=wu4}
C {devices/lab_pin.sym} 720 100 2 0 {name=l36 lab=vdd}
C {sym/nfet.sym} 700 250 0 0 {name=NNU4 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 720 220 0 0 {name=l37 lab=wu4}
C {devices/lab_pin.sym} 680 250 0 0 {name=l38 lab=wu3}
C {devices/lab_pin.sym} 720 280 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 720 250 2 0 {name=l40 lab=vss}
C {sym/pfet.sym} 850 100 0 0 {name=NPU5A model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 870 70 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 830 100 0 0 {name=l42 lab=wu4}
C {devices/lab_pin.sym} 870 130 0 0 {name=l43 lab=mu5}
C {devices/lab_pin.sym} 870 100 2 0 {name=l44 lab=vdd}
C {sym/pfet.sym} 1000 100 0 0 {name=NPU5B model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l45 lab=mu5}
C {devices/lab_pin.sym} 980 100 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l47 lab=wu5}
C {devices/lab_pin.sym} 1020 100 2 0 {name=l48 lab=vdd}
C {sym/nfet.sym} 850 250 0 0 {name=NNU5A model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 870 220 0 0 {name=l49 lab=wu5}
C {devices/lab_pin.sym} 830 250 0 0 {name=l50 lab=wu4}
C {devices/lab_pin.sym} 870 280 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 870 250 2 0 {name=l52 lab=vss}
C {sym/nfet.sym} 1000 250 0 0 {name=NNU5B model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l53 lab=wu5}
C {devices/lab_pin.sym} 980 250 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1020 280 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1020 250 2 0 {name=l56 lab=vss}
C {sym/pfet.sym} 1150 100 0 0 {name=NPU6 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1170 70 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1130 100 0 0 {name=l58 lab=wu5}
C {devices/lab_pin.sym} 1170 130 0 0 {name=l59 lab=upd}
C {devices/lab_pin.sym} 1170 100 2 0 {name=l60 lab=vdd}
C {sym/nfet.sym} 1150 250 0 0 {name=NNU6 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1170 220 0 0 {name=l61 lab=upd}
C {devices/lab_pin.sym} 1130 250 0 0 {name=l62 lab=wu5}
C {devices/lab_pin.sym} 1170 280 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1170 250 2 0 {name=l64 lab=vss}
T {window delay of DN, the same} 40 400 0 0 0.25 0.25 {}
C {sym/pfet.sym} 100 500 0 0 {name=NPD1A model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 120 470 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 80 500 0 0 {name=l66 lab=dn}
C {devices/lab_pin.sym} 120 530 0 0 {name=l67 lab=wd1}
C {devices/lab_pin.sym} 120 500 2 0 {name=l68 lab=vdd}
C {sym/pfet.sym} 250 500 0 0 {name=NPD1B model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 270 470 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 230 500 0 0 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 270 530 0 0 {name=l71 lab=wd1}
C {devices/lab_pin.sym} 270 500 2 0 {name=l72 lab=vdd}
C {sym/nfet.sym} 100 650 0 0 {name=NND1A model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 120 620 0 0 {name=l73 lab=wd1}
C {devices/lab_pin.sym} 80 650 0 0 {name=l74 lab=dn}
C {devices/lab_pin.sym} 120 680 0 0 {name=l75 lab=md1}
C {devices/lab_pin.sym} 120 650 2 0 {name=l76 lab=vss}
C {sym/nfet.sym} 250 650 0 0 {name=NND1B model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 270 620 0 0 {name=l77 lab=md1}
C {devices/lab_pin.sym} 230 650 0 0 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 270 680 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 270 650 2 0 {name=l80 lab=vss}
C {sym/pfet.sym} 400 500 0 0 {name=NPD2 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 420 470 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 380 500 0 0 {name=l82 lab=wd1}
C {devices/lab_pin.sym} 420 530 0 0 {name=l83 lab=wd2}
C {devices/lab_pin.sym} 420 500 2 0 {name=l84 lab=vdd}
C {sym/nfet.sym} 400 650 0 0 {name=NND2 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 420 620 0 0 {name=l85 lab=wd2}
C {devices/lab_pin.sym} 380 650 0 0 {name=l86 lab=wd1}
C {devices/lab_pin.sym} 420 680 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 420 650 2 0 {name=l88 lab=vss}
C {sym/pfet.sym} 550 500 0 0 {name=NPD3 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 570 470 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 530 500 0 0 {name=l90 lab=wd2}
C {devices/lab_pin.sym} 570 530 0 0 {name=l91 lab=wd3}
C {devices/lab_pin.sym} 570 500 2 0 {name=l92 lab=vdd}
C {sym/nfet.sym} 550 650 0 0 {name=NND3 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 570 620 0 0 {name=l93 lab=wd3}
C {devices/lab_pin.sym} 530 650 0 0 {name=l94 lab=wd2}
C {devices/lab_pin.sym} 570 680 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 570 650 2 0 {name=l96 lab=vss}
C {sym/pfet.sym} 700 500 0 0 {name=NPD4 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 720 470 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 680 500 0 0 {name=l98 lab=wd3}
C {devices/lab_pin.sym} 720 530 0 0 {name=l99 lab=wd4}
C {devices/lab_pin.sym} 720 500 2 0 {name=l100 lab=vdd}
C {sym/nfet.sym} 700 650 0 0 {name=NND4 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 720 620 0 0 {name=l101 lab=wd4}
C {devices/lab_pin.sym} 680 650 0 0 {name=l102 lab=wd3}
C {devices/lab_pin.sym} 720 680 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 720 650 2 0 {name=l104 lab=vss}
C {sym/pfet.sym} 850 500 0 0 {name=NPD5A model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 870 470 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 830 500 0 0 {name=l106 lab=wd4}
C {devices/lab_pin.sym} 870 530 0 0 {name=l107 lab=md5}
C {devices/lab_pin.sym} 870 500 2 0 {name=l108 lab=vdd}
C {sym/pfet.sym} 1000 500 0 0 {name=NPD5B model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1020 470 0 0 {name=l109 lab=md5}
C {devices/lab_pin.sym} 980 500 0 0 {name=l110 lab=vss}
C {devices/lab_pin.sym} 1020 530 0 0 {name=l111 lab=wd5}
C {devices/lab_pin.sym} 1020 500 2 0 {name=l112 lab=vdd}
C {sym/nfet.sym} 850 650 0 0 {name=NND5A model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 870 620 0 0 {name=l113 lab=wd5}
C {devices/lab_pin.sym} 830 650 0 0 {name=l114 lab=wd4}
C {devices/lab_pin.sym} 870 680 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 870 650 2 0 {name=l116 lab=vss}
C {sym/nfet.sym} 1000 650 0 0 {name=NND5B model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1020 620 0 0 {name=l117 lab=wd5}
C {devices/lab_pin.sym} 980 650 0 0 {name=l118 lab=vss}
C {devices/lab_pin.sym} 1020 680 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1020 650 2 0 {name=l120 lab=vss}
C {sym/pfet.sym} 1150 500 0 0 {name=NPD6 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1170 470 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 1130 500 0 0 {name=l122 lab=wd5}
C {devices/lab_pin.sym} 1170 530 0 0 {name=l123 lab=dnd}
C {devices/lab_pin.sym} 1170 500 2 0 {name=l124 lab=vdd}
C {sym/nfet.sym} 1150 650 0 0 {name=NND6 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1170 620 0 0 {name=l125 lab=dnd}
C {devices/lab_pin.sym} 1130 650 0 0 {name=l126 lab=wd5}
C {devices/lab_pin.sym} 1170 680 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1170 650 2 0 {name=l128 lab=vss}
T {long-pulse gates: long_up_n is low while UP has been high for the window and DN is still low} 1300 0 0 0 0.25 0.25 {}
C {sym/pfet.sym} 1350 100 0 0 {name=NPG1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1370 70 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 1330 100 0 0 {name=l130 lab=upd}
C {devices/lab_pin.sym} 1370 130 0 0 {name=l131 lab=long_up_n}
C {devices/lab_pin.sym} 1370 100 2 0 {name=l132 lab=vdd}
C {sym/pfet.sym} 1500 100 0 0 {name=NPG2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1520 70 0 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l134 lab=up}
C {devices/lab_pin.sym} 1520 130 0 0 {name=l135 lab=long_up_n}
C {devices/lab_pin.sym} 1520 100 2 0 {name=l136 lab=vdd}
C {sym/pfet.sym} 1650 100 0 0 {name=NPG3 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1670 70 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 1630 100 0 0 {name=l138 lab=wd1}
C {devices/lab_pin.sym} 1670 130 0 0 {name=l139 lab=long_up_n}
C {devices/lab_pin.sym} 1670 100 2 0 {name=l140 lab=vdd}
C {sym/nfet.sym} 1350 250 0 0 {name=NNG1 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1370 220 0 0 {name=l141 lab=long_up_n}
C {devices/lab_pin.sym} 1330 250 0 0 {name=l142 lab=upd}
C {devices/lab_pin.sym} 1370 280 0 0 {name=l143 lab=mg1}
C {devices/lab_pin.sym} 1370 250 2 0 {name=l144 lab=vss}
C {sym/nfet.sym} 1500 250 0 0 {name=NNG2 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1520 220 0 0 {name=l145 lab=mg1}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l146 lab=up}
C {devices/lab_pin.sym} 1520 280 0 0 {name=l147 lab=mg2}
C {devices/lab_pin.sym} 1520 250 2 0 {name=l148 lab=vss}
C {sym/nfet.sym} 1650 250 0 0 {name=NNG3 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1670 220 0 0 {name=l149 lab=mg2}
C {devices/lab_pin.sym} 1630 250 0 0 {name=l150 lab=wd1}
C {devices/lab_pin.sym} 1670 280 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 1670 250 2 0 {name=l152 lab=vss}
C {sym/pfet.sym} 1350 500 0 0 {name=NPH1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1370 470 0 0 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 1330 500 0 0 {name=l154 lab=dnd}
C {devices/lab_pin.sym} 1370 530 0 0 {name=l155 lab=long_dn_n}
C {devices/lab_pin.sym} 1370 500 2 0 {name=l156 lab=vdd}
C {sym/pfet.sym} 1500 500 0 0 {name=NPH2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1520 470 0 0 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l158 lab=dn}
C {devices/lab_pin.sym} 1520 530 0 0 {name=l159 lab=long_dn_n}
C {devices/lab_pin.sym} 1520 500 2 0 {name=l160 lab=vdd}
C {sym/pfet.sym} 1650 500 0 0 {name=NPH3 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1670 470 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 1630 500 0 0 {name=l162 lab=wu1}
C {devices/lab_pin.sym} 1670 530 0 0 {name=l163 lab=long_dn_n}
C {devices/lab_pin.sym} 1670 500 2 0 {name=l164 lab=vdd}
C {sym/nfet.sym} 1350 650 0 0 {name=NNH1 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1370 620 0 0 {name=l165 lab=long_dn_n}
C {devices/lab_pin.sym} 1330 650 0 0 {name=l166 lab=dnd}
C {devices/lab_pin.sym} 1370 680 0 0 {name=l167 lab=mh1}
C {devices/lab_pin.sym} 1370 650 2 0 {name=l168 lab=vss}
C {sym/nfet.sym} 1500 650 0 0 {name=NNH2 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1520 620 0 0 {name=l169 lab=mh1}
C {devices/lab_pin.sym} 1480 650 0 0 {name=l170 lab=dn}
C {devices/lab_pin.sym} 1520 680 0 0 {name=l171 lab=mh2}
C {devices/lab_pin.sym} 1520 650 2 0 {name=l172 lab=vss}
C {sym/nfet.sym} 1650 650 0 0 {name=NNH3 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1670 620 0 0 {name=l173 lab=mh2}
C {devices/lab_pin.sym} 1630 650 0 0 {name=l174 lab=wu1}
C {devices/lab_pin.sym} 1670 680 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 1670 650 2 0 {name=l176 lab=vss}
T {reference chain: rpulse_n is low from the third to the sixth stage after ref falls, once the first latch has closed; stages four to six at 60n widen it to about 40 ps} 40 800 0 0 0.25 0.25 {}
C {sym/pfet.sym} 100 900 0 0 {name=NPR1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 120 870 0 0 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 80 900 0 0 {name=l178 lab=ref}
C {devices/lab_pin.sym} 120 930 0 0 {name=l179 lab=r1}
C {devices/lab_pin.sym} 120 900 2 0 {name=l180 lab=vdd}
C {sym/nfet.sym} 100 1050 0 0 {name=NNR1 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 120 1020 0 0 {name=l181 lab=r1}
C {devices/lab_pin.sym} 80 1050 0 0 {name=l182 lab=ref}
C {devices/lab_pin.sym} 120 1080 0 0 {name=l183 lab=vss}
C {devices/lab_pin.sym} 120 1050 2 0 {name=l184 lab=vss}
C {sym/pfet.sym} 250 900 0 0 {name=NPR2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 270 870 0 0 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 230 900 0 0 {name=l186 lab=r1}
C {devices/lab_pin.sym} 270 930 0 0 {name=l187 lab=r2}
C {devices/lab_pin.sym} 270 900 2 0 {name=l188 lab=vdd}
C {sym/nfet.sym} 250 1050 0 0 {name=NNR2 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 270 1020 0 0 {name=l189 lab=r2}
C {devices/lab_pin.sym} 230 1050 0 0 {name=l190 lab=r1}
C {devices/lab_pin.sym} 270 1080 0 0 {name=l191 lab=vss}
C {devices/lab_pin.sym} 270 1050 2 0 {name=l192 lab=vss}
C {sym/pfet.sym} 400 900 0 0 {name=NPR3 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 420 870 0 0 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 380 900 0 0 {name=l194 lab=r2}
C {devices/lab_pin.sym} 420 930 0 0 {name=l195 lab=r3}
C {devices/lab_pin.sym} 420 900 2 0 {name=l196 lab=vdd}
C {sym/nfet.sym} 400 1050 0 0 {name=NNR3 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 420 1020 0 0 {name=l197 lab=r3}
C {devices/lab_pin.sym} 380 1050 0 0 {name=l198 lab=r2}
C {devices/lab_pin.sym} 420 1080 0 0 {name=l199 lab=vss}
C {devices/lab_pin.sym} 420 1050 2 0 {name=l200 lab=vss}
C {sym/pfet.sym} 550 900 0 0 {name=NPR4 model=pmos_lvt l=60n nfin=1}
C {devices/lab_pin.sym} 570 870 0 0 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 530 900 0 0 {name=l202 lab=r3}
C {devices/lab_pin.sym} 570 930 0 0 {name=l203 lab=r4}
C {devices/lab_pin.sym} 570 900 2 0 {name=l204 lab=vdd}
C {sym/nfet.sym} 550 1050 0 0 {name=NNR4 model=nmos_lvt l=60n nfin=1}
C {devices/lab_pin.sym} 570 1020 0 0 {name=l205 lab=r4}
C {devices/lab_pin.sym} 530 1050 0 0 {name=l206 lab=r3}
C {devices/lab_pin.sym} 570 1080 0 0 {name=l207 lab=vss}
C {devices/lab_pin.sym} 570 1050 2 0 {name=l208 lab=vss}
C {sym/pfet.sym} 700 900 0 0 {name=NPR5 model=pmos_lvt l=60n nfin=1}
C {devices/lab_pin.sym} 720 870 0 0 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 680 900 0 0 {name=l210 lab=r4}
C {devices/lab_pin.sym} 720 930 0 0 {name=l211 lab=r5}
C {devices/lab_pin.sym} 720 900 2 0 {name=l212 lab=vdd}
C {sym/nfet.sym} 700 1050 0 0 {name=NNR5 model=nmos_lvt l=60n nfin=1}
C {devices/lab_pin.sym} 720 1020 0 0 {name=l213 lab=r5}
C {devices/lab_pin.sym} 680 1050 0 0 {name=l214 lab=r4}
C {devices/lab_pin.sym} 720 1080 0 0 {name=l215 lab=vss}
C {devices/lab_pin.sym} 720 1050 2 0 {name=l216 lab=vss}
C {sym/pfet.sym} 850 900 0 0 {name=NPR6 model=pmos_lvt l=60n nfin=1}
C {devices/lab_pin.sym} 870 870 0 0 {name=l217 lab=vdd}
C {devices/lab_pin.sym} 830 900 0 0 {name=l218 lab=r5}
C {devices/lab_pin.sym} 870 930 0 0 {name=l219 lab=r6}
C {devices/lab_pin.sym} 870 900 2 0 {name=l220 lab=vdd}
C {sym/nfet.sym} 850 1050 0 0 {name=NNR6 model=nmos_lvt l=60n nfin=1}
C {devices/lab_pin.sym} 870 1020 0 0 {name=l221 lab=r6}
C {devices/lab_pin.sym} 830 1050 0 0 {name=l222 lab=r5}
C {devices/lab_pin.sym} 870 1080 0 0 {name=l223 lab=vss}
C {devices/lab_pin.sym} 870 1050 2 0 {name=l224 lab=vss}
C {sym/pfet.sym} 1000 900 0 0 {name=NPR7 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1020 870 0 0 {name=l225 lab=mp1}
C {devices/lab_pin.sym} 980 900 0 0 {name=l226 lab=r3}
C {devices/lab_pin.sym} 1020 930 0 0 {name=l227 lab=rpulse_n}
C {devices/lab_pin.sym} 1020 900 2 0 {name=l228 lab=vdd}
C {sym/pfet.sym} 1150 900 0 0 {name=NPR8 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1170 870 0 0 {name=l229 lab=mp1}
C {devices/lab_pin.sym} 1130 900 0 0 {name=l230 lab=r6}
C {devices/lab_pin.sym} 1170 930 0 0 {name=l231 lab=rpulse_n}
C {devices/lab_pin.sym} 1170 900 2 0 {name=l232 lab=vdd}
C {sym/nfet.sym} 1000 1050 0 0 {name=NNR7 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1020 1020 0 0 {name=l233 lab=rpulse_n}
C {devices/lab_pin.sym} 980 1050 0 0 {name=l234 lab=r3}
C {devices/lab_pin.sym} 1020 1080 0 0 {name=l235 lab=mr1}
C {devices/lab_pin.sym} 1020 1050 2 0 {name=l236 lab=vss}
C {sym/nfet.sym} 1150 1050 0 0 {name=NNR8 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1170 1020 0 0 {name=l237 lab=mr1}
C {devices/lab_pin.sym} 1130 1050 0 0 {name=l238 lab=r6}
C {devices/lab_pin.sym} 1170 1080 0 0 {name=l239 lab=vss}
C {devices/lab_pin.sym} 1170 1050 2 0 {name=l240 lab=vss}
C {sym/pfet.sym} 1300 900 0 0 {name=NPC1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1320 870 0 0 {name=l241 lab=vdd}
C {devices/lab_pin.sym} 1280 900 0 0 {name=l242 lab=clear}
C {devices/lab_pin.sym} 1320 930 0 0 {name=l243 lab=clear_n}
C {devices/lab_pin.sym} 1320 900 2 0 {name=l244 lab=vdd}
C {sym/nfet.sym} 1300 1050 0 0 {name=NNC1 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1320 1020 0 0 {name=l245 lab=clear_n}
C {devices/lab_pin.sym} 1280 1050 0 0 {name=l246 lab=clear}
C {devices/lab_pin.sym} 1320 1080 0 0 {name=l247 lab=vss}
C {devices/lab_pin.sym} 1320 1050 2 0 {name=l248 lab=vss}
T {clear holds rpulse_n low, and NPF1 and NPF2 hold both verdict latches at bad,} 1400 800 0 0 0.25 0.25 {}
T {so that every latch has one state at the operating point} 1400 830 0 0 0.25 0.25 {}
C {sym/pfet.sym} 1450 900 0 0 {name=NPR9 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1470 870 0 0 {name=l497 lab=vdd}
C {devices/lab_pin.sym} 1430 900 0 0 {name=l498 lab=clear}
C {devices/lab_pin.sym} 1470 930 0 0 {name=l499 lab=mp1}
C {devices/lab_pin.sym} 1470 900 2 0 {name=l500 lab=vdd}
C {sym/nfet.sym} 1450 1050 0 0 {name=NNR9 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1470 1020 0 0 {name=l501 lab=rpulse_n}
C {devices/lab_pin.sym} 1430 1050 0 0 {name=l502 lab=clear}
C {devices/lab_pin.sym} 1470 1080 0 0 {name=l503 lab=vss}
C {devices/lab_pin.sym} 1470 1050 2 0 {name=l504 lab=vss}
C {sym/pfet.sym} 1600 900 0 0 {name=NPF1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l505 lab=vdd}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l506 lab=clear_n}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l507 lab=sa}
C {devices/lab_pin.sym} 1620 900 2 0 {name=l508 lab=vdd}
C {sym/pfet.sym} 1750 900 0 0 {name=NPF2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1770 870 0 0 {name=l509 lab=vdd}
C {devices/lab_pin.sym} 1730 900 0 0 {name=l510 lab=clear_n}
C {devices/lab_pin.sym} 1770 930 0 0 {name=l511 lab=sc}
C {devices/lab_pin.sym} 1770 900 2 0 {name=l512 lab=vdd}
T {error latch: set by either long pulse or by clear, reset by rpulse_n} 40 1200 0 0 0.25 0.25 {}
C {sym/pfet.sym} 100 1300 0 0 {name=NPE1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 120 1270 0 0 {name=l249 lab=vdd}
C {devices/lab_pin.sym} 80 1300 0 0 {name=l250 lab=long_up_n}
C {devices/lab_pin.sym} 120 1330 0 0 {name=l251 lab=err}
C {devices/lab_pin.sym} 120 1300 2 0 {name=l252 lab=vdd}
C {sym/pfet.sym} 250 1300 0 0 {name=NPE2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 270 1270 0 0 {name=l253 lab=vdd}
C {devices/lab_pin.sym} 230 1300 0 0 {name=l254 lab=long_dn_n}
C {devices/lab_pin.sym} 270 1330 0 0 {name=l255 lab=err}
C {devices/lab_pin.sym} 270 1300 2 0 {name=l256 lab=vdd}
C {sym/pfet.sym} 400 1300 0 0 {name=NPE3 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 420 1270 0 0 {name=l257 lab=vdd}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l258 lab=clear_n}
C {devices/lab_pin.sym} 420 1330 0 0 {name=l259 lab=err}
C {devices/lab_pin.sym} 420 1300 2 0 {name=l260 lab=vdd}
C {sym/pfet.sym} 550 1300 0 0 {name=NPE4 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 570 1270 0 0 {name=l261 lab=vdd}
C {devices/lab_pin.sym} 530 1300 0 0 {name=l262 lab=err_b}
C {devices/lab_pin.sym} 570 1330 0 0 {name=l263 lab=err}
C {devices/lab_pin.sym} 570 1300 2 0 {name=l264 lab=vdd}
C {sym/nfet.sym} 100 1450 0 0 {name=NNE1 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 120 1420 0 0 {name=l265 lab=err}
C {devices/lab_pin.sym} 80 1450 0 0 {name=l266 lab=long_up_n}
C {devices/lab_pin.sym} 120 1480 0 0 {name=l267 lab=me1}
C {devices/lab_pin.sym} 120 1450 2 0 {name=l268 lab=vss}
C {sym/nfet.sym} 250 1450 0 0 {name=NNE2 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 270 1420 0 0 {name=l269 lab=me1}
C {devices/lab_pin.sym} 230 1450 0 0 {name=l270 lab=long_dn_n}
C {devices/lab_pin.sym} 270 1480 0 0 {name=l271 lab=me2}
C {devices/lab_pin.sym} 270 1450 2 0 {name=l272 lab=vss}
C {sym/nfet.sym} 400 1450 0 0 {name=NNE3 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 420 1420 0 0 {name=l273 lab=me2}
C {devices/lab_pin.sym} 380 1450 0 0 {name=l274 lab=clear_n}
C {devices/lab_pin.sym} 420 1480 0 0 {name=l275 lab=me3}
C {devices/lab_pin.sym} 420 1450 2 0 {name=l276 lab=vss}
C {sym/nfet.sym} 550 1450 0 0 {name=NNE4 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 570 1420 0 0 {name=l277 lab=me3}
C {devices/lab_pin.sym} 530 1450 0 0 {name=l278 lab=err_b}
C {devices/lab_pin.sym} 570 1480 0 0 {name=l279 lab=vss}
C {devices/lab_pin.sym} 570 1450 2 0 {name=l280 lab=vss}
C {sym/pfet.sym} 700 1300 0 0 {name=NPE5 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 720 1270 0 0 {name=l281 lab=vdd}
C {devices/lab_pin.sym} 680 1300 0 0 {name=l282 lab=err}
C {devices/lab_pin.sym} 720 1330 0 0 {name=l283 lab=err_b}
C {devices/lab_pin.sym} 720 1300 2 0 {name=l284 lab=vdd}
C {sym/pfet.sym} 850 1300 0 0 {name=NPE6 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 870 1270 0 0 {name=l285 lab=vdd}
C {devices/lab_pin.sym} 830 1300 0 0 {name=l286 lab=rpulse_n}
C {devices/lab_pin.sym} 870 1330 0 0 {name=l287 lab=err_b}
C {devices/lab_pin.sym} 870 1300 2 0 {name=l288 lab=vdd}
C {sym/nfet.sym} 700 1450 0 0 {name=NNE5 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 720 1420 0 0 {name=l289 lab=err_b}
C {devices/lab_pin.sym} 680 1450 0 0 {name=l290 lab=err}
C {devices/lab_pin.sym} 720 1480 0 0 {name=l291 lab=me4}
C {devices/lab_pin.sym} 720 1450 2 0 {name=l292 lab=vss}
C {sym/nfet.sym} 850 1450 0 0 {name=NNE6 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 870 1420 0 0 {name=l293 lab=me4}
C {devices/lab_pin.sym} 830 1450 0 0 {name=l294 lab=rpulse_n}
C {devices/lab_pin.sym} 870 1480 0 0 {name=l295 lab=vss}
C {devices/lab_pin.sym} 870 1450 2 0 {name=l296 lab=vss}
T {pulse seen latches: su and sd rise with UP and DN and are reset by rpulse_n; bad unless both came and neither was long} 1000 1200 0 0 0.25 0.25 {}
C {sym/pfet.sym} 1050 1300 0 0 {name=NPS1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1070 1270 0 0 {name=l297 lab=vdd}
C {devices/lab_pin.sym} 1030 1300 0 0 {name=l298 lab=wu1}
C {devices/lab_pin.sym} 1070 1330 0 0 {name=l299 lab=su}
C {devices/lab_pin.sym} 1070 1300 2 0 {name=l300 lab=vdd}
C {sym/pfet.sym} 1200 1300 0 0 {name=NPS2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1220 1270 0 0 {name=l301 lab=vdd}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l302 lab=su_b}
C {devices/lab_pin.sym} 1220 1330 0 0 {name=l303 lab=su}
C {devices/lab_pin.sym} 1220 1300 2 0 {name=l304 lab=vdd}
C {sym/nfet.sym} 1050 1450 0 0 {name=NNS1 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1070 1420 0 0 {name=l305 lab=su}
C {devices/lab_pin.sym} 1030 1450 0 0 {name=l306 lab=wu1}
C {devices/lab_pin.sym} 1070 1480 0 0 {name=l307 lab=ms1}
C {devices/lab_pin.sym} 1070 1450 2 0 {name=l308 lab=vss}
C {sym/nfet.sym} 1200 1450 0 0 {name=NNS2 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1220 1420 0 0 {name=l309 lab=ms1}
C {devices/lab_pin.sym} 1180 1450 0 0 {name=l310 lab=su_b}
C {devices/lab_pin.sym} 1220 1480 0 0 {name=l311 lab=vss}
C {devices/lab_pin.sym} 1220 1450 2 0 {name=l312 lab=vss}
C {sym/pfet.sym} 1350 1300 0 0 {name=NPS3 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1370 1270 0 0 {name=l313 lab=vdd}
C {devices/lab_pin.sym} 1330 1300 0 0 {name=l314 lab=su}
C {devices/lab_pin.sym} 1370 1330 0 0 {name=l315 lab=su_b}
C {devices/lab_pin.sym} 1370 1300 2 0 {name=l316 lab=vdd}
C {sym/pfet.sym} 1500 1300 0 0 {name=NPS4 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1520 1270 0 0 {name=l317 lab=vdd}
C {devices/lab_pin.sym} 1480 1300 0 0 {name=l318 lab=rpulse_n}
C {devices/lab_pin.sym} 1520 1330 0 0 {name=l319 lab=su_b}
C {devices/lab_pin.sym} 1520 1300 2 0 {name=l320 lab=vdd}
C {sym/nfet.sym} 1350 1450 0 0 {name=NNS3 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1370 1420 0 0 {name=l321 lab=su_b}
C {devices/lab_pin.sym} 1330 1450 0 0 {name=l322 lab=su}
C {devices/lab_pin.sym} 1370 1480 0 0 {name=l323 lab=ms2}
C {devices/lab_pin.sym} 1370 1450 2 0 {name=l324 lab=vss}
C {sym/nfet.sym} 1500 1450 0 0 {name=NNS4 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1520 1420 0 0 {name=l325 lab=ms2}
C {devices/lab_pin.sym} 1480 1450 0 0 {name=l326 lab=rpulse_n}
C {devices/lab_pin.sym} 1520 1480 0 0 {name=l327 lab=vss}
C {devices/lab_pin.sym} 1520 1450 2 0 {name=l328 lab=vss}
C {sym/pfet.sym} 1050 1600 0 0 {name=NPS5 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1070 1570 0 0 {name=l329 lab=vdd}
C {devices/lab_pin.sym} 1030 1600 0 0 {name=l330 lab=wd1}
C {devices/lab_pin.sym} 1070 1630 0 0 {name=l331 lab=sd}
C {devices/lab_pin.sym} 1070 1600 2 0 {name=l332 lab=vdd}
C {sym/pfet.sym} 1200 1600 0 0 {name=NPS6 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1220 1570 0 0 {name=l333 lab=vdd}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l334 lab=sd_b}
C {devices/lab_pin.sym} 1220 1630 0 0 {name=l335 lab=sd}
C {devices/lab_pin.sym} 1220 1600 2 0 {name=l336 lab=vdd}
C {sym/nfet.sym} 1050 1750 0 0 {name=NNS5 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1070 1720 0 0 {name=l337 lab=sd}
C {devices/lab_pin.sym} 1030 1750 0 0 {name=l338 lab=wd1}
C {devices/lab_pin.sym} 1070 1780 0 0 {name=l339 lab=ms3}
C {devices/lab_pin.sym} 1070 1750 2 0 {name=l340 lab=vss}
C {sym/nfet.sym} 1200 1750 0 0 {name=NNS6 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1220 1720 0 0 {name=l341 lab=ms3}
C {devices/lab_pin.sym} 1180 1750 0 0 {name=l342 lab=sd_b}
C {devices/lab_pin.sym} 1220 1780 0 0 {name=l343 lab=vss}
C {devices/lab_pin.sym} 1220 1750 2 0 {name=l344 lab=vss}
C {sym/pfet.sym} 1350 1600 0 0 {name=NPS7 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1370 1570 0 0 {name=l345 lab=vdd}
C {devices/lab_pin.sym} 1330 1600 0 0 {name=l346 lab=sd}
C {devices/lab_pin.sym} 1370 1630 0 0 {name=l347 lab=sd_b}
C {devices/lab_pin.sym} 1370 1600 2 0 {name=l348 lab=vdd}
C {sym/pfet.sym} 1500 1600 0 0 {name=NPS8 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1520 1570 0 0 {name=l349 lab=vdd}
C {devices/lab_pin.sym} 1480 1600 0 0 {name=l350 lab=rpulse_n}
C {devices/lab_pin.sym} 1520 1630 0 0 {name=l351 lab=sd_b}
C {devices/lab_pin.sym} 1520 1600 2 0 {name=l352 lab=vdd}
C {sym/nfet.sym} 1350 1750 0 0 {name=NNS7 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1370 1720 0 0 {name=l353 lab=sd_b}
C {devices/lab_pin.sym} 1330 1750 0 0 {name=l354 lab=sd}
C {devices/lab_pin.sym} 1370 1780 0 0 {name=l355 lab=ms4}
C {devices/lab_pin.sym} 1370 1750 2 0 {name=l356 lab=vss}
C {sym/nfet.sym} 1500 1750 0 0 {name=NNS8 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1520 1720 0 0 {name=l357 lab=ms4}
C {devices/lab_pin.sym} 1480 1750 0 0 {name=l358 lab=rpulse_n}
C {devices/lab_pin.sym} 1520 1780 0 0 {name=l359 lab=vss}
C {devices/lab_pin.sym} 1520 1750 2 0 {name=l360 lab=vss}
C {sym/pfet.sym} 1650 1300 0 0 {name=NPB1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1670 1270 0 0 {name=l361 lab=vdd}
C {devices/lab_pin.sym} 1630 1300 0 0 {name=l362 lab=err_b}
C {devices/lab_pin.sym} 1670 1330 0 0 {name=l363 lab=bad}
C {devices/lab_pin.sym} 1670 1300 2 0 {name=l364 lab=vdd}
C {sym/pfet.sym} 1800 1300 0 0 {name=NPB2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1820 1270 0 0 {name=l365 lab=vdd}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l366 lab=su}
C {devices/lab_pin.sym} 1820 1330 0 0 {name=l367 lab=bad}
C {devices/lab_pin.sym} 1820 1300 2 0 {name=l368 lab=vdd}
C {sym/pfet.sym} 1950 1300 0 0 {name=NPB3 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1970 1270 0 0 {name=l369 lab=vdd}
C {devices/lab_pin.sym} 1930 1300 0 0 {name=l370 lab=sd}
C {devices/lab_pin.sym} 1970 1330 0 0 {name=l371 lab=bad}
C {devices/lab_pin.sym} 1970 1300 2 0 {name=l372 lab=vdd}
C {sym/nfet.sym} 1650 1450 0 0 {name=NNB1 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1670 1420 0 0 {name=l373 lab=bad}
C {devices/lab_pin.sym} 1630 1450 0 0 {name=l374 lab=err_b}
C {devices/lab_pin.sym} 1670 1480 0 0 {name=l375 lab=mb1}
C {devices/lab_pin.sym} 1670 1450 2 0 {name=l376 lab=vss}
C {sym/nfet.sym} 1800 1450 0 0 {name=NNB2 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1820 1420 0 0 {name=l377 lab=mb1}
C {devices/lab_pin.sym} 1780 1450 0 0 {name=l378 lab=su}
C {devices/lab_pin.sym} 1820 1480 0 0 {name=l379 lab=mb2}
C {devices/lab_pin.sym} 1820 1450 2 0 {name=l380 lab=vss}
C {sym/nfet.sym} 1950 1450 0 0 {name=NNB3 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1970 1420 0 0 {name=l381 lab=mb2}
C {devices/lab_pin.sym} 1930 1450 0 0 {name=l382 lab=sd}
C {devices/lab_pin.sym} 1970 1480 0 0 {name=l383 lab=vss}
C {devices/lab_pin.sym} 1970 1450 2 0 {name=l384 lab=vss}
T {verdict latches: LA closes as ref falls, LB passes it while ref is low, LC shows it from the next ref rise; each inverts} 40 1800 0 0 0.25 0.25 {}
C {sym/pfet.sym} 100 1900 0 0 {name=NLA2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 120 1870 0 0 {name=l385 lab=bad}
C {devices/lab_pin.sym} 80 1900 0 0 {name=l386 lab=r1}
C {devices/lab_pin.sym} 120 1930 0 0 {name=l387 lab=sa}
C {devices/lab_pin.sym} 120 1900 2 0 {name=l388 lab=vdd}
C {sym/nfet.sym} 100 2050 0 0 {name=NLA1 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 120 2020 0 0 {name=l389 lab=sa}
C {devices/lab_pin.sym} 80 2050 0 0 {name=l390 lab=ref}
C {devices/lab_pin.sym} 120 2080 0 0 {name=l391 lab=bad}
C {devices/lab_pin.sym} 120 2050 2 0 {name=l392 lab=vss}
C {sym/pfet.sym} 250 1900 0 0 {name=NLA4 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 270 1870 0 0 {name=l393 lab=vdd}
C {devices/lab_pin.sym} 230 1900 0 0 {name=l394 lab=sa}
C {devices/lab_pin.sym} 270 1930 0 0 {name=l395 lab=qa}
C {devices/lab_pin.sym} 270 1900 2 0 {name=l396 lab=vdd}
C {sym/nfet.sym} 250 2050 0 0 {name=NLA3 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 270 2020 0 0 {name=l397 lab=qa}
C {devices/lab_pin.sym} 230 2050 0 0 {name=l398 lab=sa}
C {devices/lab_pin.sym} 270 2080 0 0 {name=l399 lab=vss}
C {devices/lab_pin.sym} 270 2050 2 0 {name=l400 lab=vss}
C {sym/pfet.sym} 400 1900 0 0 {name=NLA6 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 420 1870 0 0 {name=l401 lab=vdd}
C {devices/lab_pin.sym} 380 1900 0 0 {name=l402 lab=qa}
C {devices/lab_pin.sym} 420 1930 0 0 {name=l403 lab=fa}
C {devices/lab_pin.sym} 420 1900 2 0 {name=l404 lab=vdd}
C {sym/nfet.sym} 400 2050 0 0 {name=NLA5 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 420 2020 0 0 {name=l405 lab=fa}
C {devices/lab_pin.sym} 380 2050 0 0 {name=l406 lab=qa}
C {devices/lab_pin.sym} 420 2080 0 0 {name=l407 lab=vss}
C {devices/lab_pin.sym} 420 2050 2 0 {name=l408 lab=vss}
C {sym/pfet.sym} 550 1900 0 0 {name=NLA8 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 570 1870 0 0 {name=l409 lab=fa}
C {devices/lab_pin.sym} 530 1900 0 0 {name=l410 lab=ref}
C {devices/lab_pin.sym} 570 1930 0 0 {name=l411 lab=sa}
C {devices/lab_pin.sym} 570 1900 2 0 {name=l412 lab=vdd}
C {sym/nfet.sym} 550 2050 0 0 {name=NLA7 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 570 2020 0 0 {name=l413 lab=sa}
C {devices/lab_pin.sym} 530 2050 0 0 {name=l414 lab=r1}
C {devices/lab_pin.sym} 570 2080 0 0 {name=l415 lab=fa}
C {devices/lab_pin.sym} 570 2050 2 0 {name=l416 lab=vss}
C {sym/pfet.sym} 700 1900 0 0 {name=NLB2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 720 1870 0 0 {name=l417 lab=qa}
C {devices/lab_pin.sym} 680 1900 0 0 {name=l418 lab=ref}
C {devices/lab_pin.sym} 720 1930 0 0 {name=l419 lab=sb}
C {devices/lab_pin.sym} 720 1900 2 0 {name=l420 lab=vdd}
C {sym/nfet.sym} 700 2050 0 0 {name=NLB1 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 720 2020 0 0 {name=l421 lab=sb}
C {devices/lab_pin.sym} 680 2050 0 0 {name=l422 lab=r1}
C {devices/lab_pin.sym} 720 2080 0 0 {name=l423 lab=qa}
C {devices/lab_pin.sym} 720 2050 2 0 {name=l424 lab=vss}
C {sym/pfet.sym} 850 1900 0 0 {name=NLB4 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 870 1870 0 0 {name=l425 lab=vdd}
C {devices/lab_pin.sym} 830 1900 0 0 {name=l426 lab=sb}
C {devices/lab_pin.sym} 870 1930 0 0 {name=l427 lab=qb}
C {devices/lab_pin.sym} 870 1900 2 0 {name=l428 lab=vdd}
C {sym/nfet.sym} 850 2050 0 0 {name=NLB3 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 870 2020 0 0 {name=l429 lab=qb}
C {devices/lab_pin.sym} 830 2050 0 0 {name=l430 lab=sb}
C {devices/lab_pin.sym} 870 2080 0 0 {name=l431 lab=vss}
C {devices/lab_pin.sym} 870 2050 2 0 {name=l432 lab=vss}
C {sym/pfet.sym} 1000 1900 0 0 {name=NLB6 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1020 1870 0 0 {name=l433 lab=vdd}
C {devices/lab_pin.sym} 980 1900 0 0 {name=l434 lab=qb}
C {devices/lab_pin.sym} 1020 1930 0 0 {name=l435 lab=fb}
C {devices/lab_pin.sym} 1020 1900 2 0 {name=l436 lab=vdd}
C {sym/nfet.sym} 1000 2050 0 0 {name=NLB5 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1020 2020 0 0 {name=l437 lab=fb}
C {devices/lab_pin.sym} 980 2050 0 0 {name=l438 lab=qb}
C {devices/lab_pin.sym} 1020 2080 0 0 {name=l439 lab=vss}
C {devices/lab_pin.sym} 1020 2050 2 0 {name=l440 lab=vss}
C {sym/pfet.sym} 1150 1900 0 0 {name=NLB8 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1170 1870 0 0 {name=l441 lab=fb}
C {devices/lab_pin.sym} 1130 1900 0 0 {name=l442 lab=r1}
C {devices/lab_pin.sym} 1170 1930 0 0 {name=l443 lab=sb}
C {devices/lab_pin.sym} 1170 1900 2 0 {name=l444 lab=vdd}
C {sym/nfet.sym} 1150 2050 0 0 {name=NLB7 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1170 2020 0 0 {name=l445 lab=sb}
C {devices/lab_pin.sym} 1130 2050 0 0 {name=l446 lab=ref}
C {devices/lab_pin.sym} 1170 2080 0 0 {name=l447 lab=fb}
C {devices/lab_pin.sym} 1170 2050 2 0 {name=l448 lab=vss}
C {sym/pfet.sym} 1300 1900 0 0 {name=NLC2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1320 1870 0 0 {name=l449 lab=qb}
C {devices/lab_pin.sym} 1280 1900 0 0 {name=l450 lab=r1}
C {devices/lab_pin.sym} 1320 1930 0 0 {name=l451 lab=sc}
C {devices/lab_pin.sym} 1320 1900 2 0 {name=l452 lab=vdd}
C {sym/nfet.sym} 1300 2050 0 0 {name=NLC1 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1320 2020 0 0 {name=l453 lab=sc}
C {devices/lab_pin.sym} 1280 2050 0 0 {name=l454 lab=ref}
C {devices/lab_pin.sym} 1320 2080 0 0 {name=l455 lab=qb}
C {devices/lab_pin.sym} 1320 2050 2 0 {name=l456 lab=vss}
C {sym/pfet.sym} 1450 1900 0 0 {name=NLC4 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1470 1870 0 0 {name=l457 lab=vdd}
C {devices/lab_pin.sym} 1430 1900 0 0 {name=l458 lab=sc}
C {devices/lab_pin.sym} 1470 1930 0 0 {name=l459 lab=qc}
C {devices/lab_pin.sym} 1470 1900 2 0 {name=l460 lab=vdd}
C {sym/nfet.sym} 1450 2050 0 0 {name=NLC3 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1470 2020 0 0 {name=l461 lab=qc}
C {devices/lab_pin.sym} 1430 2050 0 0 {name=l462 lab=sc}
C {devices/lab_pin.sym} 1470 2080 0 0 {name=l463 lab=vss}
C {devices/lab_pin.sym} 1470 2050 2 0 {name=l464 lab=vss}
C {sym/pfet.sym} 1600 1900 0 0 {name=NLC6 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1620 1870 0 0 {name=l465 lab=vdd}
C {devices/lab_pin.sym} 1580 1900 0 0 {name=l466 lab=qc}
C {devices/lab_pin.sym} 1620 1930 0 0 {name=l467 lab=fc}
C {devices/lab_pin.sym} 1620 1900 2 0 {name=l468 lab=vdd}
C {sym/nfet.sym} 1600 2050 0 0 {name=NLC5 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1620 2020 0 0 {name=l469 lab=fc}
C {devices/lab_pin.sym} 1580 2050 0 0 {name=l470 lab=qc}
C {devices/lab_pin.sym} 1620 2080 0 0 {name=l471 lab=vss}
C {devices/lab_pin.sym} 1620 2050 2 0 {name=l472 lab=vss}
C {sym/pfet.sym} 1750 1900 0 0 {name=NLC8 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1770 1870 0 0 {name=l473 lab=fc}
C {devices/lab_pin.sym} 1730 1900 0 0 {name=l474 lab=ref}
C {devices/lab_pin.sym} 1770 1930 0 0 {name=l475 lab=sc}
C {devices/lab_pin.sym} 1770 1900 2 0 {name=l476 lab=vdd}
C {sym/nfet.sym} 1750 2050 0 0 {name=NLC7 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1770 2020 0 0 {name=l477 lab=sc}
C {devices/lab_pin.sym} 1730 2050 0 0 {name=l478 lab=r1}
C {devices/lab_pin.sym} 1770 2080 0 0 {name=l479 lab=fc}
C {devices/lab_pin.sym} 1770 2050 2 0 {name=l480 lab=vss}
T {slip is forced high by clear} 1850 1800 0 0 0.25 0.25 {}
C {sym/pfet.sym} 1900 1900 0 0 {name=NPO1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1920 1870 0 0 {name=l481 lab=vdd}
C {devices/lab_pin.sym} 1880 1900 0 0 {name=l482 lab=qc}
C {devices/lab_pin.sym} 1920 1930 0 0 {name=l483 lab=slip}
C {devices/lab_pin.sym} 1920 1900 2 0 {name=l484 lab=vdd}
C {sym/pfet.sym} 2050 1900 0 0 {name=NPO2 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2070 1870 0 0 {name=l485 lab=vdd}
C {devices/lab_pin.sym} 2030 1900 0 0 {name=l486 lab=clear_n}
C {devices/lab_pin.sym} 2070 1930 0 0 {name=l487 lab=slip}
C {devices/lab_pin.sym} 2070 1900 2 0 {name=l488 lab=vdd}
C {sym/nfet.sym} 1900 2050 0 0 {name=NNO1 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1920 2020 0 0 {name=l489 lab=slip}
C {devices/lab_pin.sym} 1880 2050 0 0 {name=l490 lab=qc}
C {devices/lab_pin.sym} 1920 2080 0 0 {name=l491 lab=mo1}
C {devices/lab_pin.sym} 1920 2050 2 0 {name=l492 lab=vss}
C {sym/nfet.sym} 2050 2050 0 0 {name=NNO2 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2070 2020 0 0 {name=l493 lab=mo1}
C {devices/lab_pin.sym} 2030 2050 0 0 {name=l494 lab=clear_n}
C {devices/lab_pin.sym} 2070 2080 0 0 {name=l495 lab=vss}
C {devices/lab_pin.sym} 2070 2050 2 0 {name=l496 lab=vss}

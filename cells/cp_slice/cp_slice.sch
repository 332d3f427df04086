v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp_slice.sch  one 12.5 uA differential pump slice} 0 -1080 0 0 0.4 0.4 {}
T {dummy sources float, so they carry no DC} 1100 -300 0 0 0.2 0.2 {}
C {devices/ipin.sym} 0 -1000 0 0 {name=p1 lab=sw0}
C {devices/ipin.sym} 0 -960 0 0 {name=p2 lab=sw1}
C {devices/ipin.sym} 0 -920 0 0 {name=p3 lab=sw2}
C {devices/ipin.sym} 0 -880 0 0 {name=p4 lab=sw3}
C {devices/ipin.sym} 0 -840 0 0 {name=p5 lab=sw4}
C {devices/ipin.sym} 0 -800 0 0 {name=p6 lab=sw5}
C {devices/ipin.sym} 0 -760 0 0 {name=p7 lab=sw6}
C {devices/ipin.sym} 0 -720 0 0 {name=p8 lab=sw7}
C {devices/ipin.sym} 0 -680 0 0 {name=p9 lab=en}
C {devices/iopin.sym} 900 -640 0 0 {name=p10 lab=outp}
C {devices/iopin.sym} 900 -600 0 0 {name=p11 lab=outn}
C {devices/iopin.sym} 900 -560 0 0 {name=p12 lab=dump_p}
C {devices/iopin.sym} 900 -520 0 0 {name=p13 lab=dump_n}
C {devices/ipin.sym} 0 -480 0 0 {name=p14 lab=biasp}
C {devices/ipin.sym} 0 -440 0 0 {name=p15 lab=gate_p}
C {devices/ipin.sym} 0 -400 0 0 {name=p16 lab=gate_n}
C {devices/iopin.sym} 900 -360 0 0 {name=p17 lab=copy_p}
C {devices/iopin.sym} 900 -320 0 0 {name=p18 lab=copy_n}
C {devices/ipin.sym} 0 -280 0 0 {name=p19 lab=vgl}
C {devices/ipin.sym} 0 -240 0 0 {name=p20 lab=vgh}
C {devices/iopin.sym} 900 -200 0 0 {name=p21 lab=vdd}
C {devices/iopin.sym} 900 -160 0 0 {name=p22 lab=vss}
C {sym/pfet.sym} 100 100 0 0 {name=NPA model=pmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 120 130 0 0 {name=l1 lab=ap}
C {devices/lab_pin.sym} 80 100 0 0 {name=l2 lab=gp}
C {devices/lab_pin.sym} 120 70 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 120 100 0 0 {name=l4 lab=vdd}
T {8 fins 40n: 12.5 uA, low Vdsat} 40 150 0 0 0.15 0.15 {}
C {sym/pfet.sym} 350 100 0 0 {name=NPO model=pmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 370 130 0 0 {name=l5 lab=outp}
C {devices/lab_pin.sym} 330 100 0 0 {name=l6 lab=sw0}
C {devices/lab_pin.sym} 370 70 0 0 {name=l7 lab=ap}
C {devices/lab_pin.sym} 370 100 0 0 {name=l8 lab=vdd}
T {8 fins: low Vsg leaves NPA headroom} 290 150 0 0 0.15 0.15 {}
C {sym/pfet.sym} 600 100 0 0 {name=NPD model=pmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 620 130 0 0 {name=l9 lab=dump_p}
C {devices/lab_pin.sym} 580 100 0 0 {name=l10 lab=sw1}
C {devices/lab_pin.sym} 620 70 0 0 {name=l11 lab=ap}
C {devices/lab_pin.sym} 620 100 0 0 {name=l12 lab=vdd}
T {8 fins: low Vsg leaves NPA headroom} 540 150 0 0 0.15 0.15 {}
C {sym/pfet.sym} 850 100 0 0 {name=NPX model=pmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 870 130 0 0 {name=l13 lab=outp}
C {devices/lab_pin.sym} 830 100 0 0 {name=l14 lab=sw1}
C {devices/lab_pin.sym} 870 70 0 0 {name=l15 lab=fpp}
C {devices/lab_pin.sym} 870 100 0 0 {name=l16 lab=vdd}
T {same fins as switch: cancels its Cgd} 790 150 0 0 0.15 0.15 {}
C {sym/nfet.sym} 100 350 0 0 {name=NNB model=nmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 120 320 0 0 {name=l17 lab=bp}
C {devices/lab_pin.sym} 80 350 0 0 {name=l18 lab=gnp}
C {devices/lab_pin.sym} 120 380 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 120 350 0 0 {name=l20 lab=vss}
T {8 fins 40n: 12.5 uA, low Vdsat} 40 400 0 0 0.15 0.15 {}
C {sym/nfet.sym} 350 350 0 0 {name=NNO model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 370 320 0 0 {name=l21 lab=outp}
C {devices/lab_pin.sym} 330 350 0 0 {name=l22 lab=sw7}
C {devices/lab_pin.sym} 370 380 0 0 {name=l23 lab=bp}
C {devices/lab_pin.sym} 370 350 0 0 {name=l24 lab=vss}
T {4 fins: saturated at 12.5 uA} 290 400 0 0 0.15 0.15 {}
C {sym/nfet.sym} 600 350 0 0 {name=NND model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 620 320 0 0 {name=l25 lab=dump_p}
C {devices/lab_pin.sym} 580 350 0 0 {name=l26 lab=sw6}
C {devices/lab_pin.sym} 620 380 0 0 {name=l27 lab=bp}
C {devices/lab_pin.sym} 620 350 0 0 {name=l28 lab=vss}
T {4 fins: saturated at 12.5 uA} 540 400 0 0 0.15 0.15 {}
C {sym/nfet.sym} 850 350 0 0 {name=NNX model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 870 320 0 0 {name=l29 lab=outp}
C {devices/lab_pin.sym} 830 350 0 0 {name=l30 lab=sw6}
C {devices/lab_pin.sym} 870 380 0 0 {name=l31 lab=fnp}
C {devices/lab_pin.sym} 870 350 0 0 {name=l32 lab=vss}
T {same fins as switch: cancels its Cgd} 790 400 0 0 0.15 0.15 {}
C {sym/pfet.sym} 100 600 0 0 {name=NPA2 model=pmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 120 630 0 0 {name=l33 lab=an}
C {devices/lab_pin.sym} 80 600 0 0 {name=l34 lab=gp}
C {devices/lab_pin.sym} 120 570 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 120 600 0 0 {name=l36 lab=vdd}
T {8 fins 40n: 12.5 uA, low Vdsat} 40 650 0 0 0.15 0.15 {}
C {sym/pfet.sym} 350 600 0 0 {name=NPO2 model=pmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 370 630 0 0 {name=l37 lab=outn}
C {devices/lab_pin.sym} 330 600 0 0 {name=l38 lab=sw2}
C {devices/lab_pin.sym} 370 570 0 0 {name=l39 lab=an}
C {devices/lab_pin.sym} 370 600 0 0 {name=l40 lab=vdd}
T {8 fins: low Vsg leaves NPA headroom} 290 650 0 0 0.15 0.15 {}
C {sym/pfet.sym} 600 600 0 0 {name=NPD2 model=pmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 620 630 0 0 {name=l41 lab=dump_n}
C {devices/lab_pin.sym} 580 600 0 0 {name=l42 lab=sw3}
C {devices/lab_pin.sym} 620 570 0 0 {name=l43 lab=an}
C {devices/lab_pin.sym} 620 600 0 0 {name=l44 lab=vdd}
T {8 fins: low Vsg leaves NPA headroom} 540 650 0 0 0.15 0.15 {}
C {sym/pfet.sym} 850 600 0 0 {name=NPX2 model=pmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 870 630 0 0 {name=l45 lab=outn}
C {devices/lab_pin.sym} 830 600 0 0 {name=l46 lab=sw3}
C {devices/lab_pin.sym} 870 570 0 0 {name=l47 lab=fpn}
C {devices/lab_pin.sym} 870 600 0 0 {name=l48 lab=vdd}
T {same fins as switch: cancels its Cgd} 790 650 0 0 0.15 0.15 {}
C {sym/nfet.sym} 100 850 0 0 {name=NNB2 model=nmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 120 820 0 0 {name=l49 lab=bn}
C {devices/lab_pin.sym} 80 850 0 0 {name=l50 lab=gnn}
C {devices/lab_pin.sym} 120 880 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 120 850 0 0 {name=l52 lab=vss}
T {8 fins 40n: 12.5 uA, low Vdsat} 40 900 0 0 0.15 0.15 {}
C {sym/nfet.sym} 350 850 0 0 {name=NNO2 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 370 820 0 0 {name=l53 lab=outn}
C {devices/lab_pin.sym} 330 850 0 0 {name=l54 lab=sw5}
C {devices/lab_pin.sym} 370 880 0 0 {name=l55 lab=bn}
C {devices/lab_pin.sym} 370 850 0 0 {name=l56 lab=vss}
T {4 fins: saturated at 12.5 uA} 290 900 0 0 0.15 0.15 {}
C {sym/nfet.sym} 600 850 0 0 {name=NND2 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 620 820 0 0 {name=l57 lab=dump_n}
C {devices/lab_pin.sym} 580 850 0 0 {name=l58 lab=sw4}
C {devices/lab_pin.sym} 620 880 0 0 {name=l59 lab=bn}
C {devices/lab_pin.sym} 620 850 0 0 {name=l60 lab=vss}
T {4 fins: saturated at 12.5 uA} 540 900 0 0 0.15 0.15 {}
C {sym/nfet.sym} 850 850 0 0 {name=NNX2 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 870 820 0 0 {name=l61 lab=outn}
C {devices/lab_pin.sym} 830 850 0 0 {name=l62 lab=sw4}
C {devices/lab_pin.sym} 870 880 0 0 {name=l63 lab=fnn}
C {devices/lab_pin.sym} 870 850 0 0 {name=l64 lab=vss}
T {same fins as switch: cancels its Cgd} 790 900 0 0 0.15 0.15 {}
C {sym/pfet.sym} 100 1100 0 0 {name=NRPA model=pmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 120 1130 0 0 {name=l65 lab=rap}
C {devices/lab_pin.sym} 80 1100 0 0 {name=l66 lab=gp}
C {devices/lab_pin.sym} 120 1070 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 120 1100 0 0 {name=l68 lab=vdd}
T {copy of NPA} 40 1150 0 0 0.15 0.15 {}
C {sym/pfet.sym} 350 1100 0 0 {name=NRPS model=pmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 370 1130 0 0 {name=l69 lab=copy_p}
C {devices/lab_pin.sym} 330 1100 0 0 {name=l70 lab=vgl}
C {devices/lab_pin.sym} 370 1070 0 0 {name=l71 lab=rap}
C {devices/lab_pin.sym} 370 1100 0 0 {name=l72 lab=vdd}
T {copy of NPO, held on} 290 1150 0 0 0.15 0.15 {}
C {sym/nfet.sym} 600 1100 0 0 {name=NRNS model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 620 1070 0 0 {name=l73 lab=copy_p}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l74 lab=vgh}
C {devices/lab_pin.sym} 620 1130 0 0 {name=l75 lab=rbp}
C {devices/lab_pin.sym} 620 1100 0 0 {name=l76 lab=vss}
T {copy of NNO, held on} 540 1150 0 0 0.15 0.15 {}
C {sym/nfet.sym} 850 1100 0 0 {name=NRNB model=nmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 870 1070 0 0 {name=l77 lab=rbp}
C {devices/lab_pin.sym} 830 1100 0 0 {name=l78 lab=gnp}
C {devices/lab_pin.sym} 870 1130 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 870 1100 0 0 {name=l80 lab=vss}
T {copy of NNB} 790 1150 0 0 0.15 0.15 {}
C {sym/pfet.sym} 100 1350 0 0 {name=NRPA2 model=pmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 120 1380 0 0 {name=l81 lab=ran}
C {devices/lab_pin.sym} 80 1350 0 0 {name=l82 lab=gp}
C {devices/lab_pin.sym} 120 1320 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 120 1350 0 0 {name=l84 lab=vdd}
T {copy of NPA2} 40 1400 0 0 0.15 0.15 {}
C {sym/pfet.sym} 350 1350 0 0 {name=NRPS2 model=pmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 370 1380 0 0 {name=l85 lab=copy_n}
C {devices/lab_pin.sym} 330 1350 0 0 {name=l86 lab=vgl}
C {devices/lab_pin.sym} 370 1320 0 0 {name=l87 lab=ran}
C {devices/lab_pin.sym} 370 1350 0 0 {name=l88 lab=vdd}
T {copy of NPO2, held on} 290 1400 0 0 0.15 0.15 {}
C {sym/nfet.sym} 600 1350 0 0 {name=NRNS2 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 620 1320 0 0 {name=l89 lab=copy_n}
C {devices/lab_pin.sym} 580 1350 0 0 {name=l90 lab=vgh}
C {devices/lab_pin.sym} 620 1380 0 0 {name=l91 lab=rbn}
C {devices/lab_pin.sym} 620 1350 0 0 {name=l92 lab=vss}
T {copy of NNO2, held on} 540 1400 0 0 0.15 0.15 {}
C {sym/nfet.sym} 850 1350 0 0 {name=NRNB2 model=nmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 870 1320 0 0 {name=l93 lab=rbn}
C {devices/lab_pin.sym} 830 1350 0 0 {name=l94 lab=gnn}
C {devices/lab_pin.sym} 870 1380 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 870 1350 0 0 {name=l96 lab=vss}
T {copy of NNB2} 790 1400 0 0 0.15 0.15 {}
C {sym/nfet.sym} 100 1600 0 0 {name=NEI1 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 120 1570 0 0 {name=l97 lab=enb}
C {devices/lab_pin.sym} 80 1600 0 0 {name=l98 lab=en}
C {devices/lab_pin.sym} 120 1630 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 120 1600 0 0 {name=l100 lab=vss}
T {static inverter} 40 1650 0 0 0.15 0.15 {}
C {sym/pfet.sym} 350 1600 0 0 {name=NEI2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 370 1630 0 0 {name=l101 lab=enb}
C {devices/lab_pin.sym} 330 1600 0 0 {name=l102 lab=en}
C {devices/lab_pin.sym} 370 1570 0 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 370 1600 0 0 {name=l104 lab=vdd}
T {static inverter} 290 1650 0 0 0.15 0.15 {}
C {sym/pfet.sym} 600 1600 0 0 {name=NEP1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 620 1630 0 0 {name=l105 lab=gp}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l106 lab=enb}
C {devices/lab_pin.sym} 620 1570 0 0 {name=l107 lab=biasp}
C {devices/lab_pin.sym} 620 1600 0 0 {name=l108 lab=vdd}
T {PMOS pass: passes vdd in hold} 540 1650 0 0 0.15 0.15 {}
C {sym/pfet.sym} 850 1600 0 0 {name=NEP2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 870 1630 0 0 {name=l109 lab=gp}
C {devices/lab_pin.sym} 830 1600 0 0 {name=l110 lab=en}
C {devices/lab_pin.sym} 870 1570 0 0 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 870 1600 0 0 {name=l112 lab=vdd}
T {turns NPA off} 790 1650 0 0 0.15 0.15 {}
C {sym/nfet.sym} 100 1850 0 0 {name=NEN1 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 120 1820 0 0 {name=l113 lab=gate_p}
C {devices/lab_pin.sym} 80 1850 0 0 {name=l114 lab=en}
C {devices/lab_pin.sym} 120 1880 0 0 {name=l115 lab=gnp}
C {devices/lab_pin.sym} 120 1850 0 0 {name=l116 lab=vss}
T {pass, carries no DC} 40 1900 0 0 0.15 0.15 {}
C {sym/nfet.sym} 350 1850 0 0 {name=NEN2 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 370 1820 0 0 {name=l117 lab=gnp}
C {devices/lab_pin.sym} 330 1850 0 0 {name=l118 lab=enb}
C {devices/lab_pin.sym} 370 1880 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 370 1850 0 0 {name=l120 lab=vss}
T {turns NNB off} 290 1900 0 0 0.15 0.15 {}
C {sym/nfet.sym} 600 1850 0 0 {name=NEN3 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 620 1820 0 0 {name=l121 lab=gate_n}
C {devices/lab_pin.sym} 580 1850 0 0 {name=l122 lab=en}
C {devices/lab_pin.sym} 620 1880 0 0 {name=l123 lab=gnn}
C {devices/lab_pin.sym} 620 1850 0 0 {name=l124 lab=vss}
T {pass, carries no DC} 540 1900 0 0 0.15 0.15 {}
C {sym/nfet.sym} 850 1850 0 0 {name=NEN4 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 870 1820 0 0 {name=l125 lab=gnn}
C {devices/lab_pin.sym} 830 1850 0 0 {name=l126 lab=enb}
C {devices/lab_pin.sym} 870 1880 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 870 1850 0 0 {name=l128 lab=vss}
T {turns NNB2 off} 790 1900 0 0 0.15 0.15 {}

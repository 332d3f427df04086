v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 0 -400 4900 -400 {}
T {lockdet.sch  phase-window lock detector} 0 -380 0 0 0.4 0.4 {}
L 4 0 -330 4900 -330 {}
T {UP window delay} 100 -60 0 0 0.3 0.3 {}
T {long-pulse gates} 1960 -60 0 0 0.3 0.3 {}
T {DN window delay} 100 940 0 0 0.3 0.3 {}
T {reference chain} 100 1940 0 0 0.3 0.3 {}
T {clear and presets} 1960 1940 0 0 0.3 0.3 {}
T {error latch} 100 2940 0 0 0.3 0.3 {}
T {pulse-seen latches} 1600 2940 0 0 0.3 0.3 {}
T {verdict latches} 100 4040 0 0 0.3 0.3 {}
T {output} 3060 4040 0 0 0.3 0.3 {}
C {devices/ipin.sym} 40 300 0 0 {name=p1 lab=up}
C {devices/ipin.sym} 40 1300 0 0 {name=p2 lab=dn}
C {devices/ipin.sym} 40 2300 0 0 {name=p3 lab=ref}
C {devices/ipin.sym} 2040 2300 0 0 {name=p4 lab=clear}
C {devices/opin.sym} 3600 4400 0 0 {name=p5 lab=slip}
C {devices/iopin.sym} 0 20 2 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 0 700 2 0 {name=p7 lab=vss}
N 0 20 2800 20 {}
N 0 700 2800 700 {}
T {NAND2, three inverters and NOR2 copy the pfd reset path at 3 fins, so the window follows tau} 100 730 0 0 0.2 0.2 {}
C {sym/pfet.sym} 200 220 0 0 {name=NPU1A model=pmos_lvt l=20n nfin=3}
C {sym/pfet.sym} 440 220 0 0 {name=NPU1B model=pmos_lvt l=20n nfin=3}
C {sym/nfet.sym} 200 380 0 0 {name=NNU1A model=nmos_lvt l=20n nfin=3}
C {sym/nfet.sym} 200 500 0 0 {name=NNU1B model=nmos_lvt l=20n nfin=3}
T {second NAND2 input
tied on} 485 110 0 0 0.2 0.2 {}
N 40 300 140 300 {}
N 140 220 140 380 {}
N 140 220 180 220 {}
N 140 380 180 380 {}
N 220 20 220 190 {}
N 460 20 460 190 {}
N 220 250 220 350 {}
N 460 250 460 300 {}
N 220 410 220 470 {}
N 220 530 220 700 {}
N 220 300 580 300 {}
C {devices/lab_pin.sym} 220 220 2 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 460 220 2 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 420 220 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 220 380 2 0 {name=l4 lab=vss}
C {devices/lab_pin.sym} 220 500 2 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 180 500 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 220 440 0 0 {name=l7 lab=mu1}
C {devices/lab_pin.sym} 540 300 0 0 {name=l8 lab=wu1}
C {sym/pfet.sym} 640 220 0 0 {name=NPU2 model=pmos_lvt l=20n nfin=3}
C {sym/nfet.sym} 640 380 0 0 {name=NNU2 model=nmos_lvt l=20n nfin=3}
N 580 220 580 380 {}
N 580 220 620 220 {}
N 580 380 620 380 {}
N 660 20 660 190 {}
N 660 250 660 350 {}
N 660 410 660 700 {}
N 660 300 780 300 {}
C {devices/lab_pin.sym} 660 220 2 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 660 380 2 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 740 300 0 0 {name=l11 lab=wu2}
C {sym/pfet.sym} 840 220 0 0 {name=NPU3 model=pmos_lvt l=20n nfin=3}
C {sym/nfet.sym} 840 380 0 0 {name=NNU3 model=nmos_lvt l=20n nfin=3}
N 780 220 780 380 {}
N 780 220 820 220 {}
N 780 380 820 380 {}
N 860 20 860 190 {}
N 860 250 860 350 {}
N 860 410 860 700 {}
N 860 300 980 300 {}
C {devices/lab_pin.sym} 860 220 2 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 860 380 2 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 940 300 0 0 {name=l14 lab=wu3}
C {sym/pfet.sym} 1040 220 0 0 {name=NPU4 model=pmos_lvt l=20n nfin=3}
C {sym/nfet.sym} 1040 380 0 0 {name=NNU4 model=nmos_lvt l=20n nfin=3}
N 980 220 980 380 {}
N 980 220 1020 220 {}
N 980 380 1020 380 {}
N 1060 20 1060 190 {}
N 1060 250 1060 350 {}
N 1060 410 1060 700 {}
N 1060 300 1180 300 {}
C {devices/lab_pin.sym} 1060 220 2 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1060 380 2 0 {name=l16 lab=vss}
C {devices/lab_pin.sym} 1140 300 0 0 {name=l17 lab=wu4}
C {sym/pfet.sym} 1240 100 0 0 {name=NPU5A model=pmos_lvt l=20n nfin=3}
C {sym/pfet.sym} 1240 220 0 0 {name=NPU5B model=pmos_lvt l=20n nfin=3}
C {sym/nfet.sym} 1240 380 0 0 {name=NNU5A model=nmos_lvt l=20n nfin=3}
C {sym/nfet.sym} 1480 380 0 0 {name=NNU5B model=nmos_lvt l=20n nfin=3}
T {second NOR2 input
tied off} 1525 440 0 0 0.2 0.2 {}
N 1180 100 1180 380 {}
N 1180 100 1220 100 {}
N 1180 380 1220 380 {}
N 1260 20 1260 70 {}
N 1260 130 1260 190 {}
N 1260 250 1260 350 {}
N 1260 410 1260 700 {}
N 1500 350 1500 300 {}
N 1500 410 1500 700 {}
N 1260 300 1620 300 {}
C {devices/lab_pin.sym} 1260 100 2 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 1260 220 2 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} 1260 160 0 0 {name=l21 lab=mu5}
C {devices/lab_pin.sym} 1260 380 2 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1500 380 2 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1460 380 0 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l25 lab=wu5}
C {sym/pfet.sym} 1680 220 0 0 {name=NPU6 model=pmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 1680 380 0 0 {name=NNU6 model=nmos_lvt l=20n nfin=1}
T {1 fin, restores
the sense} 1725 440 0 0 0.2 0.2 {}
N 1620 220 1620 380 {}
N 1620 220 1660 220 {}
N 1620 380 1660 380 {}
N 1700 20 1700 190 {}
N 1700 250 1700 350 {}
N 1700 410 1700 700 {}
N 1700 300 2000 300 {}
C {devices/lab_pin.sym} 1700 220 2 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1700 380 2 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1900 300 0 0 {name=l28 lab=upd}
N 0 1020 2800 1020 {}
N 0 1700 2800 1700 {}
C {devices/lab_pin.sym} 0 1020 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 0 1700 0 0 {name=l30 lab=vss}
T {the same chain for DN, also at 3 fins} 100 1730 0 0 0.2 0.2 {}
C {sym/pfet.sym} 200 1220 0 0 {name=NPD1A model=pmos_lvt l=20n nfin=3}
C {sym/pfet.sym} 440 1220 0 0 {name=NPD1B model=pmos_lvt l=20n nfin=3}
C {sym/nfet.sym} 200 1380 0 0 {name=NND1A model=nmos_lvt l=20n nfin=3}
C {sym/nfet.sym} 200 1500 0 0 {name=NND1B model=nmos_lvt l=20n nfin=3}
N 40 1300 140 1300 {}
N 140 1220 140 1380 {}
N 140 1220 180 1220 {}
N 140 1380 180 1380 {}
N 220 1020 220 1190 {}
N 460 1020 460 1190 {}
N 220 1250 220 1350 {}
N 460 1250 460 1300 {}
N 220 1410 220 1470 {}
N 220 1530 220 1700 {}
N 220 1300 580 1300 {}
C {devices/lab_pin.sym} 220 1220 2 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 460 1220 2 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 420 1220 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 220 1380 2 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 220 1500 2 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 220 1440 0 0 {name=l37 lab=md1}
C {devices/lab_pin.sym} 540 1300 0 0 {name=l38 lab=wd1}
C {sym/pfet.sym} 640 1220 0 0 {name=NPD2 model=pmos_lvt l=20n nfin=3}
C {sym/nfet.sym} 640 1380 0 0 {name=NND2 model=nmos_lvt l=20n nfin=3}
N 580 1220 580 1380 {}
N 580 1220 620 1220 {}
N 580 1380 620 1380 {}
N 660 1020 660 1190 {}
N 660 1250 660 1350 {}
N 660 1410 660 1700 {}
N 660 1300 780 1300 {}
C {devices/lab_pin.sym} 660 1220 2 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 660 1380 2 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} 740 1300 0 0 {name=l41 lab=wd2}
C {sym/pfet.sym} 840 1220 0 0 {name=NPD3 model=pmos_lvt l=20n nfin=3}
C {sym/nfet.sym} 840 1380 0 0 {name=NND3 model=nmos_lvt l=20n nfin=3}
N 780 1220 780 1380 {}
N 780 1220 820 1220 {}
N 780 1380 820 1380 {}
N 860 1020 860 1190 {}
N 860 1250 860 1350 {}
N 860 1410 860 1700 {}
N 860 1300 980 1300 {}
C {devices/lab_pin.sym} 860 1220 2 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 860 1380 2 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 940 1300 0 0 {name=l44 lab=wd3}
C {sym/pfet.sym} 1040 1220 0 0 {name=NPD4 model=pmos_lvt l=20n nfin=3}
C {sym/nfet.sym} 1040 1380 0 0 {name=NND4 model=nmos_lvt l=20n nfin=3}
N 980 1220 980 1380 {}
N 980 1220 1020 1220 {}
N 980 1380 1020 1380 {}
N 1060 1020 1060 1190 {}
N 1060 1250 1060 1350 {}
N 1060 1410 1060 1700 {}
N 1060 1300 1180 1300 {}
C {devices/lab_pin.sym} 1060 1220 2 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1060 1380 2 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1140 1300 0 0 {name=l47 lab=wd4}
C {sym/pfet.sym} 1240 1100 0 0 {name=NPD5A model=pmos_lvt l=20n nfin=3}
C {sym/pfet.sym} 1240 1220 0 0 {name=NPD5B model=pmos_lvt l=20n nfin=3}
C {sym/nfet.sym} 1240 1380 0 0 {name=NND5A model=nmos_lvt l=20n nfin=3}
C {sym/nfet.sym} 1480 1380 0 0 {name=NND5B model=nmos_lvt l=20n nfin=3}
N 1180 1100 1180 1380 {}
N 1180 1100 1220 1100 {}
N 1180 1380 1220 1380 {}
N 1260 1020 1260 1070 {}
N 1260 1130 1260 1190 {}
N 1260 1250 1260 1350 {}
N 1260 1410 1260 1700 {}
N 1500 1350 1500 1300 {}
N 1500 1410 1500 1700 {}
N 1260 1300 1620 1300 {}
C {devices/lab_pin.sym} 1260 1100 2 0 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 1260 1220 2 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1220 1220 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1260 1160 0 0 {name=l51 lab=md5}
C {devices/lab_pin.sym} 1260 1380 2 0 {name=l52 lab=vss}
C {devices/lab_pin.sym} 1500 1380 2 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1460 1380 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1580 1300 0 0 {name=l55 lab=wd5}
C {sym/pfet.sym} 1680 1220 0 0 {name=NPD6 model=pmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 1680 1380 0 0 {name=NND6 model=nmos_lvt l=20n nfin=1}
N 1620 1220 1620 1380 {}
N 1620 1220 1660 1220 {}
N 1620 1380 1660 1380 {}
N 1700 1020 1700 1190 {}
N 1700 1250 1700 1350 {}
N 1700 1410 1700 1700 {}
N 1700 1300 2000 1300 {}
C {devices/lab_pin.sym} 1700 1220 2 0 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 1700 1380 2 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1900 1300 0 0 {name=l58 lab=dnd}
T {1 fin each, the only load is one error latch input} 1960 730 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2060 220 0 0 {name=NPG1 model=pmos_lvt l=20n nfin=1}
C {sym/pfet.sym} 2300 220 0 0 {name=NPG2 model=pmos_lvt l=20n nfin=1}
C {sym/pfet.sym} 2540 220 0 0 {name=NPG3 model=pmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 2060 380 0 0 {name=NNG1 model=nmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 2060 500 0 0 {name=NNG2 model=nmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 2060 620 0 0 {name=NNG3 model=nmos_lvt l=20n nfin=1}
T {low while UP has been high
for the window and DN is still low} 2140 430 0 0 0.2 0.2 {}
N 2000 220 2000 380 {}
N 2000 220 2040 220 {}
N 2000 380 2040 380 {}
N 2080 20 2080 190 {}
N 2320 20 2320 190 {}
N 2560 20 2560 190 {}
N 2080 250 2080 350 {}
N 2320 250 2320 300 {}
N 2560 250 2560 300 {}
N 2080 300 2700 300 {}
N 2080 410 2080 470 {}
N 2080 530 2080 590 {}
N 2080 650 2080 700 {}
C {devices/lab_pin.sym} 2080 220 2 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 2320 220 2 0 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 2560 220 2 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 2280 220 0 0 {name=l62 lab=up}
C {devices/lab_pin.sym} 2520 220 0 0 {name=l63 lab=wd1}
C {devices/lab_pin.sym} 2080 380 2 0 {name=l64 lab=vss}
C {devices/lab_pin.sym} 2080 500 2 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 2080 620 2 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 2040 500 0 0 {name=l67 lab=up}
C {devices/lab_pin.sym} 2040 620 0 0 {name=l68 lab=wd1}
C {devices/lab_pin.sym} 2080 440 0 0 {name=l69 lab=mg1}
C {devices/lab_pin.sym} 2080 560 0 0 {name=l70 lab=mg2}
C {devices/lab_pin.sym} 2700 300 2 0 {name=l71 lab=long_up_n}
C {sym/pfet.sym} 2060 1220 0 0 {name=NPH1 model=pmos_lvt l=20n nfin=1}
C {sym/pfet.sym} 2300 1220 0 0 {name=NPH2 model=pmos_lvt l=20n nfin=1}
C {sym/pfet.sym} 2540 1220 0 0 {name=NPH3 model=pmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 2060 1380 0 0 {name=NNH1 model=nmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 2060 1500 0 0 {name=NNH2 model=nmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 2060 1620 0 0 {name=NNH3 model=nmos_lvt l=20n nfin=1}
T {low while DN has been high
for the window and UP is still low} 2140 1430 0 0 0.2 0.2 {}
N 2000 1220 2000 1380 {}
N 2000 1220 2040 1220 {}
N 2000 1380 2040 1380 {}
N 2080 1020 2080 1190 {}
N 2320 1020 2320 1190 {}
N 2560 1020 2560 1190 {}
N 2080 1250 2080 1350 {}
N 2320 1250 2320 1300 {}
N 2560 1250 2560 1300 {}
N 2080 1300 2700 1300 {}
N 2080 1410 2080 1470 {}
N 2080 1530 2080 1590 {}
N 2080 1650 2080 1700 {}
C {devices/lab_pin.sym} 2080 1220 2 0 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 2320 1220 2 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 2560 1220 2 0 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 2280 1220 0 0 {name=l75 lab=dn}
C {devices/lab_pin.sym} 2520 1220 0 0 {name=l76 lab=wu1}
C {devices/lab_pin.sym} 2080 1380 2 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 2080 1500 2 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 2080 1620 2 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 2040 1500 0 0 {name=l80 lab=dn}
C {devices/lab_pin.sym} 2040 1620 0 0 {name=l81 lab=wu1}
C {devices/lab_pin.sym} 2080 1440 0 0 {name=l82 lab=mh1}
C {devices/lab_pin.sym} 2080 1560 0 0 {name=l83 lab=mh2}
C {devices/lab_pin.sym} 2700 1300 2 0 {name=l84 lab=long_dn_n}
N 0 2020 2900 2020 {}
N 0 2700 2900 2700 {}
C {devices/lab_pin.sym} 0 2020 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 0 2700 0 0 {name=l86 lab=vss}
T {1 fin throughout. Stages four to six are drawn at 60n to widen rpulse_n to about 40 ps.} 100 2730 0 0 0.2 0.2 {}
T {rpulse_n is low from the third to the sixth stage after ref falls,
once the first latch has closed} 1300 2780 0 0 0.2 0.2 {}
C {sym/pfet.sym} 200 2220 0 0 {name=NPR1 model=pmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 200 2380 0 0 {name=NNR1 model=nmos_lvt l=20n nfin=1}
N 40 2300 140 2300 {}
N 140 2220 140 2380 {}
N 140 2220 180 2220 {}
N 140 2380 180 2380 {}
N 220 2020 220 2190 {}
N 220 2250 220 2350 {}
N 220 2410 220 2700 {}
N 220 2300 340 2300 {}
C {devices/lab_pin.sym} 220 2220 2 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 220 2380 2 0 {name=l88 lab=vss}
C {devices/lab_pin.sym} 300 2300 0 0 {name=l89 lab=r1}
C {sym/pfet.sym} 400 2220 0 0 {name=NPR2 model=pmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 400 2380 0 0 {name=NNR2 model=nmos_lvt l=20n nfin=1}
N 340 2220 340 2380 {}
N 340 2220 380 2220 {}
N 340 2380 380 2380 {}
N 420 2020 420 2190 {}
N 420 2250 420 2350 {}
N 420 2410 420 2700 {}
N 420 2300 540 2300 {}
C {devices/lab_pin.sym} 420 2220 2 0 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 420 2380 2 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 500 2300 0 0 {name=l92 lab=r2}
C {sym/pfet.sym} 600 2220 0 0 {name=NPR3 model=pmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 600 2380 0 0 {name=NNR3 model=nmos_lvt l=20n nfin=1}
N 540 2220 540 2380 {}
N 540 2220 580 2220 {}
N 540 2380 580 2380 {}
N 620 2020 620 2190 {}
N 620 2250 620 2350 {}
N 620 2410 620 2700 {}
N 620 2300 740 2300 {}
C {devices/lab_pin.sym} 620 2220 2 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 620 2380 2 0 {name=l94 lab=vss}
C {devices/lab_pin.sym} 700 2300 0 0 {name=l95 lab=r3}
C {sym/pfet.sym} 800 2220 0 0 {name=NPR4 model=pmos_lvt l=60n nfin=1}
C {sym/nfet.sym} 800 2380 0 0 {name=NNR4 model=nmos_lvt l=60n nfin=1}
N 740 2220 740 2380 {}
N 740 2220 780 2220 {}
N 740 2380 780 2380 {}
N 820 2020 820 2190 {}
N 820 2250 820 2350 {}
N 820 2410 820 2700 {}
N 820 2300 940 2300 {}
C {devices/lab_pin.sym} 820 2220 2 0 {name=l96 lab=vdd}
C {devices/lab_pin.sym} 820 2380 2 0 {name=l97 lab=vss}
C {devices/lab_pin.sym} 900 2300 0 0 {name=l98 lab=r4}
C {sym/pfet.sym} 1000 2220 0 0 {name=NPR5 model=pmos_lvt l=60n nfin=1}
C {sym/nfet.sym} 1000 2380 0 0 {name=NNR5 model=nmos_lvt l=60n nfin=1}
N 940 2220 940 2380 {}
N 940 2220 980 2220 {}
N 940 2380 980 2380 {}
N 1020 2020 1020 2190 {}
N 1020 2250 1020 2350 {}
N 1020 2410 1020 2700 {}
N 1020 2300 1140 2300 {}
C {devices/lab_pin.sym} 1020 2220 2 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 1020 2380 2 0 {name=l100 lab=vss}
C {devices/lab_pin.sym} 1100 2300 0 0 {name=l101 lab=r5}
C {sym/pfet.sym} 1200 2220 0 0 {name=NPR6 model=pmos_lvt l=60n nfin=1}
C {sym/nfet.sym} 1200 2380 0 0 {name=NNR6 model=nmos_lvt l=60n nfin=1}
N 1140 2220 1140 2380 {}
N 1140 2220 1180 2220 {}
N 1140 2380 1180 2380 {}
N 1220 2020 1220 2190 {}
N 1220 2250 1220 2350 {}
N 1220 2410 1220 2700 {}
N 1220 2300 1340 2300 {}
C {devices/lab_pin.sym} 1220 2220 2 0 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 1220 2380 2 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1300 2300 0 0 {name=l104 lab=r6}
C {sym/pfet.sym} 1640 2220 0 0 {name=NPR7 model=pmos_lvt l=20n nfin=1}
C {sym/pfet.sym} 1400 2220 0 0 {name=NPR8 model=pmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 1400 2380 0 0 {name=NNR7 model=nmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 1400 2500 0 0 {name=NNR8 model=nmos_lvt l=20n nfin=1}
N 1340 2220 1340 2500 {}
N 1340 2220 1380 2220 {}
N 1340 2500 1380 2500 {}
N 1420 2130 1420 2190 {}
N 1420 2160 1660 2160 {}
N 1660 2160 1660 2190 {}
N 1420 2250 1420 2350 {}
N 1660 2250 1660 2350 {}
N 1420 2300 1660 2300 {}
N 1660 2300 1800 2300 {}
N 1420 2410 1420 2470 {}
N 1420 2530 1420 2700 {}
C {devices/lab_pin.sym} 1420 2220 2 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 1660 2220 2 0 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 1620 2220 0 0 {name=l107 lab=r3}
C {devices/lab_pin.sym} 1420 2380 2 0 {name=l108 lab=vss}
C {devices/lab_pin.sym} 1420 2500 2 0 {name=l109 lab=vss}
C {devices/lab_pin.sym} 1380 2380 0 0 {name=l110 lab=r3}
C {devices/lab_pin.sym} 1540 2160 0 0 {name=l111 lab=mp1}
C {devices/lab_pin.sym} 1420 2440 0 0 {name=l112 lab=mr1}
C {devices/lab_pin.sym} 1800 2300 2 0 {name=l113 lab=rpulse_n}
C {sym/pfet.sym} 2200 2220 0 0 {name=NPC1 model=pmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 2200 2380 0 0 {name=NNC1 model=nmos_lvt l=20n nfin=1}
N 2040 2300 2140 2300 {}
N 2140 2220 2140 2380 {}
N 2140 2220 2180 2220 {}
N 2140 2380 2180 2380 {}
N 2220 2020 2220 2190 {}
N 2220 2250 2220 2350 {}
N 2220 2410 2220 2700 {}
N 2220 2300 2680 2300 {}
C {devices/lab_pin.sym} 2220 2220 2 0 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 2220 2380 2 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 2360 2300 0 0 {name=l116 lab=clear_n}
C {sym/pfet.sym} 1400 2100 0 0 {name=NPR9 model=pmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 1640 2380 0 0 {name=NNR9 model=nmos_lvt l=20n nfin=1}
T {clear holds rpulse_n low} 1700 2460 0 0 0.2 0.2 {}
N 1420 2020 1420 2070 {}
N 1660 2410 1660 2700 {}
C {devices/lab_pin.sym} 1420 2100 2 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 1380 2100 0 0 {name=l118 lab=clear}
C {devices/lab_pin.sym} 1660 2380 2 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1620 2380 0 0 {name=l120 lab=clear}
C {sym/pfet.sym} 2500 2220 0 0 {name=NPF1 model=pmos_lvt l=20n nfin=1}
C {sym/pfet.sym} 2740 2220 0 0 {name=NPF2 model=pmos_lvt l=20n nfin=1}
T {NPF1 and NPF2 hold both verdict latches at bad during clear,
so every latch has one state at the operating point} 1960 2730 0 0 0.2 0.2 {}
N 2440 2300 2440 2220 {}
N 2440 2220 2480 2220 {}
N 2680 2300 2680 2220 {}
N 2680 2220 2720 2220 {}
N 2520 2020 2520 2190 {}
N 2760 2020 2760 2190 {}
N 2520 2250 2570 2250 {}
N 2760 2250 2810 2250 {}
C {devices/lab_pin.sym} 2520 2220 2 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 2760 2220 2 0 {name=l122 lab=vdd}
C {devices/lab_pin.sym} 2570 2250 2 0 {name=l123 lab=sa}
C {devices/lab_pin.sym} 2810 2250 2 0 {name=l124 lab=sc}
N 0 3020 4900 3020 {}
N 0 3820 4900 3820 {}
C {devices/lab_pin.sym} 0 3020 0 0 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 0 3820 0 0 {name=l126 lab=vss}
T {1 fin throughout. Set by either long pulse or by clear, reset by rpulse_n.} 100 3850 0 0 0.2 0.2 {}
C {sym/pfet.sym} 200 3220 0 0 {name=NPE1 model=pmos_lvt l=20n nfin=1}
C {sym/pfet.sym} 440 3220 0 0 {name=NPE2 model=pmos_lvt l=20n nfin=1}
C {sym/pfet.sym} 680 3220 0 0 {name=NPE3 model=pmos_lvt l=20n nfin=1}
C {sym/pfet.sym} 920 3220 0 0 {name=NPE4 model=pmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 200 3380 0 0 {name=NNE1 model=nmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 200 3500 0 0 {name=NNE2 model=nmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 200 3620 0 0 {name=NNE3 model=nmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 200 3740 0 0 {name=NNE4 model=nmos_lvt l=20n nfin=1}
N 40 3300 140 3300 {}
N 140 3220 140 3380 {}
N 140 3220 180 3220 {}
N 140 3380 180 3380 {}
N 220 3020 220 3190 {}
N 460 3020 460 3190 {}
N 700 3020 700 3190 {}
N 940 3020 940 3190 {}
N 220 3250 220 3350 {}
N 460 3250 460 3300 {}
N 700 3250 700 3300 {}
N 940 3250 940 3300 {}
N 220 3300 1040 3300 {}
N 220 3410 220 3470 {}
N 220 3530 220 3590 {}
N 220 3650 220 3710 {}
N 220 3770 220 3820 {}
C {devices/lab_pin.sym} 40 3300 0 0 {name=l127 lab=long_up_n}
C {devices/lab_pin.sym} 220 3220 2 0 {name=l128 lab=vdd}
C {devices/lab_pin.sym} 460 3220 2 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 700 3220 2 0 {name=l130 lab=vdd}
C {devices/lab_pin.sym} 940 3220 2 0 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 420 3220 0 0 {name=l132 lab=long_dn_n}
C {devices/lab_pin.sym} 660 3220 0 0 {name=l133 lab=clear_n}
C {devices/lab_pin.sym} 900 3220 0 0 {name=l134 lab=err_b}
C {devices/lab_pin.sym} 220 3380 2 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 220 3500 2 0 {name=l136 lab=vss}
C {devices/lab_pin.sym} 220 3620 2 0 {name=l137 lab=vss}
C {devices/lab_pin.sym} 220 3740 2 0 {name=l138 lab=vss}
C {devices/lab_pin.sym} 180 3500 0 0 {name=l139 lab=long_dn_n}
C {devices/lab_pin.sym} 180 3620 0 0 {name=l140 lab=clear_n}
C {devices/lab_pin.sym} 180 3740 0 0 {name=l141 lab=err_b}
C {devices/lab_pin.sym} 220 3440 0 0 {name=l142 lab=me1}
C {devices/lab_pin.sym} 220 3560 0 0 {name=l143 lab=me2}
C {devices/lab_pin.sym} 220 3680 0 0 {name=l144 lab=me3}
C {devices/lab_pin.sym} 1000 3300 0 0 {name=l145 lab=err}
C {sym/pfet.sym} 1100 3220 0 0 {name=NPE5 model=pmos_lvt l=20n nfin=1}
C {sym/pfet.sym} 1340 3220 0 0 {name=NPE6 model=pmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 1100 3380 0 0 {name=NNE5 model=nmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 1100 3500 0 0 {name=NNE6 model=nmos_lvt l=20n nfin=1}
N 1040 3220 1040 3380 {}
N 1040 3220 1080 3220 {}
N 1040 3380 1080 3380 {}
N 1120 3020 1120 3190 {}
N 1360 3020 1360 3190 {}
N 1120 3250 1120 3350 {}
N 1360 3250 1360 3300 {}
N 1120 3300 1460 3300 {}
N 1120 3410 1120 3470 {}
N 1120 3530 1120 3820 {}
C {devices/lab_pin.sym} 1120 3220 2 0 {name=l146 lab=vdd}
C {devices/lab_pin.sym} 1360 3220 2 0 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 1320 3220 0 0 {name=l148 lab=rpulse_n}
C {devices/lab_pin.sym} 1120 3380 2 0 {name=l149 lab=vss}
C {devices/lab_pin.sym} 1120 3500 2 0 {name=l150 lab=vss}
C {devices/lab_pin.sym} 1080 3500 0 0 {name=l151 lab=rpulse_n}
C {devices/lab_pin.sym} 1120 3440 0 0 {name=l152 lab=me4}
C {devices/lab_pin.sym} 1460 3300 2 0 {name=l153 lab=err_b}
T {1 fin throughout. su and sd rise with UP and DN and are reset by rpulse_n.} 1600 3850 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1800 3220 0 0 {name=NPS1 model=pmos_lvt l=20n nfin=1}
C {sym/pfet.sym} 2040 3220 0 0 {name=NPS2 model=pmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 1800 3380 0 0 {name=NNS1 model=nmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 1800 3500 0 0 {name=NNS2 model=nmos_lvt l=20n nfin=1}
N 1660 3300 1740 3300 {}
N 1740 3220 1740 3380 {}
N 1740 3220 1780 3220 {}
N 1740 3380 1780 3380 {}
N 1820 3020 1820 3190 {}
N 2060 3020 2060 3190 {}
N 1820 3250 1820 3350 {}
N 2060 3250 2060 3300 {}
N 1820 3300 2240 3300 {}
N 1820 3410 1820 3470 {}
N 1820 3530 1820 3820 {}
C {devices/lab_pin.sym} 1660 3300 0 0 {name=l154 lab=wu1}
C {devices/lab_pin.sym} 1820 3220 2 0 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 2060 3220 2 0 {name=l156 lab=vdd}
C {devices/lab_pin.sym} 2020 3220 0 0 {name=l157 lab=su_b}
C {devices/lab_pin.sym} 1820 3380 2 0 {name=l158 lab=vss}
C {devices/lab_pin.sym} 1820 3500 2 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1780 3500 0 0 {name=l160 lab=su_b}
C {devices/lab_pin.sym} 1820 3440 0 0 {name=l161 lab=ms1}
C {devices/lab_pin.sym} 2200 3300 0 0 {name=l162 lab=su}
C {sym/pfet.sym} 2300 3220 0 0 {name=NPS3 model=pmos_lvt l=20n nfin=1}
C {sym/pfet.sym} 2540 3220 0 0 {name=NPS4 model=pmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 2300 3380 0 0 {name=NNS3 model=nmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 2300 3500 0 0 {name=NNS4 model=nmos_lvt l=20n nfin=1}
N 2240 3220 2240 3380 {}
N 2240 3220 2280 3220 {}
N 2240 3380 2280 3380 {}
N 2320 3020 2320 3190 {}
N 2560 3020 2560 3190 {}
N 2320 3250 2320 3350 {}
N 2560 3250 2560 3300 {}
N 2320 3300 2680 3300 {}
N 2320 3410 2320 3470 {}
N 2320 3530 2320 3820 {}
C {devices/lab_pin.sym} 2320 3220 2 0 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 2560 3220 2 0 {name=l164 lab=vdd}
C {devices/lab_pin.sym} 2520 3220 0 0 {name=l165 lab=rpulse_n}
C {devices/lab_pin.sym} 2320 3380 2 0 {name=l166 lab=vss}
C {devices/lab_pin.sym} 2320 3500 2 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 2280 3500 0 0 {name=l168 lab=rpulse_n}
C {devices/lab_pin.sym} 2320 3440 0 0 {name=l169 lab=ms2}
C {devices/lab_pin.sym} 2680 3300 2 0 {name=l170 lab=su_b}
C {sym/pfet.sym} 3000 3220 0 0 {name=NPS5 model=pmos_lvt l=20n nfin=1}
C {sym/pfet.sym} 3240 3220 0 0 {name=NPS6 model=pmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 3000 3380 0 0 {name=NNS5 model=nmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 3000 3500 0 0 {name=NNS6 model=nmos_lvt l=20n nfin=1}
N 2860 3300 2940 3300 {}
N 2940 3220 2940 3380 {}
N 2940 3220 2980 3220 {}
N 2940 3380 2980 3380 {}
N 3020 3020 3020 3190 {}
N 3260 3020 3260 3190 {}
N 3020 3250 3020 3350 {}
N 3260 3250 3260 3300 {}
N 3020 3300 3440 3300 {}
N 3020 3410 3020 3470 {}
N 3020 3530 3020 3820 {}
C {devices/lab_pin.sym} 2860 3300 0 0 {name=l171 lab=wd1}
C {devices/lab_pin.sym} 3020 3220 2 0 {name=l172 lab=vdd}
C {devices/lab_pin.sym} 3260 3220 2 0 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 3220 3220 0 0 {name=l174 lab=sd_b}
C {devices/lab_pin.sym} 3020 3380 2 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 3020 3500 2 0 {name=l176 lab=vss}
C {devices/lab_pin.sym} 2980 3500 0 0 {name=l177 lab=sd_b}
C {devices/lab_pin.sym} 3020 3440 0 0 {name=l178 lab=ms3}
C {devices/lab_pin.sym} 3400 3300 0 0 {name=l179 lab=sd}
C {sym/pfet.sym} 3500 3220 0 0 {name=NPS7 model=pmos_lvt l=20n nfin=1}
C {sym/pfet.sym} 3740 3220 0 0 {name=NPS8 model=pmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 3500 3380 0 0 {name=NNS7 model=nmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 3500 3500 0 0 {name=NNS8 model=nmos_lvt l=20n nfin=1}
N 3440 3220 3440 3380 {}
N 3440 3220 3480 3220 {}
N 3440 3380 3480 3380 {}
N 3520 3020 3520 3190 {}
N 3760 3020 3760 3190 {}
N 3520 3250 3520 3350 {}
N 3760 3250 3760 3300 {}
N 3520 3300 3880 3300 {}
N 3520 3410 3520 3470 {}
N 3520 3530 3520 3820 {}
C {devices/lab_pin.sym} 3520 3220 2 0 {name=l180 lab=vdd}
C {devices/lab_pin.sym} 3760 3220 2 0 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 3720 3220 0 0 {name=l182 lab=rpulse_n}
C {devices/lab_pin.sym} 3520 3380 2 0 {name=l183 lab=vss}
C {devices/lab_pin.sym} 3520 3500 2 0 {name=l184 lab=vss}
C {devices/lab_pin.sym} 3480 3500 0 0 {name=l185 lab=rpulse_n}
C {devices/lab_pin.sym} 3520 3440 0 0 {name=l186 lab=ms4}
C {devices/lab_pin.sym} 3880 3300 2 0 {name=l187 lab=sd_b}
T {bad unless both pulses came and neither was long} 4100 3850 0 0 0.2 0.2 {}
C {sym/pfet.sym} 4200 3220 0 0 {name=NPB1 model=pmos_lvt l=20n nfin=1}
C {sym/pfet.sym} 4440 3220 0 0 {name=NPB2 model=pmos_lvt l=20n nfin=1}
C {sym/pfet.sym} 4680 3220 0 0 {name=NPB3 model=pmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 4200 3380 0 0 {name=NNB1 model=nmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 4200 3500 0 0 {name=NNB2 model=nmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 4200 3620 0 0 {name=NNB3 model=nmos_lvt l=20n nfin=1}
N 4040 3300 4140 3300 {}
N 4140 3220 4140 3380 {}
N 4140 3220 4180 3220 {}
N 4140 3380 4180 3380 {}
N 4220 3020 4220 3190 {}
N 4460 3020 4460 3190 {}
N 4700 3020 4700 3190 {}
N 4220 3250 4220 3350 {}
N 4460 3250 4460 3300 {}
N 4700 3250 4700 3300 {}
N 4220 3300 4860 3300 {}
N 4220 3410 4220 3470 {}
N 4220 3530 4220 3590 {}
N 4220 3650 4220 3820 {}
C {devices/lab_pin.sym} 4040 3300 0 0 {name=l188 lab=err_b}
C {devices/lab_pin.sym} 4220 3220 2 0 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 4460 3220 2 0 {name=l190 lab=vdd}
C {devices/lab_pin.sym} 4700 3220 2 0 {name=l191 lab=vdd}
C {devices/lab_pin.sym} 4420 3220 0 0 {name=l192 lab=su}
C {devices/lab_pin.sym} 4660 3220 0 0 {name=l193 lab=sd}
C {devices/lab_pin.sym} 4220 3380 2 0 {name=l194 lab=vss}
C {devices/lab_pin.sym} 4220 3500 2 0 {name=l195 lab=vss}
C {devices/lab_pin.sym} 4220 3620 2 0 {name=l196 lab=vss}
C {devices/lab_pin.sym} 4180 3500 0 0 {name=l197 lab=su}
C {devices/lab_pin.sym} 4180 3620 0 0 {name=l198 lab=sd}
C {devices/lab_pin.sym} 4220 3440 0 0 {name=l199 lab=mb1}
C {devices/lab_pin.sym} 4220 3560 0 0 {name=l200 lab=mb2}
C {devices/lab_pin.sym} 4860 3300 2 0 {name=l201 lab=bad}
T {1 fin throughout. LA closes as ref falls, LB passes it while ref is low and LC shows it
from the next ref rise. Each latch inverts.} 100 4720 0 0 0.2 0.2 {}
C {sym/pfet.sym} 200 4480 3 0 {name=NLA2 model=pmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 200 4320 1 0 {name=NLA1 model=nmos_lvt l=20n nfin=1}
C {sym/pfet.sym} 400 4320 0 0 {name=NLA4 model=pmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 400 4480 0 0 {name=NLA3 model=nmos_lvt l=20n nfin=1}
C {sym/pfet.sym} 600 4320 0 0 {name=NLA6 model=pmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 600 4480 0 0 {name=NLA5 model=nmos_lvt l=20n nfin=1}
C {sym/pfet.sym} 730 4480 3 0 {name=NLA8 model=pmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 730 4320 1 0 {name=NLA7 model=nmos_lvt l=20n nfin=1}
N 60 4400 170 4400 {}
N 170 4340 170 4460 {}
N 230 4340 230 4460 {}
N 200 4340 200 4365 {}
N 200 4460 200 4435 {}
N 230 4400 340 4400 {}
N 340 4320 340 4480 {}
N 340 4320 380 4320 {}
N 340 4480 380 4480 {}
N 420 4290 420 4250 {}
N 420 4350 420 4450 {}
N 420 4510 420 4550 {}
N 420 4400 540 4400 {}
N 540 4320 540 4480 {}
N 540 4320 580 4320 {}
N 540 4480 580 4480 {}
N 620 4290 620 4250 {}
N 620 4350 620 4450 {}
N 620 4510 620 4550 {}
N 620 4400 700 4400 {}
N 700 4340 700 4460 {}
N 760 4340 760 4460 {}
N 730 4340 730 4365 {}
N 730 4460 730 4435 {}
N 760 4400 800 4400 {}
N 800 4400 800 4600 {}
N 800 4600 280 4600 {}
N 280 4600 280 4400 {}
C {devices/lab_pin.sym} 60 4400 0 0 {name=l202 lab=bad}
C {devices/lab_pin.sym} 200 4300 0 0 {name=l203 lab=ref}
C {devices/lab_pin.sym} 200 4500 0 0 {name=l204 lab=r1}
C {devices/lab_pin.sym} 200 4365 2 0 {name=l205 lab=vss}
C {devices/lab_pin.sym} 200 4435 2 0 {name=l206 lab=vdd}
C {devices/lab_pin.sym} 320 4400 0 0 {name=l207 lab=sa}
C {devices/lab_pin.sym} 420 4250 2 0 {name=l208 lab=vdd}
C {devices/lab_pin.sym} 420 4320 2 0 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 420 4480 2 0 {name=l210 lab=vss}
C {devices/lab_pin.sym} 420 4550 2 0 {name=l211 lab=vss}
C {devices/lab_pin.sym} 500 4400 0 0 {name=l212 lab=qa}
C {devices/lab_pin.sym} 620 4250 2 0 {name=l213 lab=vdd}
C {devices/lab_pin.sym} 620 4320 2 0 {name=l214 lab=vdd}
C {devices/lab_pin.sym} 620 4480 2 0 {name=l215 lab=vss}
C {devices/lab_pin.sym} 620 4550 2 0 {name=l216 lab=vss}
C {devices/lab_pin.sym} 680 4400 0 0 {name=l217 lab=fa}
C {devices/lab_pin.sym} 730 4300 0 0 {name=l218 lab=r1}
C {devices/lab_pin.sym} 730 4500 0 0 {name=l219 lab=ref}
C {devices/lab_pin.sym} 730 4365 2 0 {name=l220 lab=vss}
C {devices/lab_pin.sym} 730 4435 2 0 {name=l221 lab=vdd}
C {sym/pfet.sym} 1200 4480 3 0 {name=NLB2 model=pmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 1200 4320 1 0 {name=NLB1 model=nmos_lvt l=20n nfin=1}
C {sym/pfet.sym} 1400 4320 0 0 {name=NLB4 model=pmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 1400 4480 0 0 {name=NLB3 model=nmos_lvt l=20n nfin=1}
C {sym/pfet.sym} 1600 4320 0 0 {name=NLB6 model=pmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 1600 4480 0 0 {name=NLB5 model=nmos_lvt l=20n nfin=1}
C {sym/pfet.sym} 1730 4480 3 0 {name=NLB8 model=pmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 1730 4320 1 0 {name=NLB7 model=nmos_lvt l=20n nfin=1}
N 1060 4400 1170 4400 {}
N 1170 4340 1170 4460 {}
N 1230 4340 1230 4460 {}
N 1200 4340 1200 4365 {}
N 1200 4460 1200 4435 {}
N 1230 4400 1340 4400 {}
N 1340 4320 1340 4480 {}
N 1340 4320 1380 4320 {}
N 1340 4480 1380 4480 {}
N 1420 4290 1420 4250 {}
N 1420 4350 1420 4450 {}
N 1420 4510 1420 4550 {}
N 1420 4400 1540 4400 {}
N 1540 4320 1540 4480 {}
N 1540 4320 1580 4320 {}
N 1540 4480 1580 4480 {}
N 1620 4290 1620 4250 {}
N 1620 4350 1620 4450 {}
N 1620 4510 1620 4550 {}
N 1620 4400 1700 4400 {}
N 1700 4340 1700 4460 {}
N 1760 4340 1760 4460 {}
N 1730 4340 1730 4365 {}
N 1730 4460 1730 4435 {}
N 1760 4400 1800 4400 {}
N 1800 4400 1800 4600 {}
N 1800 4600 1280 4600 {}
N 1280 4600 1280 4400 {}
C {devices/lab_pin.sym} 1060 4400 0 0 {name=l222 lab=qa}
C {devices/lab_pin.sym} 1200 4300 0 0 {name=l223 lab=r1}
C {devices/lab_pin.sym} 1200 4500 0 0 {name=l224 lab=ref}
C {devices/lab_pin.sym} 1200 4365 2 0 {name=l225 lab=vss}
C {devices/lab_pin.sym} 1200 4435 2 0 {name=l226 lab=vdd}
C {devices/lab_pin.sym} 1320 4400 0 0 {name=l227 lab=sb}
C {devices/lab_pin.sym} 1420 4250 2 0 {name=l228 lab=vdd}
C {devices/lab_pin.sym} 1420 4320 2 0 {name=l229 lab=vdd}
C {devices/lab_pin.sym} 1420 4480 2 0 {name=l230 lab=vss}
C {devices/lab_pin.sym} 1420 4550 2 0 {name=l231 lab=vss}
C {devices/lab_pin.sym} 1500 4400 0 0 {name=l232 lab=qb}
C {devices/lab_pin.sym} 1620 4250 2 0 {name=l233 lab=vdd}
C {devices/lab_pin.sym} 1620 4320 2 0 {name=l234 lab=vdd}
C {devices/lab_pin.sym} 1620 4480 2 0 {name=l235 lab=vss}
C {devices/lab_pin.sym} 1620 4550 2 0 {name=l236 lab=vss}
C {devices/lab_pin.sym} 1680 4400 0 0 {name=l237 lab=fb}
C {devices/lab_pin.sym} 1730 4300 0 0 {name=l238 lab=ref}
C {devices/lab_pin.sym} 1730 4500 0 0 {name=l239 lab=r1}
C {devices/lab_pin.sym} 1730 4365 2 0 {name=l240 lab=vss}
C {devices/lab_pin.sym} 1730 4435 2 0 {name=l241 lab=vdd}
C {sym/pfet.sym} 2200 4480 3 0 {name=NLC2 model=pmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 2200 4320 1 0 {name=NLC1 model=nmos_lvt l=20n nfin=1}
C {sym/pfet.sym} 2400 4320 0 0 {name=NLC4 model=pmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 2400 4480 0 0 {name=NLC3 model=nmos_lvt l=20n nfin=1}
C {sym/pfet.sym} 2600 4320 0 0 {name=NLC6 model=pmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 2600 4480 0 0 {name=NLC5 model=nmos_lvt l=20n nfin=1}
C {sym/pfet.sym} 2730 4480 3 0 {name=NLC8 model=pmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 2730 4320 1 0 {name=NLC7 model=nmos_lvt l=20n nfin=1}
N 2060 4400 2170 4400 {}
N 2170 4340 2170 4460 {}
N 2230 4340 2230 4460 {}
N 2200 4340 2200 4365 {}
N 2200 4460 2200 4435 {}
N 2230 4400 2340 4400 {}
N 2340 4320 2340 4480 {}
N 2340 4320 2380 4320 {}
N 2340 4480 2380 4480 {}
N 2420 4290 2420 4250 {}
N 2420 4350 2420 4450 {}
N 2420 4510 2420 4550 {}
N 2420 4400 2540 4400 {}
N 2540 4320 2540 4480 {}
N 2540 4320 2580 4320 {}
N 2540 4480 2580 4480 {}
N 2620 4290 2620 4250 {}
N 2620 4350 2620 4450 {}
N 2620 4510 2620 4550 {}
N 2620 4400 2700 4400 {}
N 2700 4340 2700 4460 {}
N 2760 4340 2760 4460 {}
N 2730 4340 2730 4365 {}
N 2730 4460 2730 4435 {}
N 2760 4400 2800 4400 {}
N 2800 4400 2800 4600 {}
N 2800 4600 2280 4600 {}
N 2280 4600 2280 4400 {}
C {devices/lab_pin.sym} 2060 4400 0 0 {name=l242 lab=qb}
C {devices/lab_pin.sym} 2200 4300 0 0 {name=l243 lab=ref}
C {devices/lab_pin.sym} 2200 4500 0 0 {name=l244 lab=r1}
C {devices/lab_pin.sym} 2200 4365 2 0 {name=l245 lab=vss}
C {devices/lab_pin.sym} 2200 4435 2 0 {name=l246 lab=vdd}
C {devices/lab_pin.sym} 2320 4400 0 0 {name=l247 lab=sc}
C {devices/lab_pin.sym} 2420 4250 2 0 {name=l248 lab=vdd}
C {devices/lab_pin.sym} 2420 4320 2 0 {name=l249 lab=vdd}
C {devices/lab_pin.sym} 2420 4480 2 0 {name=l250 lab=vss}
C {devices/lab_pin.sym} 2420 4550 2 0 {name=l251 lab=vss}
C {devices/lab_pin.sym} 2500 4400 0 0 {name=l252 lab=qc}
C {devices/lab_pin.sym} 2620 4250 2 0 {name=l253 lab=vdd}
C {devices/lab_pin.sym} 2620 4320 2 0 {name=l254 lab=vdd}
C {devices/lab_pin.sym} 2620 4480 2 0 {name=l255 lab=vss}
C {devices/lab_pin.sym} 2620 4550 2 0 {name=l256 lab=vss}
C {devices/lab_pin.sym} 2680 4400 0 0 {name=l257 lab=fc}
C {devices/lab_pin.sym} 2730 4300 0 0 {name=l258 lab=r1}
C {devices/lab_pin.sym} 2730 4500 0 0 {name=l259 lab=ref}
C {devices/lab_pin.sym} 2730 4365 2 0 {name=l260 lab=vss}
C {devices/lab_pin.sym} 2730 4435 2 0 {name=l261 lab=vdd}
T {2 fins, drives the slip port.
slip is forced high by clear.} 3060 4720 0 0 0.2 0.2 {}
C {sym/pfet.sym} 3200 4320 0 0 {name=NPO1 model=pmos_lvt l=20n nfin=2}
C {sym/pfet.sym} 3440 4320 0 0 {name=NPO2 model=pmos_lvt l=20n nfin=2}
C {sym/nfet.sym} 3200 4480 0 0 {name=NNO1 model=nmos_lvt l=20n nfin=2}
C {sym/nfet.sym} 3200 4600 0 0 {name=NNO2 model=nmos_lvt l=20n nfin=2}
N 3060 4400 3140 4400 {}
N 3140 4320 3140 4480 {}
N 3140 4320 3180 4320 {}
N 3140 4480 3180 4480 {}
N 3220 4290 3220 4250 {}
N 3460 4290 3460 4250 {}
N 3220 4350 3220 4450 {}
N 3460 4350 3460 4400 {}
N 3220 4400 3600 4400 {}
N 3220 4510 3220 4570 {}
N 3220 4630 3220 4670 {}
C {devices/lab_pin.sym} 3060 4400 0 0 {name=l262 lab=qc}
C {devices/lab_pin.sym} 3220 4250 2 0 {name=l263 lab=vdd}
C {devices/lab_pin.sym} 3460 4250 2 0 {name=l264 lab=vdd}
C {devices/lab_pin.sym} 3220 4320 2 0 {name=l265 lab=vdd}
C {devices/lab_pin.sym} 3460 4320 2 0 {name=l266 lab=vdd}
C {devices/lab_pin.sym} 3420 4320 0 0 {name=l267 lab=clear_n}
C {devices/lab_pin.sym} 3220 4480 2 0 {name=l268 lab=vss}
C {devices/lab_pin.sym} 3220 4600 2 0 {name=l269 lab=vss}
C {devices/lab_pin.sym} 3180 4600 0 0 {name=l270 lab=clear_n}
C {devices/lab_pin.sym} 3220 4540 0 0 {name=l271 lab=mo1}
C {devices/lab_pin.sym} 3220 4670 2 0 {name=l272 lab=vss}

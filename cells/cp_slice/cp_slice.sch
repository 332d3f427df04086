v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp_slice.sch  one 12.5 uA differential pump slice} 0 -360 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -260 0 0 {name=p1 lab=sw0}
C {devices/ipin.sym} 100 -260 0 0 {name=p2 lab=sw1}
C {devices/ipin.sym} 200 -260 0 0 {name=p3 lab=sw2}
C {devices/ipin.sym} 300 -260 0 0 {name=p4 lab=sw3}
C {devices/ipin.sym} 400 -260 0 0 {name=p5 lab=sw4}
C {devices/ipin.sym} 500 -260 0 0 {name=p6 lab=sw5}
C {devices/ipin.sym} 600 -260 0 0 {name=p7 lab=sw6}
C {devices/ipin.sym} 700 -260 0 0 {name=p8 lab=sw7}
C {devices/ipin.sym} 1940 175 0 0 {name=p9 lab=en}
C {devices/iopin.sym} 600 350 0 0 {name=p10 lab=outp}
C {devices/iopin.sym} 1300 350 0 0 {name=p11 lab=outn}
C {devices/iopin.sym} 800 -260 0 0 {name=p12 lab=dump_p}
C {devices/iopin.sym} 900 -260 0 0 {name=p13 lab=dump_n}
C {devices/ipin.sym} 2220 40 0 0 {name=p14 lab=biasp}
C {devices/ipin.sym} 2220 400 0 0 {name=p15 lab=gate_p}
C {devices/ipin.sym} 2420 400 0 0 {name=p16 lab=gate_n}
C {devices/iopin.sym} 1600 350 0 0 {name=p17 lab=copy_p}
C {devices/iopin.sym} 1850 350 0 0 {name=p18 lab=copy_n}
C {devices/ipin.sym} 1000 -260 0 0 {name=p19 lab=vgl}
C {devices/ipin.sym} 1100 -260 0 0 {name=p20 lab=vgh}
C {devices/iopin.sym} 1200 -260 0 0 {name=p21 lab=vdd}
C {devices/iopin.sym} 1300 -260 0 0 {name=p22 lab=vss}
T {outp side} 160 -60 0 0 0.3 0.3 {}
T {NPA and NNB are the 12.5 uA sources, 8 fins at 40n for a low Vdsat.} 160 -30 0 0 0.2 0.2 {}
T {Each source is steered between outp and dump_p and never turns off. NPO and NPD are 8 fins so their low Vsg leaves NPA its headroom, NNO and NND 4 fins, saturated at 12.5 uA.} 160 -5 0 0 0.2 0.2 {}
T {NPX and NNX copy the switch they sit beside, with floating sources, to cancel its overlap charge.} 160 20 0 0 0.2 0.2 {}
C {sym/pfet.sym} 200 100 0 0 {name=NPA model=pmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 220 70 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=gp}
C {devices/lab_pin.sym} 220 100 2 0 {name=l3 lab=vdd}
C {sym/pfet.sym} 200 250 0 0 {name=NPO model=pmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 180 250 0 0 {name=l4 lab=sw0}
C {devices/lab_pin.sym} 220 250 2 0 {name=l5 lab=vdd}
C {sym/pfet.sym} 350 250 0 0 {name=NPD model=pmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 330 250 0 0 {name=l6 lab=sw1}
C {devices/lab_pin.sym} 370 250 2 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 370 280 0 0 {name=l8 lab=dump_p}
C {sym/pfet.sym} 500 250 0 0 {name=NPX model=pmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 480 250 0 0 {name=l9 lab=sw1}
C {devices/lab_pin.sym} 520 250 2 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 520 220 0 0 {name=l11 lab=fpp}
N 220 130 220 175 {lab=ap}
N 220 175 220 220 {lab=ap}
N 220 175 370 175 {lab=ap}
N 370 175 370 220 {lab=ap}
C {devices/lab_pin.sym} 220 175 0 0 {name=l12 lab=ap}
C {sym/nfet.sym} 200 450 0 0 {name=NNO model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 180 450 0 0 {name=l13 lab=sw7}
C {devices/lab_pin.sym} 220 450 2 0 {name=l14 lab=vss}
C {sym/nfet.sym} 350 450 0 0 {name=NND model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 330 450 0 0 {name=l15 lab=sw6}
C {devices/lab_pin.sym} 370 450 2 0 {name=l16 lab=vss}
C {devices/lab_pin.sym} 370 420 0 0 {name=l17 lab=dump_p}
C {sym/nfet.sym} 500 450 0 0 {name=NNX model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 480 450 0 0 {name=l18 lab=sw6}
C {devices/lab_pin.sym} 520 450 2 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 520 480 0 0 {name=l20 lab=fnp}
N 220 280 220 350 {lab=outp}
N 220 350 220 420 {lab=outp}
N 220 350 520 350 {lab=outp}
N 520 280 520 350 {lab=outp}
N 520 350 520 420 {lab=outp}
N 520 350 600 350 {lab=outp}
C {sym/nfet.sym} 200 600 0 0 {name=NNB model=nmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 180 600 0 0 {name=l21 lab=gnp}
C {devices/lab_pin.sym} 220 630 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 220 600 2 0 {name=l23 lab=vss}
N 220 480 220 520 {lab=bp}
N 220 520 220 570 {lab=bp}
N 220 520 370 520 {lab=bp}
N 370 520 370 480 {lab=bp}
C {devices/lab_pin.sym} 220 520 0 0 {name=l24 lab=bp}
T {outn side, the same} 860 -60 0 0 0.3 0.3 {}
C {sym/pfet.sym} 900 100 0 0 {name=NPA2 model=pmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 920 70 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 880 100 0 0 {name=l26 lab=gp}
C {devices/lab_pin.sym} 920 100 2 0 {name=l27 lab=vdd}
C {sym/pfet.sym} 900 250 0 0 {name=NPO2 model=pmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 880 250 0 0 {name=l28 lab=sw2}
C {devices/lab_pin.sym} 920 250 2 0 {name=l29 lab=vdd}
C {sym/pfet.sym} 1050 250 0 0 {name=NPD2 model=pmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 1030 250 0 0 {name=l30 lab=sw3}
C {devices/lab_pin.sym} 1070 250 2 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1070 280 0 0 {name=l32 lab=dump_n}
C {sym/pfet.sym} 1200 250 0 0 {name=NPX2 model=pmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l33 lab=sw3}
C {devices/lab_pin.sym} 1220 250 2 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l35 lab=fpn}
N 920 130 920 175 {lab=an}
N 920 175 920 220 {lab=an}
N 920 175 1070 175 {lab=an}
N 1070 175 1070 220 {lab=an}
C {devices/lab_pin.sym} 920 175 0 0 {name=l36 lab=an}
C {sym/nfet.sym} 900 450 0 0 {name=NNO2 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 880 450 0 0 {name=l37 lab=sw5}
C {devices/lab_pin.sym} 920 450 2 0 {name=l38 lab=vss}
C {sym/nfet.sym} 1050 450 0 0 {name=NND2 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1030 450 0 0 {name=l39 lab=sw4}
C {devices/lab_pin.sym} 1070 450 2 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} 1070 420 0 0 {name=l41 lab=dump_n}
C {sym/nfet.sym} 1200 450 0 0 {name=NNX2 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1180 450 0 0 {name=l42 lab=sw4}
C {devices/lab_pin.sym} 1220 450 2 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l44 lab=fnn}
N 920 280 920 350 {lab=outn}
N 920 350 920 420 {lab=outn}
N 920 350 1220 350 {lab=outn}
N 1220 280 1220 350 {lab=outn}
N 1220 350 1220 420 {lab=outn}
N 1220 350 1300 350 {lab=outn}
C {sym/nfet.sym} 900 600 0 0 {name=NNB2 model=nmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 880 600 0 0 {name=l45 lab=gnn}
C {devices/lab_pin.sym} 920 630 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 920 600 2 0 {name=l47 lab=vss}
N 920 480 920 520 {lab=bn}
N 920 520 920 570 {lab=bn}
N 920 520 1070 520 {lab=bn}
N 1070 520 1070 480 {lab=bn}
C {devices/lab_pin.sym} 920 520 0 0 {name=l48 lab=bn}
T {replica legs} 1460 -60 0 0 0.3 0.3 {}
T {Copies of a source, its switch held on and the other source; copy_p and copy_n go to the replica servos, so the slice's own mismatch is in its loop.} 1460 -30 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1500 100 0 0 {name=NRPA model=pmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 1520 70 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l50 lab=gp}
C {devices/lab_pin.sym} 1520 100 2 0 {name=l51 lab=vdd}
C {sym/pfet.sym} 1500 250 0 0 {name=NRPS model=pmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l52 lab=vgl}
C {devices/lab_pin.sym} 1520 250 2 0 {name=l53 lab=vdd}
C {sym/nfet.sym} 1500 450 0 0 {name=NRNS model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1480 450 0 0 {name=l54 lab=vgh}
C {devices/lab_pin.sym} 1520 450 2 0 {name=l55 lab=vss}
C {sym/nfet.sym} 1500 600 0 0 {name=NRNB model=nmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l56 lab=gnp}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1520 600 2 0 {name=l58 lab=vss}
N 1520 130 1520 220 {lab=rap}
C {devices/lab_pin.sym} 1520 175 0 0 {name=l59 lab=rap}
N 1520 280 1520 350 {lab=copy_p}
N 1520 350 1520 420 {lab=copy_p}
N 1520 350 1600 350 {lab=copy_p}
N 1520 480 1520 570 {lab=rbp}
C {devices/lab_pin.sym} 1520 525 0 0 {name=l60 lab=rbp}
C {sym/pfet.sym} 1750 100 0 0 {name=NRPA2 model=pmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 1770 70 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1730 100 0 0 {name=l62 lab=gp}
C {devices/lab_pin.sym} 1770 100 2 0 {name=l63 lab=vdd}
C {sym/pfet.sym} 1750 250 0 0 {name=NRPS2 model=pmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 1730 250 0 0 {name=l64 lab=vgl}
C {devices/lab_pin.sym} 1770 250 2 0 {name=l65 lab=vdd}
C {sym/nfet.sym} 1750 450 0 0 {name=NRNS2 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1730 450 0 0 {name=l66 lab=vgh}
C {devices/lab_pin.sym} 1770 450 2 0 {name=l67 lab=vss}
C {sym/nfet.sym} 1750 600 0 0 {name=NRNB2 model=nmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 1730 600 0 0 {name=l68 lab=gnn}
C {devices/lab_pin.sym} 1770 630 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 1770 600 2 0 {name=l70 lab=vss}
N 1770 130 1770 220 {lab=ran}
C {devices/lab_pin.sym} 1770 175 0 0 {name=l71 lab=ran}
N 1770 280 1770 350 {lab=copy_n}
N 1770 350 1770 420 {lab=copy_n}
N 1770 350 1850 350 {lab=copy_n}
N 1770 480 1770 570 {lab=rbn}
C {devices/lab_pin.sym} 1770 525 0 0 {name=l72 lab=rbn}
T {enable} 1960 -60 0 0 0.3 0.3 {}
T {1-fin static switches: with en low, gp goes to vdd, gnp and gnn to vss, and gate_p and gate_n are let go} 1960 -30 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2000 100 0 0 {name=NEI2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2020 70 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 2020 100 2 0 {name=l74 lab=vdd}
C {sym/nfet.sym} 2000 250 0 0 {name=NEI1 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2020 280 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 2020 250 2 0 {name=l76 lab=vss}
N 1980 100 1960 100 {lab=en}
N 1960 100 1960 175 {lab=en}
N 1960 175 1960 250 {lab=en}
N 1960 250 1980 250 {lab=en}
N 1940 175 1960 175 {lab=en}
N 2020 130 2020 175 {lab=enb}
N 2020 175 2020 220 {lab=enb}
N 2020 175 2080 175 {lab=enb}
C {devices/lab_pin.sym} 2080 175 2 0 {name=l77 lab=enb}
C {sym/pfet.sym} 2200 100 0 0 {name=NEP1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l78 lab=enb}
C {devices/lab_pin.sym} 2220 100 2 0 {name=l79 lab=vdd}
N 2220 40 2220 70 {lab=biasp}
C {sym/pfet.sym} 2350 100 0 0 {name=NEP2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2330 100 0 0 {name=l80 lab=en}
C {devices/lab_pin.sym} 2370 70 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 2370 100 2 0 {name=l82 lab=vdd}
N 2220 130 2220 160 {lab=gp}
N 2220 160 2370 160 {lab=gp}
N 2370 130 2370 160 {lab=gp}
C {devices/lab_pin.sym} 2370 160 2 0 {name=l83 lab=gp}
C {sym/nfet.sym} 2200 450 0 0 {name=NEN1 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2180 450 0 0 {name=l84 lab=en}
C {devices/lab_pin.sym} 2220 450 2 0 {name=l85 lab=vss}
N 2220 400 2220 420 {lab=gate_p}
C {sym/nfet.sym} 2200 600 0 0 {name=NEN2 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l86 lab=enb}
C {devices/lab_pin.sym} 2220 630 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 2220 600 2 0 {name=l88 lab=vss}
N 2220 480 2220 525 {lab=gnp}
N 2220 525 2220 570 {lab=gnp}
N 2220 525 2280 525 {lab=gnp}
C {devices/lab_pin.sym} 2280 525 2 0 {name=l89 lab=gnp}
C {sym/nfet.sym} 2400 450 0 0 {name=NEN3 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2380 450 0 0 {name=l90 lab=en}
C {devices/lab_pin.sym} 2420 450 2 0 {name=l91 lab=vss}
N 2420 400 2420 420 {lab=gate_n}
C {sym/nfet.sym} 2400 600 0 0 {name=NEN4 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l92 lab=enb}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l93 lab=vss}
C {devices/lab_pin.sym} 2420 600 2 0 {name=l94 lab=vss}
N 2420 480 2420 525 {lab=gnn}
N 2420 525 2420 570 {lab=gnn}
N 2420 525 2480 525 {lab=gnn}
C {devices/lab_pin.sym} 2480 525 2 0 {name=l95 lab=gnn}

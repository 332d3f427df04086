v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring_stage.sch  pseudo-differential current-starved delay stage} -40 -260 0 0 0.4 0.4 {}
T {outp side: four repeated starved inverters} -40 -180 0 0 0.25 0.25 {}
T {20 fins at 2x length: light starve, low 1/f} 140 -10 0 0 0.15 0.15 {}
T {20 fins: rise matches fall} 140 90 0 0 0.15 0.15 {}
T {16 fins at 2x length} 140 190 0 0 0.15 0.15 {}
T {16 fins at 2x length: light starve} 140 290 0 0 0.15 0.15 {}
T {cross-coupled latch, two repeated pairs} 360 -120 0 0 0.25 0.25 {}
T {10/8 fins: sets the phase, not the delay} 360 -90 0 0 0.15 0.15 {}
T {outn side: four repeated starved inverters} 700 -180 0 0 0.25 0.25 {}
T {fixed 2 fF and a redundant bank near 0.23, 0.40, 0.80, 2.0 x C0 at ss} 160 660 0 0 0.25 0.25 {}
T {switch fins follow the capacitor, 1 fin per fF} 160 690 0 0 0.15 0.15 {}
T {outn bank, the same} 380 960 0 0 0.25 0.25 {}
C {devices/ipin.sym} -20 150 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 1020 150 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 240 150 0 0 {name=p3 lab=outp}
C {devices/opin.sym} 760 150 0 1 {name=p4 lab=outn}
C {devices/ipin.sym} -20 -100 0 0 {name=p5 lab=starve_p}
C {devices/ipin.sym} -20 -70 0 0 {name=p6 lab=starve_n}
C {devices/ipin.sym} 1100 560 0 0 {name=p7 lab=b0}
C {devices/ipin.sym} 1100 590 0 0 {name=p8 lab=b1}
C {devices/ipin.sym} 1100 620 0 0 {name=p9 lab=b2}
C {devices/ipin.sym} 1100 650 0 0 {name=p10 lab=b3}
C {devices/iopin.sym} 1100 -100 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} 1100 -70 0 0 {name=p12 lab=vss}
C {sym/pfet.sym} 100 0 0 0 {name=Np1[3:0] model=pmos_lvt l=40n nfin=20}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 120 0 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 80 0 0 0 {name=l3 lab=starve_p}
C {sym/pfet.sym} 100 100 0 0 {name=Np2[3:0] model=pmos_lvt l=40n nfin=20}
C {devices/lab_pin.sym} 120 100 0 0 {name=l4 lab=vdd}
C {sym/nfet.sym} 100 200 0 0 {name=Nn2[3:0] model=nmos_lvt l=40n nfin=16}
C {devices/lab_pin.sym} 120 200 0 0 {name=l5 lab=vss}
C {sym/nfet.sym} 100 300 0 0 {name=Nn1[3:0] model=nmos_lvt l=40n nfin=16}
C {devices/lab_pin.sym} 120 330 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 120 300 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 80 300 0 0 {name=l8 lab=starve_n}
N 120 30 120 50 {lab=xpp}
N 120 50 120 70 {lab=xpp}
C {devices/lab_pin.sym} 120 50 0 1 {name=l101 lab=xpp}
N 120 230 120 250 {lab=xnp}
N 120 250 120 270 {lab=xnp}
C {devices/lab_pin.sym} 120 250 0 1 {name=l102 lab=xnp}
N 120 130 120 150 {lab=outp}
N 120 150 120 170 {lab=outp}
N 80 100 40 100 {lab=inp}
N 40 100 40 150 {lab=inp}
N 40 150 40 200 {lab=inp}
N 40 200 80 200 {lab=inp}
C {sym/pfet.sym} 900 0 0 1 {name=Np5[3:0] model=pmos_lvt l=40n nfin=20}
C {devices/lab_pin.sym} 880 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 880 0 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 920 0 0 1 {name=l11 lab=starve_p}
C {sym/pfet.sym} 900 100 0 1 {name=Np6[3:0] model=pmos_lvt l=40n nfin=20}
C {devices/lab_pin.sym} 880 100 0 0 {name=l12 lab=vdd}
C {sym/nfet.sym} 900 200 0 1 {name=Nn6[3:0] model=nmos_lvt l=40n nfin=16}
C {devices/lab_pin.sym} 880 200 0 0 {name=l13 lab=vss}
C {sym/nfet.sym} 900 300 0 1 {name=Nn5[3:0] model=nmos_lvt l=40n nfin=16}
C {devices/lab_pin.sym} 880 330 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 880 300 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 920 300 0 1 {name=l16 lab=starve_n}
N 880 30 880 50 {lab=xpn}
N 880 50 880 70 {lab=xpn}
C {devices/lab_pin.sym} 880 50 0 0 {name=l103 lab=xpn}
N 880 230 880 250 {lab=xnn}
N 880 250 880 270 {lab=xnn}
C {devices/lab_pin.sym} 880 250 0 0 {name=l104 lab=xnn}
N 880 130 880 150 {lab=outn}
N 880 150 880 170 {lab=outn}
N 920 100 960 100 {lab=inn}
N 960 100 960 150 {lab=inn}
N 960 150 960 200 {lab=inn}
N 960 200 920 200 {lab=inn}
N -20 150 40 150 {lab=inp}
N 960 150 1020 150 {lab=inn}
N 120 150 200 150 {lab=outp}
N 200 150 240 150 {lab=outp}
N 200 150 200 420 {lab=outp}
N 880 150 800 150 {lab=outn}
N 800 150 760 150 {lab=outn}
N 800 150 800 720 {lab=outn}
C {sym/pfet.sym} 400 50 0 0 {name=Np9[1:0] model=pmos_lvt l=40n nfin=10}
C {devices/lab_pin.sym} 420 20 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 420 50 0 0 {name=l18 lab=vdd}
C {sym/nfet.sym} 400 250 0 0 {name=Nn9[1:0] model=nmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 420 280 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 420 250 0 0 {name=l20 lab=vss}
N 380 50 360 50 {lab=outp}
N 360 50 360 150 {lab=outp}
N 360 150 360 250 {lab=outp}
N 360 250 380 250 {lab=outp}
C {devices/lab_pin.sym} 360 150 0 0 {name=l21 lab=outp}
N 420 80 420 150 {lab=outn}
N 420 150 420 220 {lab=outn}
C {devices/lab_pin.sym} 420 150 0 1 {name=l22 lab=outn}
C {sym/pfet.sym} 600 50 0 1 {name=Np10[1:0] model=pmos_lvt l=40n nfin=10}
C {devices/lab_pin.sym} 580 20 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 580 50 0 0 {name=l24 lab=vdd}
C {sym/nfet.sym} 600 250 0 1 {name=Nn10[1:0] model=nmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 580 280 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 580 250 0 0 {name=l26 lab=vss}
N 620 50 640 50 {lab=outn}
N 640 50 640 150 {lab=outn}
N 640 150 640 250 {lab=outn}
N 640 250 620 250 {lab=outn}
C {devices/lab_pin.sym} 640 150 0 1 {name=l27 lab=outn}
N 580 80 580 150 {lab=outp}
N 580 150 580 220 {lab=outp}
C {devices/lab_pin.sym} 580 150 0 0 {name=l28 lab=outp}
N 200 420 300 420 {lab=outp}
N 300 420 400 420 {lab=outp}
N 400 420 500 420 {lab=outp}
N 500 420 600 420 {lab=outp}
C {sym/cap.sym} 200 500 0 0 {name=CFP value="\{2f*cap_scale\}"}
N 200 420 200 470 {lab=outp}
C {devices/lab_pin.sym} 200 530 0 0 {name=l29 lab=vss}
C {sym/cap.sym} 300 500 0 0 {name=CB0P value="\{5.2f*cap_scale\}"}
N 300 420 300 470 {lab=outp}
N 300 530 300 560 {lab=c0p}
C {sym/nfet.sym} 280 590 0 0 {name=Nn11 model=nmos_lvt l=20n nfin=5}
C {devices/lab_pin.sym} 300 620 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 300 590 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 260 590 0 0 {name=l32 lab=b0}
C {sym/cap.sym} 400 500 0 0 {name=CB1P value="\{9f*cap_scale\}"}
N 400 420 400 470 {lab=outp}
N 400 530 400 560 {lab=c1p}
C {sym/nfet.sym} 380 590 0 0 {name=Nn12 model=nmos_lvt l=20n nfin=9}
C {devices/lab_pin.sym} 400 620 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 400 590 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 360 590 0 0 {name=l35 lab=b1}
C {sym/cap.sym} 500 500 0 0 {name=CB2P value="\{18f*cap_scale\}"}
N 500 420 500 470 {lab=outp}
N 500 530 500 560 {lab=c2p}
C {sym/nfet.sym} 480 590 0 0 {name=Nn13 model=nmos_lvt l=20n nfin=18}
C {devices/lab_pin.sym} 500 620 0 0 {name=l36 lab=vss}
C {devices/lab_pin.sym} 500 590 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 460 590 0 0 {name=l38 lab=b2}
C {sym/cap.sym} 600 500 0 0 {name=CB3P value="\{45f*cap_scale\}"}
N 600 420 600 470 {lab=outp}
N 600 530 600 560 {lab=c3p}
C {sym/nfet.sym} 580 590 0 0 {name=Nn14 model=nmos_lvt l=20n nfin=45}
C {devices/lab_pin.sym} 600 620 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 600 590 0 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} 560 590 0 0 {name=l41 lab=b3}
N 400 720 500 720 {lab=outn}
N 500 720 600 720 {lab=outn}
N 600 720 700 720 {lab=outn}
N 700 720 800 720 {lab=outn}
C {sym/cap.sym} 800 800 0 0 {name=CFN value="\{2f*cap_scale\}"}
N 800 720 800 770 {lab=outn}
C {devices/lab_pin.sym} 800 830 0 0 {name=l42 lab=vss}
C {sym/cap.sym} 700 800 0 0 {name=CB0N value="\{5.2f*cap_scale\}"}
N 700 720 700 770 {lab=outn}
N 700 830 700 860 {lab=c0n}
C {sym/nfet.sym} 680 890 0 0 {name=Nn15 model=nmos_lvt l=20n nfin=5}
C {devices/lab_pin.sym} 700 920 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 700 890 0 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 660 890 0 0 {name=l45 lab=b0}
C {sym/cap.sym} 600 800 0 0 {name=CB1N value="\{9f*cap_scale\}"}
N 600 720 600 770 {lab=outn}
N 600 830 600 860 {lab=c1n}
C {sym/nfet.sym} 580 890 0 0 {name=Nn16 model=nmos_lvt l=20n nfin=9}
C {devices/lab_pin.sym} 600 920 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 600 890 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 560 890 0 0 {name=l48 lab=b1}
C {sym/cap.sym} 500 800 0 0 {name=CB2N value="\{18f*cap_scale\}"}
N 500 720 500 770 {lab=outn}
N 500 830 500 860 {lab=c2n}
C {sym/nfet.sym} 480 890 0 0 {name=Nn17 model=nmos_lvt l=20n nfin=18}
C {devices/lab_pin.sym} 500 920 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 500 890 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 460 890 0 0 {name=l51 lab=b2}
C {sym/cap.sym} 400 800 0 0 {name=CB3N value="\{45f*cap_scale\}"}
N 400 720 400 770 {lab=outn}
N 400 830 400 860 {lab=c3n}
C {sym/nfet.sym} 380 890 0 0 {name=Nn18 model=nmos_lvt l=20n nfin=45}
C {devices/lab_pin.sym} 400 920 0 0 {name=l52 lab=vss}
C {devices/lab_pin.sym} 400 890 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 360 890 0 0 {name=l54 lab=b3}
C {devices/lab_pin.sym} 300 560 0 1 {name=l105 lab=c0p}
C {devices/lab_pin.sym} 400 560 0 1 {name=l106 lab=c1p}
C {devices/lab_pin.sym} 500 560 0 1 {name=l107 lab=c2p}
C {devices/lab_pin.sym} 600 560 0 1 {name=l108 lab=c3p}
C {devices/lab_pin.sym} 700 860 0 1 {name=l109 lab=c0n}
C {devices/lab_pin.sym} 600 860 0 1 {name=l110 lab=c1n}
C {devices/lab_pin.sym} 500 860 0 1 {name=l111 lab=c2n}
C {devices/lab_pin.sym} 400 860 0 1 {name=l112 lab=c3n}

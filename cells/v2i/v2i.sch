v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {v2i.sch  degenerated V-to-I with starve bias masters} -120 -480 0 0 0.4 0.4 {}
T {bias sink input and tail reference} 60 -300 0 0 0.25 0.25 {}
T {2+2 fin diode: two offsets average} 60 -120 0 0 0.15 0.15 {}
T {4 fins: 1x copy to nbias} 460 -200 0 0 0.15 0.15 {}
T {degenerated pair, each device repeated} 800 -300 0 0 0.25 0.25 {}
T {7.5k per side: 15k between sources, fine range 1.46 at ss and 2.49 at ff} 920 150 0 0 0.15 0.15 {}
T {16-fin tails: 2x Ibias per side} 1080 100 0 0 0.15 0.15 {}
T {starve currents} 1600 -300 0 0 0.25 0.25 {}
T {floor: 2x5 fins, 2.5x Ibias keeps the ring running at -0.2 V} 1600 -260 0 0 0.15 0.15 {}
T {signal: 2x11 fins, 2.75x the dp current: range held hot} 1880 -240 0 0 0.15 0.15 {}
T {masters of the ring's starve devices} 1760 100 0 0 0.15 0.15 {}
T {standby: ibias, nbias and both starve nodes to their off rails} -160 -300 0 0 0.15 0.15 {}
C {devices/ipin.sym} 700 -50 0 0 {name=p1 lab=vp}
C {devices/ipin.sym} 1100 -50 0 0 {name=p2 lab=vn}
C {devices/ipin.sym} -20 250 0 0 {name=p3 lab=run}
C {devices/iopin.sym} 60 -140 0 1 {name=p4 lab=ibias}
C {devices/opin.sym} 2480 -100 0 0 {name=p5 lab=starve_p}
C {devices/opin.sym} 2200 -120 0 0 {name=p6 lab=starve_n}
C {devices/iopin.sym} -120 -420 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -120 -390 0 0 {name=p8 lab=vss}
C {sym/pfet.sym} -100 -200 0 0 {name=Np9 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} -80 -230 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -80 -200 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -120 -200 0 0 {name=l3 lab=run}
N -80 -170 -80 -140 {lab=ibias}
N -80 -140 60 -140 {lab=ibias}
C {sym/pfet.sym} 100 -200 0 0 {name=Np1a model=pmos_lvt l=40n nfin=2}
C {devices/lab_pin.sym} 120 -230 0 0 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 120 -200 0 0 {name=l5 lab=vdd}
C {sym/pfet.sym} 260 -200 0 0 {name=Np1b model=pmos_lvt l=40n nfin=2}
C {devices/lab_pin.sym} 280 -230 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l7 lab=vdd}
C {sym/pfet.sym} 420 -200 0 0 {name=Np2 model=pmos_lvt l=40n nfin=4}
C {devices/lab_pin.sym} 440 -230 0 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 440 -200 0 0 {name=l9 lab=vdd}
N 120 -170 120 -140 {lab=ibias}
N 280 -170 280 -140 {lab=ibias}
N 80 -200 80 -140 {lab=ibias}
N 240 -200 240 -140 {lab=ibias}
N 400 -200 400 -140 {lab=ibias}
N 60 -140 80 -140 {lab=ibias}
N 80 -140 120 -140 {lab=ibias}
N 120 -140 240 -140 {lab=ibias}
N 240 -140 280 -140 {lab=ibias}
N 280 -140 400 -140 {lab=ibias}
N 440 -170 440 -120 {lab=nbias}
N 440 -120 440 -100 {lab=nbias}
N 440 -120 380 -120 {lab=nbias}
N 380 -120 380 -70 {lab=nbias}
N 380 -70 400 -70 {lab=nbias}
N 440 -120 580 -120 {lab=nbias}
N 580 -120 580 -100 {lab=nbias}
C {devices/lab_pin.sym} 380 -120 0 0 {name=l10 lab=nbias}
C {sym/nfet.sym} 420 -70 0 0 {name=Nn1 model=nmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 440 -40 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 440 -70 0 0 {name=l12 lab=vss}
C {sym/nfet.sym} 560 -70 0 0 {name=Nn9 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 580 -40 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 580 -70 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 540 -70 0 0 {name=l15 lab=runb}
C {sym/pfet.sym} 820 -200 0 0 {name=Np3a model=pmos_lvt l=40n nfin=4}
C {devices/lab_pin.sym} 840 -230 0 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 840 -200 0 0 {name=l17 lab=vdd}
C {sym/pfet.sym} 960 -200 0 0 {name=Np3b model=pmos_lvt l=40n nfin=4}
C {devices/lab_pin.sym} 980 -230 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l19 lab=vdd}
N 840 -170 840 -140 {lab=dp}
N 980 -170 980 -140 {lab=dp}
N 800 -200 800 -140 {lab=dp}
N 940 -200 940 -140 {lab=dp}
N 800 -140 840 -140 {lab=dp}
N 840 -140 940 -140 {lab=dp}
N 940 -140 980 -140 {lab=dp}
N 840 -140 840 -80 {lab=dp}
N 980 -140 980 -80 {lab=dp}
C {devices/lab_pin.sym} 800 -140 0 0 {name=l20 lab=dp}
C {sym/nfet.sym} 820 -50 0 0 {name=Nn2a model=nmos_lvt l=20n nfin=32}
C {devices/lab_pin.sym} 840 -50 0 0 {name=l21 lab=vss}
C {sym/nfet.sym} 960 -50 0 0 {name=Nn2b model=nmos_lvt l=20n nfin=32}
C {devices/lab_pin.sym} 980 -50 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 940 -50 0 0 {name=l23 lab=vp}
N 700 -50 800 -50 {lab=vp}
N 840 -20 840 10 {lab=sp}
N 980 -20 980 10 {lab=sp}
N 840 10 900 10 {lab=sp}
N 900 10 980 10 {lab=sp}
N 900 10 900 30 {lab=sp}
N 980 10 1060 10 {lab=sp}
N 1060 10 1060 30 {lab=sp}
C {devices/lab_pin.sym} 840 10 0 0 {name=l24 lab=sp}
C {sym/res.sym} 900 60 0 0 {name=RDP value="\{7.5k*res_scale\}"}
C {sym/nfet.sym} 1040 60 0 0 {name=Nn4 model=nmos_lvt l=40n nfin=16}
C {devices/lab_pin.sym} 1060 90 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 1060 60 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 1020 60 0 0 {name=l27 lab=nbias}
N 900 90 900 120 {lab=smid}
N 900 120 1260 120 {lab=smid}
N 1260 120 1260 90 {lab=smid}
C {devices/lab_pin.sym} 1100 120 0 1 {name=l28 lab=smid}
C {sym/pfet.sym} 1180 -200 0 0 {name=Np4a model=pmos_lvt l=40n nfin=4}
C {devices/lab_pin.sym} 1200 -230 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1200 -200 0 0 {name=l30 lab=vdd}
C {sym/pfet.sym} 1320 -200 0 0 {name=Np4b model=pmos_lvt l=40n nfin=4}
C {devices/lab_pin.sym} 1340 -230 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1340 -200 0 0 {name=l32 lab=vdd}
N 1200 -170 1200 -140 {lab=dn}
N 1340 -170 1340 -140 {lab=dn}
N 1160 -200 1160 -140 {lab=dn}
N 1300 -200 1300 -140 {lab=dn}
N 1160 -140 1200 -140 {lab=dn}
N 1200 -140 1300 -140 {lab=dn}
N 1300 -140 1340 -140 {lab=dn}
N 1200 -140 1200 -80 {lab=dn}
N 1340 -140 1340 -80 {lab=dn}
C {devices/lab_pin.sym} 1160 -140 0 0 {name=l33 lab=dn}
C {sym/nfet.sym} 1180 -50 0 0 {name=Nn3a model=nmos_lvt l=20n nfin=32}
C {devices/lab_pin.sym} 1200 -50 0 0 {name=l34 lab=vss}
C {sym/nfet.sym} 1320 -50 0 0 {name=Nn3b model=nmos_lvt l=20n nfin=32}
C {devices/lab_pin.sym} 1340 -50 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1300 -50 0 0 {name=l36 lab=vn}
N 1100 -50 1160 -50 {lab=vn}
N 1200 -20 1200 10 {lab=sn}
N 1340 -20 1340 10 {lab=sn}
N 1200 10 1260 10 {lab=sn}
N 1260 10 1340 10 {lab=sn}
N 1260 10 1260 30 {lab=sn}
N 1340 10 1420 10 {lab=sn}
N 1420 10 1420 30 {lab=sn}
C {devices/lab_pin.sym} 1200 10 0 0 {name=l37 lab=sn}
C {sym/res.sym} 1260 60 0 0 {name=RDN value="\{7.5k*res_scale\}"}
C {sym/nfet.sym} 1400 60 0 0 {name=Nn5 model=nmos_lvt l=40n nfin=16}
C {devices/lab_pin.sym} 1420 90 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1420 60 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1380 60 0 0 {name=l40 lab=nbias}
C {sym/pfet.sym} 1620 -200 0 0 {name=Np5a model=pmos_lvt l=40n nfin=5}
C {devices/lab_pin.sym} 1640 -230 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1640 -200 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 1600 -200 0 0 {name=l43 lab=ibias}
C {sym/pfet.sym} 1760 -200 0 0 {name=Np5b model=pmos_lvt l=40n nfin=5}
C {devices/lab_pin.sym} 1780 -230 0 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1740 -200 0 0 {name=l46 lab=ibias}
C {sym/pfet.sym} 1900 -200 0 0 {name=Np6a model=pmos_lvt l=40n nfin=11}
C {devices/lab_pin.sym} 1920 -230 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1920 -200 0 0 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 1880 -200 0 0 {name=l49 lab=dp}
C {sym/pfet.sym} 2040 -200 0 0 {name=Np6b model=pmos_lvt l=40n nfin=11}
C {devices/lab_pin.sym} 2060 -230 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 2060 -200 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 2020 -200 0 0 {name=l52 lab=dp}
N 1640 -170 1640 -120 {lab=starve_n}
N 1780 -170 1780 -120 {lab=starve_n}
N 1920 -170 1920 -120 {lab=starve_n}
N 2060 -170 2060 -120 {lab=starve_n}
N 1640 -120 1780 -120 {lab=starve_n}
N 1780 -120 1920 -120 {lab=starve_n}
N 1920 -120 2060 -120 {lab=starve_n}
N 2060 -120 2140 -120 {lab=starve_n}
N 2140 -120 2200 -120 {lab=starve_n}
N 1780 -120 1780 -60 {lab=starve_n}
N 1780 -60 1780 -30 {lab=starve_n}
N 1780 -60 1720 -60 {lab=starve_n}
N 1720 -60 1720 0 {lab=starve_n}
N 1720 0 1740 0 {lab=starve_n}
N 1720 0 1720 60 {lab=starve_n}
N 1720 60 2220 60 {lab=starve_n}
N 2220 60 2220 0 {lab=starve_n}
N 2220 0 2240 0 {lab=starve_n}
C {sym/nfet.sym} 1760 0 0 0 {name=Nn6 model=nmos_lvt l=40n nfin=6}
C {devices/lab_pin.sym} 1780 30 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l54 lab=vss}
N 2140 -120 2140 -30 {lab=starve_n}
C {sym/nfet.sym} 2120 0 0 0 {name=Nn10 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 2140 30 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 2140 0 0 0 {name=l56 lab=vss}
C {devices/lab_pin.sym} 2100 0 0 0 {name=l57 lab=runb}
C {sym/nfet.sym} 2260 0 0 0 {name=Nn7 model=nmos_lvt l=40n nfin=6}
C {devices/lab_pin.sym} 2280 30 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l59 lab=vss}
C {sym/pfet.sym} 2260 -200 0 0 {name=Np7 model=pmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 2280 -230 0 0 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 2280 -200 0 0 {name=l61 lab=vdd}
N 2280 -170 2280 -100 {lab=starve_p}
N 2280 -100 2280 -30 {lab=starve_p}
N 2280 -100 2220 -100 {lab=starve_p}
N 2220 -100 2220 -200 {lab=starve_p}
N 2220 -200 2240 -200 {lab=starve_p}
N 2280 -100 2420 -100 {lab=starve_p}
N 2420 -100 2480 -100 {lab=starve_p}
N 2420 -170 2420 -100 {lab=starve_p}
C {sym/pfet.sym} 2400 -200 0 0 {name=Np10 model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 2420 -230 0 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 2420 -200 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 2380 -200 0 0 {name=l64 lab=run}
C {sym/pfet.sym} 100 200 0 0 {name=Np8 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 120 170 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 120 200 0 0 {name=l66 lab=vdd}
C {sym/nfet.sym} 100 300 0 0 {name=Nn8 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 120 330 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 120 300 0 0 {name=l68 lab=vss}
N 120 230 120 250 {lab=runb}
N 120 250 120 270 {lab=runb}
N 120 250 180 250 {lab=runb}
C {devices/lab_pin.sym} 180 250 0 1 {name=l69 lab=runb}
N 80 200 40 200 {lab=run}
N 40 200 40 250 {lab=run}
N 40 250 40 300 {lab=run}
N 40 300 80 300 {lab=run}
N -20 250 40 250 {lab=run}
T {run inverter} 40 140 0 0 0.25 0.25 {}

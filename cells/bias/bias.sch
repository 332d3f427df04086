v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch  reference currents and VCM} -40 -420 0 0 0.4 0.4 {}
T {enable inverter} 40 -300 0 0 0.25 0.25 {}
T {supply switch, VCM divider and amplifier tail} 260 -300 0 0 0.25 0.25 {}
T {32 fins: under 3 mV of VCM lost across the switch at 28 uA} 340 -210 0 0 0.15 0.15 {}
T {20k halves and 0.1 pF: VCM back within 2% in 4 ns} 360 60 0 0 0.15 0.15 {}
T {40k and 2 fins: about 10 uA of tail, the slew current of pg} 580 -100 0 0 0.15 0.15 {}
T {reference amplifier} 780 -300 0 0 0.25 0.25 {}
T {4-fin pair, 2-fin loads} 1060 -60 0 0 0.15 0.15 {}
T {VCM over RR, so Icp*R1 holds over res_scale} 1260 -300 0 0 0.25 0.25 {}
T {50 fF holds pg to vdd, small enough to slew in 2 ns} 1100 -260 0 0 0.15 0.15 {}
T {pulls pg to vdd in standby} 1360 -250 0 0 0.15 0.15 {}
T {mirrors to the pump and the V-to-I} 1640 -300 0 0 0.25 0.25 {}
T {nd held low in standby} 1720 310 0 0 0.15 0.15 {}
C {devices/ipin.sym} -20 -150 0 0 {name=p1 lab=en}
C {devices/opin.sym} 1820 60 0 0 {name=p2 lab=ibias_cp}
C {devices/opin.sym} 1840 0 0 0 {name=p3 lab=ibias_amp}
C {devices/opin.sym} 1960 60 0 0 {name=p4 lab=ibias_v2i}
C {devices/opin.sym} 480 -40 0 0 {name=p5 lab=vcm}
C {devices/iopin.sym} -20 -360 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -20 -330 0 0 {name=p7 lab=vss}
C {sym/pfet.sym} 100 -200 0 0 {name=NI2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 120 -230 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 120 -200 0 0 {name=l2 lab=vdd}
C {sym/nfet.sym} 100 -100 0 0 {name=NI1 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 120 -70 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 120 -100 0 0 {name=l4 lab=vss}
N 120 -170 120 -150 {lab=enb}
N 120 -150 120 -130 {lab=enb}
N 120 -150 180 -150 {lab=enb}
C {devices/lab_pin.sym} 180 -150 0 1 {name=l5 lab=enb}
N 80 -200 40 -200 {lab=en}
N 40 -200 40 -150 {lab=en}
N 40 -150 40 -100 {lab=en}
N 40 -100 80 -100 {lab=en}
N -20 -150 40 -150 {lab=en}
C {sym/pfet.sym} 300 -200 0 0 {name=NH model=pmos_lvt l=20n nfin=32}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l8 lab=enb}
N 320 -170 320 -150 {lab=vsw}
N 320 -150 320 -130 {lab=vsw}
N 320 -150 560 -150 {lab=vsw}
N 560 -150 560 -130 {lab=vsw}
C {sym/res.sym} 320 -100 0 0 {name=RA value="\{20k*res_scale\}"}
N 320 -70 320 -40 {lab=vcm}
N 320 -40 320 -10 {lab=vcm}
N 320 -40 400 -40 {lab=vcm}
N 400 -40 400 -10 {lab=vcm}
N 400 -40 480 -40 {lab=vcm}
C {sym/res.sym} 320 20 0 0 {name=RB value="\{20k*res_scale\}"}
C {devices/lab_pin.sym} 320 50 0 0 {name=l9 lab=vss}
C {sym/cap.sym} 400 20 0 0 {name=CV value="\{0.1p*cap_scale\}"}
C {devices/lab_pin.sym} 400 50 0 0 {name=l10 lab=vss}
C {sym/res.sym} 560 -100 0 0 {name=RT value="\{40k*res_scale\}"}
N 560 -70 560 -50 {lab=nt}
N 560 -50 560 -30 {lab=nt}
N 560 -50 500 -50 {lab=nt}
N 500 -50 500 0 {lab=nt}
N 500 0 520 0 {lab=nt}
C {devices/lab_pin.sym} 500 -50 0 0 {name=l11 lab=nt}
C {sym/nfet.sym} 540 0 0 0 {name=NTD model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 560 30 0 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} 560 0 0 0 {name=l13 lab=vss}
C {sym/pfet.sym} 820 -200 0 0 {name=NP1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 840 -230 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 840 -200 0 0 {name=l15 lab=vdd}
C {sym/pfet.sym} 1020 -200 0 0 {name=NP2 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1040 -230 0 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 1040 -200 0 0 {name=l17 lab=vdd}
N 800 -200 780 -200 {lab=x}
N 780 -200 780 -260 {lab=x}
N 780 -260 920 -260 {lab=x}
N 920 -260 920 -200 {lab=x}
N 920 -200 920 -150 {lab=x}
N 920 -200 1000 -200 {lab=x}
N 840 -170 840 -150 {lab=x}
N 840 -150 840 -130 {lab=x}
N 840 -150 920 -150 {lab=x}
C {sym/nfet.sym} 820 -100 0 0 {name=N1 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 840 -100 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 800 -100 0 0 {name=l19 lab=ref}
C {sym/nfet.sym} 1020 -100 0 0 {name=N2 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1040 -100 0 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} 1000 -100 0 0 {name=l21 lab=vcm}
N 1040 -170 1040 -150 {lab=pg}
N 1040 -150 1040 -130 {lab=pg}
N 840 -70 840 -40 {lab=tail}
N 840 -40 940 -40 {lab=tail}
N 940 -40 1040 -40 {lab=tail}
N 1040 -40 1040 -70 {lab=tail}
N 940 -40 940 0 {lab=tail}
C {sym/nfet.sym} 920 30 0 0 {name=NT model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 940 60 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 940 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 900 30 0 0 {name=l24 lab=nt}
N 1040 -150 1200 -150 {lab=pg}
N 1200 -150 1340 -150 {lab=pg}
N 1340 -150 1480 -150 {lab=pg}
N 1480 -150 1640 -150 {lab=pg}
N 1640 -150 1800 -150 {lab=pg}
C {sym/cap.sym} 1200 -200 0 0 {name=CP value="\{0.05p*cap_scale\}"}
C {devices/lab_pin.sym} 1200 -230 0 0 {name=l25 lab=vdd}
N 1200 -170 1200 -150 {lab=pg}
C {sym/pfet.sym} 1320 -250 0 0 {name=NPU model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1340 -280 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1340 -250 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1300 -250 0 0 {name=l28 lab=en}
N 1340 -220 1340 -150 {lab=pg}
C {sym/pfet.sym} 1500 -60 0 0 {name=NPR model=pmos_lvt l=40n nfin=5}
C {devices/lab_pin.sym} 1520 -90 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1520 -60 0 0 {name=l30 lab=vdd}
N 1480 -150 1480 -60 {lab=pg}
N 1520 -30 1520 0 {lab=ref}
N 1520 0 1520 30 {lab=ref}
N 1520 0 1580 0 {lab=ref}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l31 lab=ref}
C {sym/res.sym} 1520 60 0 0 {name=RR value="\{27k*res_scale\}"}
C {devices/lab_pin.sym} 1520 90 0 0 {name=l32 lab=vss}
C {sym/pfet.sym} 1660 -60 0 0 {name=NPC model=pmos_lvt l=40n nfin=5}
C {devices/lab_pin.sym} 1680 -90 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1680 -60 0 0 {name=l34 lab=vdd}
N 1640 -150 1640 -60 {lab=pg}
N 1680 -30 1680 0 {lab=nd}
N 1680 0 1680 30 {lab=nd}
N 1680 0 1620 0 {lab=nd}
N 1620 0 1620 60 {lab=nd}
N 1620 60 1640 60 {lab=nd}
N 1620 60 1620 220 {lab=nd}
N 1620 220 1700 220 {lab=nd}
N 1700 220 1760 220 {lab=nd}
N 1760 220 1900 220 {lab=nd}
C {sym/nfet.sym} 1660 60 0 0 {name=NND model=nmos_lvt l=40n nfin=5}
C {devices/lab_pin.sym} 1680 90 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1680 60 0 0 {name=l36 lab=vss}
C {sym/nfet.sym} 1800 140 0 0 {name=NNC model=nmos_lvt l=40n nfin=5}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1820 140 0 0 {name=l38 lab=vss}
N 1760 220 1760 140 {lab=nd}
N 1760 140 1780 140 {lab=nd}
N 1820 110 1820 60 {lab=ibias_cp}
C {sym/nfet.sym} 1940 140 0 0 {name=NNV model=nmos_lvt l=40n nfin=4}
C {devices/lab_pin.sym} 1960 170 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1960 140 0 0 {name=l40 lab=vss}
N 1900 220 1900 140 {lab=nd}
N 1900 140 1920 140 {lab=nd}
N 1960 110 1960 60 {lab=ibias_v2i}
C {sym/nfet.sym} 1680 300 0 0 {name=NNO model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 330 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1700 300 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1660 300 0 0 {name=l43 lab=enb}
N 1700 270 1700 220 {lab=nd}
C {sym/pfet.sym} 1820 -60 0 0 {name=NPA model=pmos_lvt l=40n nfin=4}
C {devices/lab_pin.sym} 1840 -90 0 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 1840 -60 0 0 {name=l45 lab=vdd}
N 1800 -150 1800 -60 {lab=pg}
N 1840 -30 1840 0 {lab=ibias_amp}
C {devices/lab_pin.sym} 560 -150 0 1 {name=l46 lab=vsw}
C {devices/lab_pin.sym} 780 -260 0 0 {name=l47 lab=x}
C {devices/lab_pin.sym} 1340 -150 0 1 {name=l48 lab=pg}
C {devices/lab_pin.sym} 940 -40 0 1 {name=l49 lab=tail}
C {devices/lab_pin.sym} 1620 220 0 0 {name=l50 lab=nd}

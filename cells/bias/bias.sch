v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch  pump, amplifier and V-to-I references} 0 -480 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -400 0 0 {name=p1 lab=en}
C {devices/opin.sym} 900 -360 0 0 {name=p2 lab=ibias_cp}
C {devices/opin.sym} 900 -320 0 0 {name=p3 lab=ibias_amp}
C {devices/opin.sym} 900 -280 0 0 {name=p4 lab=ibias_v2i}
C {devices/opin.sym} 900 -240 0 0 {name=p5 lab=vcm}
C {devices/iopin.sym} 900 -200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 900 -160 0 0 {name=p7 lab=vss}
C {sym/nfet.sym} 100 100 0 0 {name=NI1 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 120 70 0 0 {name=l1 lab=enb}
C {devices/lab_pin.sym} 80 100 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 120 130 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 120 100 0 0 {name=l4 lab=vss}
T {static inverter} 40 150 0 0 0.15 0.15 {}
C {sym/pfet.sym} 350 100 0 0 {name=NI2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 370 130 0 0 {name=l5 lab=enb}
C {devices/lab_pin.sym} 330 100 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 370 70 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 370 100 0 0 {name=l8 lab=vdd}
T {static inverter} 290 150 0 0 0.15 0.15 {}
C {sym/pfet.sym} 600 100 0 0 {name=NH model=pmos_lvt l=20n nfin=6}
C {devices/lab_pin.sym} 620 130 0 0 {name=l9 lab=vsw}
C {devices/lab_pin.sym} 580 100 0 0 {name=l10 lab=enb}
C {devices/lab_pin.sym} 620 70 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 620 100 0 0 {name=l12 lab=vdd}
T {6 fins: under 5 mV drop} 540 150 0 0 0.15 0.15 {}
C {sym/res.sym} 850 100 0 0 {name=RA value="\{100k*res_scale\}"}
C {devices/lab_pin.sym} 850 70 0 0 {name=l13 lab=vsw}
C {devices/lab_pin.sym} 850 130 0 0 {name=l14 lab=vcm}
T {vcm at half supply} 790 150 0 0 0.15 0.15 {}
C {sym/res.sym} 100 350 0 0 {name=RB value="\{100k*res_scale\}"}
C {devices/lab_pin.sym} 100 320 0 0 {name=l15 lab=vcm}
C {devices/lab_pin.sym} 100 380 0 0 {name=l16 lab=vss}
T {vcm at half supply} 40 400 0 0 0.15 0.15 {}
C {sym/cap.sym} 350 350 0 0 {name=CV value="\{1p*cap_scale\}"}
C {devices/lab_pin.sym} 350 320 0 0 {name=l17 lab=vcm}
C {devices/lab_pin.sym} 350 380 0 0 {name=l18 lab=vss}
T {filters vcm} 290 400 0 0 0.15 0.15 {}
C {sym/res.sym} 600 350 0 0 {name=RT value="\{200k*res_scale\}"}
C {devices/lab_pin.sym} 600 320 0 0 {name=l19 lab=vsw}
C {devices/lab_pin.sym} 600 380 0 0 {name=l20 lab=nt}
T {about 2.4 uA, no start-up} 540 400 0 0 0.15 0.15 {}
C {sym/nfet.sym} 850 350 0 0 {name=NTD model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 870 320 0 0 {name=l21 lab=nt}
C {devices/lab_pin.sym} 830 350 0 0 {name=l22 lab=nt}
C {devices/lab_pin.sym} 870 380 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 870 350 0 0 {name=l24 lab=vss}
T {tail reference} 790 400 0 0 0.15 0.15 {}
C {sym/nfet.sym} 100 600 0 0 {name=N1 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 120 570 0 0 {name=l25 lab=x}
C {devices/lab_pin.sym} 80 600 0 0 {name=l26 lab=ref}
C {devices/lab_pin.sym} 120 630 0 0 {name=l27 lab=tail}
C {devices/lab_pin.sym} 120 600 0 0 {name=l28 lab=vss}
T {4 fins: subthreshold at 0.35 V} 40 650 0 0 0.15 0.15 {}
C {sym/nfet.sym} 350 600 0 0 {name=N2 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 370 570 0 0 {name=l29 lab=pg}
C {devices/lab_pin.sym} 330 600 0 0 {name=l30 lab=vcm}
C {devices/lab_pin.sym} 370 630 0 0 {name=l31 lab=tail}
C {devices/lab_pin.sym} 370 600 0 0 {name=l32 lab=vss}
T {4 fins: subthreshold at 0.35 V} 290 650 0 0 0.15 0.15 {}
C {sym/pfet.sym} 600 600 0 0 {name=NP1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 630 0 0 {name=l33 lab=x}
C {devices/lab_pin.sym} 580 600 0 0 {name=l34 lab=x}
C {devices/lab_pin.sym} 620 570 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 620 600 0 0 {name=l36 lab=vdd}
T {mirror load} 540 650 0 0 0.15 0.15 {}
C {sym/pfet.sym} 850 600 0 0 {name=NP2 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 870 630 0 0 {name=l37 lab=pg}
C {devices/lab_pin.sym} 830 600 0 0 {name=l38 lab=x}
C {devices/lab_pin.sym} 870 570 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 870 600 0 0 {name=l40 lab=vdd}
T {mirror load} 790 650 0 0 0.15 0.15 {}
C {sym/nfet.sym} 100 850 0 0 {name=NT model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 120 820 0 0 {name=l41 lab=tail}
C {devices/lab_pin.sym} 80 850 0 0 {name=l42 lab=nt}
C {devices/lab_pin.sym} 120 880 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 120 850 0 0 {name=l44 lab=vss}
T {1 fin: copies NTD} 40 900 0 0 0.15 0.15 {}
C {sym/pfet.sym} 350 850 0 0 {name=NPR model=pmos_lvt l=40n nfin=5}
C {devices/lab_pin.sym} 370 880 0 0 {name=l45 lab=ref}
C {devices/lab_pin.sym} 330 850 0 0 {name=l46 lab=pg}
C {devices/lab_pin.sym} 370 820 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 370 850 0 0 {name=l48 lab=vdd}
T {5 fins 40n: 12.5 uA reference} 290 900 0 0 0.15 0.15 {}
C {sym/res.sym} 600 850 0 0 {name=RR value="\{27k*res_scale\}"}
C {devices/lab_pin.sym} 600 820 0 0 {name=l49 lab=ref}
C {devices/lab_pin.sym} 600 880 0 0 {name=l50 lab=vss}
T {sets Icp as vcm over R} 540 900 0 0 0.15 0.15 {}
C {sym/cap.sym} 850 850 0 0 {name=CP value="\{0.5p*cap_scale\}"}
C {devices/lab_pin.sym} 850 820 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 850 880 0 0 {name=l52 lab=pg}
T {dominant pole of reference loop} 790 900 0 0 0.15 0.15 {}
C {sym/pfet.sym} 100 1100 0 0 {name=NPU model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 120 1130 0 0 {name=l53 lab=pg}
C {devices/lab_pin.sym} 80 1100 0 0 {name=l54 lab=en}
C {devices/lab_pin.sym} 120 1070 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 120 1100 0 0 {name=l56 lab=vdd}
T {turns mirrors off} 40 1150 0 0 0.15 0.15 {}
C {sym/pfet.sym} 350 1100 0 0 {name=NPC model=pmos_lvt l=40n nfin=5}
C {devices/lab_pin.sym} 370 1130 0 0 {name=l57 lab=nd}
C {devices/lab_pin.sym} 330 1100 0 0 {name=l58 lab=pg}
C {devices/lab_pin.sym} 370 1070 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 370 1100 0 0 {name=l60 lab=vdd}
T {5 fins: 12.5 uA to NND} 290 1150 0 0 0.15 0.15 {}
C {sym/pfet.sym} 600 1100 0 0 {name=NPA model=pmos_lvt l=40n nfin=4}
C {devices/lab_pin.sym} 620 1130 0 0 {name=l61 lab=ibias_amp}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l62 lab=pg}
C {devices/lab_pin.sym} 620 1070 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 620 1100 0 0 {name=l64 lab=vdd}
T {4 fins: 10 uA sourced} 540 1150 0 0 0.15 0.15 {}
C {sym/nfet.sym} 850 1100 0 0 {name=NND model=nmos_lvt l=40n nfin=5}
C {devices/lab_pin.sym} 870 1070 0 0 {name=l65 lab=nd}
C {devices/lab_pin.sym} 830 1100 0 0 {name=l66 lab=nd}
C {devices/lab_pin.sym} 870 1130 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 870 1100 0 0 {name=l68 lab=vss}
T {5 fins 40n: 12.5 uA diode} 790 1150 0 0 0.15 0.15 {}
C {sym/nfet.sym} 100 1350 0 0 {name=NNC model=nmos_lvt l=40n nfin=5}
C {devices/lab_pin.sym} 120 1320 0 0 {name=l69 lab=ibias_cp}
C {devices/lab_pin.sym} 80 1350 0 0 {name=l70 lab=nd}
C {devices/lab_pin.sym} 120 1380 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 120 1350 0 0 {name=l72 lab=vss}
T {5 fins: 12.5 uA sunk} 40 1400 0 0 0.15 0.15 {}
C {sym/nfet.sym} 350 1350 0 0 {name=NNV model=nmos_lvt l=40n nfin=4}
C {devices/lab_pin.sym} 370 1320 0 0 {name=l73 lab=ibias_v2i}
C {devices/lab_pin.sym} 330 1350 0 0 {name=l74 lab=nd}
C {devices/lab_pin.sym} 370 1380 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 370 1350 0 0 {name=l76 lab=vss}
T {4 fins: 10 uA sunk} 290 1400 0 0 0.15 0.15 {}
C {sym/nfet.sym} 600 1350 0 0 {name=NNO model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 620 1320 0 0 {name=l77 lab=nd}
C {devices/lab_pin.sym} 580 1350 0 0 {name=l78 lab=enb}
C {devices/lab_pin.sym} 620 1380 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 620 1350 0 0 {name=l80 lab=vss}
T {turns sinks off} 540 1400 0 0 0.15 0.15 {}

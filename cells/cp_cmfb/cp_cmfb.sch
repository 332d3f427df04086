v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp_cmfb.sch  common-mode feedback for the pump outputs} 0 -240 0 0 0.4 0.4 {}
C {devices/ipin.sym} 100 -140 0 0 {name=p1 lab=sense_p}
C {devices/ipin.sym} 200 -140 0 0 {name=p2 lab=sense_n}
C {devices/ipin.sym} 300 -140 0 0 {name=p3 lab=vcm}
C {devices/opin.sym} 400 -140 0 0 {name=p4 lab=outp}
C {devices/opin.sym} 500 -140 0 0 {name=p5 lab=outn}
C {devices/ipin.sym} 600 -140 0 0 {name=p6 lab=bias}
C {devices/ipin.sym} 700 -140 0 0 {name=p7 lab=hold}
C {devices/ipin.sym} 800 -140 0 0 {name=p8 lab=holdb}
C {devices/iopin.sym} 900 -140 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} 1000 -140 0 0 {name=p10 lab=vss}
T {sense} 60 100 0 0 0.3 0.3 {}
T {100k each, on the buffered dump nodes, never the filter} 60 125 0 0 0.2 0.2 {}
C {sym/res.sym} 100 300 0 0 {name=RSP value="\{100k*res_scale\}"}
C {sym/res.sym} 200 300 0 0 {name=RSN value="\{100k*res_scale\}"}
C {devices/lab_pin.sym} 100 270 0 0 {name=l1 lab=sense_p}
C {devices/lab_pin.sym} 200 270 2 0 {name=l2 lab=sense_n}
N 100 330 100 360 {lab=cm}
N 100 360 200 360 {lab=cm}
N 200 330 200 360 {lab=cm}
C {devices/lab_pin.sym} 150 360 3 0 {name=l3 lab=cm}
T {error amplifier} 340 -20 0 0 0.3 0.3 {}
T {o takes the difference of the pair's currents, so it sinks when the common mode is high} 340 5 0 0 0.2 0.2 {}
T {pair of four 4-fin units a side in subthreshold, 1.2 uA a side} 340 30 0 0 0.2 0.2 {}
T {mirror load of two 2-fin units at 40n a side} 340 55 0 0 0.2 0.2 {}
C {sym/pfet.sym} 400 200 0 0 {name=NPL1A model=pmos_lvt l=40n nfin=2}
C {devices/lab_pin.sym} 420 170 0 0 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 420 200 2 0 {name=l5 lab=vdd}
C {sym/pfet.sym} 600 200 0 0 {name=NPL2A model=pmos_lvt l=40n nfin=2}
C {devices/lab_pin.sym} 620 170 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 620 200 2 0 {name=l7 lab=vdd}
N 420 230 420 260 {lab=b}
N 420 260 360 260 {lab=b}
N 360 260 360 200 {lab=b}
N 360 200 380 200 {lab=b}
N 420 260 540 260 {lab=b}
N 540 260 540 200 {lab=b}
N 540 200 580 200 {lab=b}
N 620 230 620 300 {lab=o}
C {devices/lab_pin.sym} 360 260 0 0 {name=l8 lab=b}
C {sym/pfet.sym} 460 200 0 0 {name=NPL1B model=pmos_lvt l=40n nfin=2}
C {devices/lab_pin.sym} 480 170 2 0 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 440 200 0 0 {name=l202 lab=b}
C {devices/lab_pin.sym} 480 200 2 0 {name=l203 lab=vdd}
C {devices/lab_pin.sym} 480 230 2 0 {name=l204 lab=b}
C {sym/pfet.sym} 680 200 0 0 {name=NPL2B model=pmos_lvt l=40n nfin=2}
C {devices/lab_pin.sym} 700 170 2 0 {name=l205 lab=vdd}
C {devices/lab_pin.sym} 660 200 0 0 {name=l206 lab=b}
C {devices/lab_pin.sym} 700 200 2 0 {name=l207 lab=vdd}
C {devices/lab_pin.sym} 700 230 2 0 {name=l208 lab=o}
C {sym/nfet.sym} 300 620 0 0 {name=N2A model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 320 590 2 0 {name=l9 lab=b}
C {devices/lab_pin.sym} 280 620 0 0 {name=l10 lab=cm}
C {devices/lab_pin.sym} 320 620 2 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 320 650 2 0 {name=l171 lab=tail}
C {sym/nfet.sym} 380 620 0 0 {name=N2B model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 400 590 2 0 {name=l172 lab=b}
C {devices/lab_pin.sym} 360 620 0 0 {name=l173 lab=cm}
C {devices/lab_pin.sym} 400 620 2 0 {name=l174 lab=vss}
C {devices/lab_pin.sym} 400 650 2 0 {name=l175 lab=tail}
C {sym/nfet.sym} 460 620 0 0 {name=N2C model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 480 590 2 0 {name=l176 lab=b}
C {devices/lab_pin.sym} 440 620 0 0 {name=l177 lab=cm}
C {devices/lab_pin.sym} 480 620 2 0 {name=l178 lab=vss}
C {devices/lab_pin.sym} 480 650 2 0 {name=l179 lab=tail}
C {sym/nfet.sym} 540 620 0 0 {name=N2D model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 560 590 2 0 {name=l180 lab=b}
C {devices/lab_pin.sym} 520 620 0 0 {name=l181 lab=cm}
C {devices/lab_pin.sym} 560 620 2 0 {name=l182 lab=vss}
C {devices/lab_pin.sym} 560 650 2 0 {name=l183 lab=tail}
C {sym/nfet.sym} 640 620 0 0 {name=N1A model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 660 590 2 0 {name=l184 lab=o}
C {devices/lab_pin.sym} 620 620 0 0 {name=l185 lab=vcm}
C {devices/lab_pin.sym} 660 620 2 0 {name=l186 lab=vss}
C {devices/lab_pin.sym} 660 650 2 0 {name=l187 lab=tail}
C {sym/nfet.sym} 720 620 0 0 {name=N1B model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 740 590 2 0 {name=l188 lab=o}
C {devices/lab_pin.sym} 700 620 0 0 {name=l189 lab=vcm}
C {devices/lab_pin.sym} 740 620 2 0 {name=l190 lab=vss}
C {devices/lab_pin.sym} 740 650 2 0 {name=l191 lab=tail}
C {sym/nfet.sym} 800 620 0 0 {name=N1C model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 820 590 2 0 {name=l192 lab=o}
C {devices/lab_pin.sym} 780 620 0 0 {name=l193 lab=vcm}
C {devices/lab_pin.sym} 820 620 2 0 {name=l194 lab=vss}
C {devices/lab_pin.sym} 820 650 2 0 {name=l195 lab=tail}
C {sym/nfet.sym} 880 620 0 0 {name=N1D model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 900 590 2 0 {name=l196 lab=o}
C {devices/lab_pin.sym} 860 620 0 0 {name=l197 lab=vcm}
C {devices/lab_pin.sym} 900 620 2 0 {name=l198 lab=vss}
C {devices/lab_pin.sym} 900 650 2 0 {name=l199 lab=tail}
C {devices/lab_pin.sym} 620 300 2 0 {name=l12 lab=o}
T {keepers on o, mn and mp: at -40 C these nodes float in the gap, and the operating points at ff failed without them} 640 380 0 0 0.2 0.2 {}
C {sym/res.sym} 700 330 0 0 {name=RBO value="\{2meg*res_scale\}"}
C {devices/lab_pin.sym} 700 300 2 0 {name=l165 lab=o}
C {devices/lab_pin.sym} 700 360 2 0 {name=l166 lab=vcm}
T {1 fin: 2.4 uA tail, a quarter of the amplifier bias} 560 530 0 0 0.2 0.2 {}
C {sym/nfet.sym} 520 520 0 0 {name=NT model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 500 520 0 0 {name=l13 lab=bias}
C {devices/lab_pin.sym} 540 520 2 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 540 550 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 540 490 2 0 {name=l200 lab=tail}
T {class-B split} 760 -80 0 0 0.3 0.3 {}
T {Two diodes a side: the stacks need more than the supply to conduct together, so o swings across the gap} 760 -55 0 0 0.2 0.2 {}
T {with the amplifier's gain and at most one half carries current. 1 fin at 160n widens the gap.} 760 -35 0 0 0.2 0.2 {}
T {Lower diodes 2 fins at 80n over 300k: half a unit's resistance, a gain of 4 into each side.} 760 -15 0 0 0.2 0.2 {}
C {sym/res.sym} 820 20 0 0 {name=RDP value="\{300k*res_scale\}"}
C {devices/lab_pin.sym} 820 -10 0 0 {name=l16 lab=vdd}
N 820 50 820 70 {lab=sp}
C {sym/pfet.sym} 800 100 0 0 {name=NDP2 model=pmos_lvt l=80n nfin=2}
C {devices/lab_pin.sym} 780 100 0 0 {name=l17 lab=mp}
C {devices/lab_pin.sym} 820 100 2 0 {name=l18 lab=vdd}
N 820 130 820 170 {lab=mp}
C {devices/lab_pin.sym} 820 150 2 0 {name=l19 lab=mp}
C {sym/pfet.sym} 800 200 0 0 {name=NDP1 model=pmos_lvt l=160n nfin=1}
C {devices/lab_pin.sym} 780 200 0 0 {name=l20 lab=o}
C {devices/lab_pin.sym} 820 200 2 0 {name=l21 lab=vdd}
N 820 230 820 270 {lab=o}
C {devices/lab_pin.sym} 820 250 2 0 {name=l22 lab=o}
C {sym/nfet.sym} 800 300 0 0 {name=NDN1 model=nmos_lvt l=160n nfin=1}
C {devices/lab_pin.sym} 780 300 0 0 {name=l23 lab=o}
C {devices/lab_pin.sym} 820 300 2 0 {name=l24 lab=vss}
N 820 330 820 370 {lab=mn}
C {devices/lab_pin.sym} 820 350 2 0 {name=l25 lab=mn}
C {sym/nfet.sym} 800 400 0 0 {name=NDN2 model=nmos_lvt l=80n nfin=2}
C {devices/lab_pin.sym} 780 400 0 0 {name=l26 lab=mn}
C {devices/lab_pin.sym} 820 400 2 0 {name=l27 lab=vss}
N 820 430 820 450 {lab=sn}
C {sym/res.sym} 820 480 0 0 {name=RDN value="\{300k*res_scale\}"}
C {devices/lab_pin.sym} 820 510 0 0 {name=l28 lab=vss}
T {hold ties both mirror gates to their rails and opens the return} 900 20 0 0 0.2 0.2 {}
C {sym/pfet.sym} 950 100 0 0 {name=NHP model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 970 70 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 930 100 0 0 {name=l30 lab=holdb}
C {devices/lab_pin.sym} 970 100 2 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 970 130 2 0 {name=l32 lab=mp}
C {sym/nfet.sym} 950 400 0 0 {name=NHN model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 970 370 2 0 {name=l33 lab=mn}
C {devices/lab_pin.sym} 930 400 0 0 {name=l34 lab=hold}
C {devices/lab_pin.sym} 970 400 2 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 970 430 0 0 {name=l36 lab=vss}
C {sym/res.sym} 1040 100 0 0 {name=RMP value="\{5meg*res_scale\}"}
C {devices/lab_pin.sym} 1040 70 2 0 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 1040 130 2 0 {name=l168 lab=mp}
C {sym/res.sym} 1040 400 0 0 {name=RMN value="\{5meg*res_scale\}"}
C {devices/lab_pin.sym} 1040 370 2 0 {name=l169 lab=mn}
C {devices/lab_pin.sym} 1040 430 2 0 {name=l170 lab=vss}
T {return} 1080 -80 0 0 0.3 0.3 {}
T {Eight units a side for each half, 1 fin at 80n with 600k each. The resistors keep the two sides within about 0.1 uA} 1080 -55 0 0 0.2 0.2 {}
T {at the full 1.5 uA a side, where the headroom ends the return's current, and the outputs' conductance far under 0.75 uS.} 1080 -35 0 0 0.2 0.2 {}
T {sources into outp} 1080 -10 0 0 0.2 0.2 {}
C {sym/res.sym} 1120 20 0 0 {name=RUP1 value="\{600k*res_scale\}"}
C {devices/lab_pin.sym} 1120 -10 0 0 {name=l37 lab=vdd}
N 1120 50 1120 70 {lab=up1}
C {sym/pfet.sym} 1100 100 0 0 {name=NUP1 model=pmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l38 lab=mp}
C {devices/lab_pin.sym} 1120 100 2 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1120 130 2 0 {name=l40 lab=outp}
C {sym/res.sym} 1220 20 0 0 {name=RUP2 value="\{600k*res_scale\}"}
C {devices/lab_pin.sym} 1220 -10 0 0 {name=l41 lab=vdd}
N 1220 50 1220 70 {lab=up2}
C {sym/pfet.sym} 1200 100 0 0 {name=NUP2 model=pmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l42 lab=mp}
C {devices/lab_pin.sym} 1220 100 2 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1220 130 2 0 {name=l44 lab=outp}
C {sym/res.sym} 1320 20 0 0 {name=RUP3 value="\{600k*res_scale\}"}
C {devices/lab_pin.sym} 1320 -10 0 0 {name=l45 lab=vdd}
N 1320 50 1320 70 {lab=up3}
C {sym/pfet.sym} 1300 100 0 0 {name=NUP3 model=pmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l46 lab=mp}
C {devices/lab_pin.sym} 1320 100 2 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1320 130 2 0 {name=l48 lab=outp}
C {sym/res.sym} 1420 20 0 0 {name=RUP4 value="\{600k*res_scale\}"}
C {devices/lab_pin.sym} 1420 -10 0 0 {name=l49 lab=vdd}
N 1420 50 1420 70 {lab=up4}
C {sym/pfet.sym} 1400 100 0 0 {name=NUP4 model=pmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l50 lab=mp}
C {devices/lab_pin.sym} 1420 100 2 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1420 130 2 0 {name=l52 lab=outp}
C {sym/res.sym} 1520 20 0 0 {name=RUP5 value="\{600k*res_scale\}"}
C {devices/lab_pin.sym} 1520 -10 0 0 {name=l53 lab=vdd}
N 1520 50 1520 70 {lab=up5}
C {sym/pfet.sym} 1500 100 0 0 {name=NUP5 model=pmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l54 lab=mp}
C {devices/lab_pin.sym} 1520 100 2 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1520 130 2 0 {name=l56 lab=outp}
C {sym/res.sym} 1620 20 0 0 {name=RUP6 value="\{600k*res_scale\}"}
C {devices/lab_pin.sym} 1620 -10 0 0 {name=l57 lab=vdd}
N 1620 50 1620 70 {lab=up6}
C {sym/pfet.sym} 1600 100 0 0 {name=NUP6 model=pmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l58 lab=mp}
C {devices/lab_pin.sym} 1620 100 2 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1620 130 2 0 {name=l60 lab=outp}
C {sym/res.sym} 1720 20 0 0 {name=RUP7 value="\{600k*res_scale\}"}
C {devices/lab_pin.sym} 1720 -10 0 0 {name=l61 lab=vdd}
N 1720 50 1720 70 {lab=up7}
C {sym/pfet.sym} 1700 100 0 0 {name=NUP7 model=pmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l62 lab=mp}
C {devices/lab_pin.sym} 1720 100 2 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1720 130 2 0 {name=l64 lab=outp}
C {sym/res.sym} 1820 20 0 0 {name=RUP8 value="\{600k*res_scale\}"}
C {devices/lab_pin.sym} 1820 -10 0 0 {name=l65 lab=vdd}
N 1820 50 1820 70 {lab=up8}
C {sym/pfet.sym} 1800 100 0 0 {name=NUP8 model=pmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l66 lab=mp}
C {devices/lab_pin.sym} 1820 100 2 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1820 130 2 0 {name=l68 lab=outp}
T {sources into outn} 1880 -10 0 0 0.2 0.2 {}
C {sym/res.sym} 1920 20 0 0 {name=RUN1 value="\{600k*res_scale\}"}
C {devices/lab_pin.sym} 1920 -10 0 0 {name=l69 lab=vdd}
N 1920 50 1920 70 {lab=un1}
C {sym/pfet.sym} 1900 100 0 0 {name=NUN1 model=pmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 1880 100 0 0 {name=l70 lab=mp}
C {devices/lab_pin.sym} 1920 100 2 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 1920 130 2 0 {name=l72 lab=outn}
C {sym/res.sym} 2020 20 0 0 {name=RUN2 value="\{600k*res_scale\}"}
C {devices/lab_pin.sym} 2020 -10 0 0 {name=l73 lab=vdd}
N 2020 50 2020 70 {lab=un2}
C {sym/pfet.sym} 2000 100 0 0 {name=NUN2 model=pmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l74 lab=mp}
C {devices/lab_pin.sym} 2020 100 2 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 2020 130 2 0 {name=l76 lab=outn}
C {sym/res.sym} 2120 20 0 0 {name=RUN3 value="\{600k*res_scale\}"}
C {devices/lab_pin.sym} 2120 -10 0 0 {name=l77 lab=vdd}
N 2120 50 2120 70 {lab=un3}
C {sym/pfet.sym} 2100 100 0 0 {name=NUN3 model=pmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 2080 100 0 0 {name=l78 lab=mp}
C {devices/lab_pin.sym} 2120 100 2 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 2120 130 2 0 {name=l80 lab=outn}
C {sym/res.sym} 2220 20 0 0 {name=RUN4 value="\{600k*res_scale\}"}
C {devices/lab_pin.sym} 2220 -10 0 0 {name=l81 lab=vdd}
N 2220 50 2220 70 {lab=un4}
C {sym/pfet.sym} 2200 100 0 0 {name=NUN4 model=pmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l82 lab=mp}
C {devices/lab_pin.sym} 2220 100 2 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 2220 130 2 0 {name=l84 lab=outn}
C {sym/res.sym} 2320 20 0 0 {name=RUN5 value="\{600k*res_scale\}"}
C {devices/lab_pin.sym} 2320 -10 0 0 {name=l85 lab=vdd}
N 2320 50 2320 70 {lab=un5}
C {sym/pfet.sym} 2300 100 0 0 {name=NUN5 model=pmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 2280 100 0 0 {name=l86 lab=mp}
C {devices/lab_pin.sym} 2320 100 2 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 2320 130 2 0 {name=l88 lab=outn}
C {sym/res.sym} 2420 20 0 0 {name=RUN6 value="\{600k*res_scale\}"}
C {devices/lab_pin.sym} 2420 -10 0 0 {name=l89 lab=vdd}
N 2420 50 2420 70 {lab=un6}
C {sym/pfet.sym} 2400 100 0 0 {name=NUN6 model=pmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l90 lab=mp}
C {devices/lab_pin.sym} 2420 100 2 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 2420 130 2 0 {name=l92 lab=outn}
C {sym/res.sym} 2520 20 0 0 {name=RUN7 value="\{600k*res_scale\}"}
C {devices/lab_pin.sym} 2520 -10 0 0 {name=l93 lab=vdd}
N 2520 50 2520 70 {lab=un7}
C {sym/pfet.sym} 2500 100 0 0 {name=NUN7 model=pmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 2480 100 0 0 {name=l94 lab=mp}
C {devices/lab_pin.sym} 2520 100 2 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 2520 130 2 0 {name=l96 lab=outn}
C {sym/res.sym} 2620 20 0 0 {name=RUN8 value="\{600k*res_scale\}"}
C {devices/lab_pin.sym} 2620 -10 0 0 {name=l97 lab=vdd}
N 2620 50 2620 70 {lab=un8}
C {sym/pfet.sym} 2600 100 0 0 {name=NUN8 model=pmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 2580 100 0 0 {name=l98 lab=mp}
C {devices/lab_pin.sym} 2620 100 2 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 2620 130 2 0 {name=l100 lab=outn}
T {sinks from outp} 1080 210 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1100 300 0 0 {name=NKP1 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 1120 270 2 0 {name=l101 lab=outp}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l102 lab=mn}
C {devices/lab_pin.sym} 1120 300 2 0 {name=l103 lab=vss}
N 1120 330 1120 350 {lab=kp1}
C {sym/res.sym} 1120 380 0 0 {name=RKP1 value="\{600k*res_scale\}"}
C {devices/lab_pin.sym} 1120 410 0 0 {name=l104 lab=vss}
C {sym/nfet.sym} 1200 300 0 0 {name=NKP2 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 1220 270 2 0 {name=l105 lab=outp}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l106 lab=mn}
C {devices/lab_pin.sym} 1220 300 2 0 {name=l107 lab=vss}
N 1220 330 1220 350 {lab=kp2}
C {sym/res.sym} 1220 380 0 0 {name=RKP2 value="\{600k*res_scale\}"}
C {devices/lab_pin.sym} 1220 410 0 0 {name=l108 lab=vss}
C {sym/nfet.sym} 1300 300 0 0 {name=NKP3 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 1320 270 2 0 {name=l109 lab=outp}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l110 lab=mn}
C {devices/lab_pin.sym} 1320 300 2 0 {name=l111 lab=vss}
N 1320 330 1320 350 {lab=kp3}
C {sym/res.sym} 1320 380 0 0 {name=RKP3 value="\{600k*res_scale\}"}
C {devices/lab_pin.sym} 1320 410 0 0 {name=l112 lab=vss}
C {sym/nfet.sym} 1400 300 0 0 {name=NKP4 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 1420 270 2 0 {name=l113 lab=outp}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l114 lab=mn}
C {devices/lab_pin.sym} 1420 300 2 0 {name=l115 lab=vss}
N 1420 330 1420 350 {lab=kp4}
C {sym/res.sym} 1420 380 0 0 {name=RKP4 value="\{600k*res_scale\}"}
C {devices/lab_pin.sym} 1420 410 0 0 {name=l116 lab=vss}
C {sym/nfet.sym} 1500 300 0 0 {name=NKP5 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 1520 270 2 0 {name=l117 lab=outp}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l118 lab=mn}
C {devices/lab_pin.sym} 1520 300 2 0 {name=l119 lab=vss}
N 1520 330 1520 350 {lab=kp5}
C {sym/res.sym} 1520 380 0 0 {name=RKP5 value="\{600k*res_scale\}"}
C {devices/lab_pin.sym} 1520 410 0 0 {name=l120 lab=vss}
C {sym/nfet.sym} 1600 300 0 0 {name=NKP6 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 1620 270 2 0 {name=l121 lab=outp}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l122 lab=mn}
C {devices/lab_pin.sym} 1620 300 2 0 {name=l123 lab=vss}
N 1620 330 1620 350 {lab=kp6}
C {sym/res.sym} 1620 380 0 0 {name=RKP6 value="\{600k*res_scale\}"}
C {devices/lab_pin.sym} 1620 410 0 0 {name=l124 lab=vss}
C {sym/nfet.sym} 1700 300 0 0 {name=NKP7 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 1720 270 2 0 {name=l125 lab=outp}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l126 lab=mn}
C {devices/lab_pin.sym} 1720 300 2 0 {name=l127 lab=vss}
N 1720 330 1720 350 {lab=kp7}
C {sym/res.sym} 1720 380 0 0 {name=RKP7 value="\{600k*res_scale\}"}
C {devices/lab_pin.sym} 1720 410 0 0 {name=l128 lab=vss}
C {sym/nfet.sym} 1800 300 0 0 {name=NKP8 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 1820 270 2 0 {name=l129 lab=outp}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l130 lab=mn}
C {devices/lab_pin.sym} 1820 300 2 0 {name=l131 lab=vss}
N 1820 330 1820 350 {lab=kp8}
C {sym/res.sym} 1820 380 0 0 {name=RKP8 value="\{600k*res_scale\}"}
C {devices/lab_pin.sym} 1820 410 0 0 {name=l132 lab=vss}
T {sinks from outn} 1880 210 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1900 300 0 0 {name=NKN1 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 1920 270 2 0 {name=l133 lab=outn}
C {devices/lab_pin.sym} 1880 300 0 0 {name=l134 lab=mn}
C {devices/lab_pin.sym} 1920 300 2 0 {name=l135 lab=vss}
N 1920 330 1920 350 {lab=kn1}
C {sym/res.sym} 1920 380 0 0 {name=RKN1 value="\{600k*res_scale\}"}
C {devices/lab_pin.sym} 1920 410 0 0 {name=l136 lab=vss}
C {sym/nfet.sym} 2000 300 0 0 {name=NKN2 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 2020 270 2 0 {name=l137 lab=outn}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l138 lab=mn}
C {devices/lab_pin.sym} 2020 300 2 0 {name=l139 lab=vss}
N 2020 330 2020 350 {lab=kn2}
C {sym/res.sym} 2020 380 0 0 {name=RKN2 value="\{600k*res_scale\}"}
C {devices/lab_pin.sym} 2020 410 0 0 {name=l140 lab=vss}
C {sym/nfet.sym} 2100 300 0 0 {name=NKN3 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 2120 270 2 0 {name=l141 lab=outn}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l142 lab=mn}
C {devices/lab_pin.sym} 2120 300 2 0 {name=l143 lab=vss}
N 2120 330 2120 350 {lab=kn3}
C {sym/res.sym} 2120 380 0 0 {name=RKN3 value="\{600k*res_scale\}"}
C {devices/lab_pin.sym} 2120 410 0 0 {name=l144 lab=vss}
C {sym/nfet.sym} 2200 300 0 0 {name=NKN4 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 2220 270 2 0 {name=l145 lab=outn}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l146 lab=mn}
C {devices/lab_pin.sym} 2220 300 2 0 {name=l147 lab=vss}
N 2220 330 2220 350 {lab=kn4}
C {sym/res.sym} 2220 380 0 0 {name=RKN4 value="\{600k*res_scale\}"}
C {devices/lab_pin.sym} 2220 410 0 0 {name=l148 lab=vss}
C {sym/nfet.sym} 2300 300 0 0 {name=NKN5 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 2320 270 2 0 {name=l149 lab=outn}
C {devices/lab_pin.sym} 2280 300 0 0 {name=l150 lab=mn}
C {devices/lab_pin.sym} 2320 300 2 0 {name=l151 lab=vss}
N 2320 330 2320 350 {lab=kn5}
C {sym/res.sym} 2320 380 0 0 {name=RKN5 value="\{600k*res_scale\}"}
C {devices/lab_pin.sym} 2320 410 0 0 {name=l152 lab=vss}
C {sym/nfet.sym} 2400 300 0 0 {name=NKN6 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 2420 270 2 0 {name=l153 lab=outn}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l154 lab=mn}
C {devices/lab_pin.sym} 2420 300 2 0 {name=l155 lab=vss}
N 2420 330 2420 350 {lab=kn6}
C {sym/res.sym} 2420 380 0 0 {name=RKN6 value="\{600k*res_scale\}"}
C {devices/lab_pin.sym} 2420 410 0 0 {name=l156 lab=vss}
C {sym/nfet.sym} 2500 300 0 0 {name=NKN7 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 2520 270 2 0 {name=l157 lab=outn}
C {devices/lab_pin.sym} 2480 300 0 0 {name=l158 lab=mn}
C {devices/lab_pin.sym} 2520 300 2 0 {name=l159 lab=vss}
N 2520 330 2520 350 {lab=kn7}
C {sym/res.sym} 2520 380 0 0 {name=RKN7 value="\{600k*res_scale\}"}
C {devices/lab_pin.sym} 2520 410 0 0 {name=l160 lab=vss}
C {sym/nfet.sym} 2600 300 0 0 {name=NKN8 model=nmos_lvt l=80n nfin=1}
C {devices/lab_pin.sym} 2620 270 2 0 {name=l161 lab=outn}
C {devices/lab_pin.sym} 2580 300 0 0 {name=l162 lab=mn}
C {devices/lab_pin.sym} 2620 300 2 0 {name=l163 lab=vss}
N 2620 330 2620 350 {lab=kn8}
C {sym/res.sym} 2620 380 0 0 {name=RKN8 value="\{600k*res_scale\}"}
C {devices/lab_pin.sym} 2620 410 0 0 {name=l164 lab=vss}

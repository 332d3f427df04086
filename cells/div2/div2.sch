v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div2.sch  TSPC divide-by-2 with active-low reset} 0 -360 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -260 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} 200 -260 0 0 {name=p2 lab=rstb}
C {devices/opin.sym} 400 -260 0 0 {name=p3 lab=q}
C {devices/opin.sym} 600 -260 0 0 {name=p4 lab=qb}
C {devices/iopin.sym} 800 -260 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 1000 -260 0 0 {name=p6 lab=vss}
T {input stage} 120 -120 0 0 0.3 0.3 {}
C {sym/pfet.sym} 200 0 0 0 {name=NP1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 220 30 2 0 {name=l1 lab=x1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=fb}
C {devices/lab_pin.sym} 220 -30 2 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 220 0 2 0 {name=l4 lab=vdd}
T {2 fins: stacked pull-up of stage 1} 160 70 0 0 0.2 0.2 {}
C {sym/pfet.sym} 200 200 0 0 {name=NP2 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 220 230 2 0 {name=l5 lab=a}
C {devices/lab_pin.sym} 180 200 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 220 170 2 0 {name=l7 lab=x1}
C {devices/lab_pin.sym} 220 200 2 0 {name=l8 lab=vdd}
T {2 fins: matches NP1 in the stack} 160 270 0 0 0.2 0.2 {}
C {sym/nfet.sym} 200 400 0 0 {name=N1 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 220 370 2 0 {name=l9 lab=a}
C {devices/lab_pin.sym} 180 400 0 0 {name=l10 lab=fb}
C {devices/lab_pin.sym} 220 430 2 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 220 400 2 0 {name=l12 lab=vss}
T {2 fins: discharges a in clk low} 160 470 0 0 0.2 0.2 {}
T {precharge stage} 520 -120 0 0 0.3 0.3 {}
C {sym/pfet.sym} 600 0 0 0 {name=NP3 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 30 2 0 {name=l13 lab=b}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=clk}
C {devices/lab_pin.sym} 620 -30 2 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 620 0 2 0 {name=l16 lab=vdd}
T {2 fins: precharges b in clk low} 560 70 0 0 0.2 0.2 {}
C {sym/nfet.sym} 600 200 0 0 {name=N2 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 620 170 2 0 {name=l17 lab=b}
C {devices/lab_pin.sym} 580 200 0 0 {name=l18 lab=a}
C {devices/lab_pin.sym} 620 230 2 0 {name=l19 lab=y}
C {devices/lab_pin.sym} 620 200 2 0 {name=l20 lab=vss}
T {3 fins: two-high evaluate stack} 560 270 0 0 0.2 0.2 {}
C {sym/nfet.sym} 600 400 0 0 {name=N3 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 620 370 2 0 {name=l21 lab=y}
C {devices/lab_pin.sym} 580 400 0 0 {name=l22 lab=clk}
C {devices/lab_pin.sym} 620 430 2 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 620 400 2 0 {name=l24 lab=vss}
T {3 fins: two-high evaluate stack} 560 470 0 0 0.2 0.2 {}
T {output stage} 920 -120 0 0 0.3 0.3 {}
C {sym/pfet.sym} 1000 0 0 0 {name=NP4 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1020 30 2 0 {name=l25 lab=fb}
C {devices/lab_pin.sym} 980 0 0 0 {name=l26 lab=b}
C {devices/lab_pin.sym} 1020 -30 2 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1020 0 2 0 {name=l28 lab=vdd}
T {3 fins: pulls the state node up} 960 70 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1000 200 0 0 {name=N4 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1020 170 2 0 {name=l29 lab=fb}
C {devices/lab_pin.sym} 980 200 0 0 {name=l30 lab=clk}
C {devices/lab_pin.sym} 1020 230 2 0 {name=l31 lab=z}
C {devices/lab_pin.sym} 1020 200 2 0 {name=l32 lab=vss}
T {4 fins: three-high stack with reset} 960 270 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1000 400 0 0 {name=N5 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1020 370 2 0 {name=l33 lab=z}
C {devices/lab_pin.sym} 980 400 0 0 {name=l34 lab=b}
C {devices/lab_pin.sym} 1020 430 2 0 {name=l35 lab=w}
C {devices/lab_pin.sym} 1020 400 2 0 {name=l36 lab=vss}
T {4 fins: three-high stack with reset} 960 470 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1000 600 0 0 {name=NR model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1020 570 2 0 {name=l37 lab=w}
C {devices/lab_pin.sym} 980 600 0 0 {name=l38 lab=rstb}
C {devices/lab_pin.sym} 1020 630 2 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1020 600 2 0 {name=l40 lab=vss}
T {4 fins: series reset at the stack foot} 960 670 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1400 600 0 0 {name=NPR model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1420 630 2 0 {name=l41 lab=fb}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l42 lab=rstb}
C {devices/lab_pin.sym} 1420 570 2 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1420 600 2 0 {name=l44 lab=vdd}
T {1 fin: reset pull-up, speed not needed} 1360 670 0 0 0.2 0.2 {}
T {output buffers} 1720 -120 0 0 0.3 0.3 {}
C {sym/pfet.sym} 1800 0 0 0 {name=NPQ model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1820 30 2 0 {name=l45 lab=q}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l46 lab=fb}
C {devices/lab_pin.sym} 1820 -30 2 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1820 0 2 0 {name=l48 lab=vdd}
T {2 fins: light load on the state node} 1760 70 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1800 200 0 0 {name=NQ model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1820 170 2 0 {name=l49 lab=q}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l50 lab=fb}
C {devices/lab_pin.sym} 1820 230 2 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1820 200 2 0 {name=l52 lab=vss}
T {2 fins: light load on the state node} 1760 270 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2200 0 0 0 {name=NPQB model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2220 30 2 0 {name=l53 lab=qb}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l54 lab=q}
C {devices/lab_pin.sym} 2220 -30 2 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 2220 0 2 0 {name=l56 lab=vdd}
T {2 fins: matches the q buffer} 2160 70 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2200 200 0 0 {name=NQB model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2220 170 2 0 {name=l57 lab=qb}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l58 lab=q}
C {devices/lab_pin.sym} 2220 230 2 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 2220 200 2 0 {name=l60 lab=vss}
T {2 fins: matches the q buffer} 2160 270 0 0 0.2 0.2 {}
T {fb is the state node and the toggle input, so rstb low holds q low.} 120 800 0 0 0.25 0.25 {}
T {Releasing rstb while clk is high toggles q at once, so the counter must} 120 830 0 0 0.25 0.25 {}
T {still be in restart when rstb is released.} 120 860 0 0 0.25 0.25 {}

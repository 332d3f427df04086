v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd.sch  tri-state phase-frequency detector} 0 -360 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -260 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} 200 -260 0 0 {name=p2 lab=div}
C {devices/ipin.sym} 400 -260 0 0 {name=p3 lab=clear}
C {devices/opin.sym} 600 -260 0 0 {name=p4 lab=up}
C {devices/opin.sym} 800 -260 0 0 {name=p5 lab=upb}
C {devices/opin.sym} 1000 -260 0 0 {name=p6 lab=dn}
C {devices/opin.sym} 1200 -260 0 0 {name=p7 lab=dnb}
C {devices/iopin.sym} 1400 -260 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} 1600 -260 0 0 {name=p9 lab=vss}
T {edge flops} 120 -120 0 0 0.3 0.3 {}
C {sym/kit/DFFASRHQNx1_ASAP7_75t_L.sym} 200 0 0 0 {name=XUP}
C {devices/lab_pin.sym} 160 40 0 0 {name=l1 lab=ref}
C {devices/lab_pin.sym} 160 -40 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 220 60 2 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 220 -60 2 0 {name=l4 lab=rstn}
C {devices/lab_pin.sym} 240 0 2 0 {name=l5 lab=upi}
C {devices/lab_pin.sym} 200 60 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 200 -60 0 0 {name=l7 lab=vdd}
T {x1: kit flop, D low, QN is UP} 160 70 0 0 0.2 0.2 {}
C {sym/kit/DFFASRHQNx1_ASAP7_75t_L.sym} 200 400 0 0 {name=XDN}
C {devices/lab_pin.sym} 160 440 0 0 {name=l8 lab=div}
C {devices/lab_pin.sym} 160 360 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 220 460 2 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 220 340 2 0 {name=l11 lab=rstn}
C {devices/lab_pin.sym} 240 400 2 0 {name=l12 lab=dni}
C {devices/lab_pin.sym} 200 460 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 200 340 0 0 {name=l14 lab=vdd}
T {x1: twin of XUP} 160 470 0 0 0.2 0.2 {}
T {D is tied low and the flops are cleared through SETN, because set to QN} 120 560 0 0 0.25 0.25 {}
T {is about 13 ps faster than reset to QN and keeps tau inside its window} 120 590 0 0 0.25 0.25 {}
T {reset path} 520 -120 0 0 0.3 0.3 {}
C {sym/kit/NAND2x1_ASAP7_75t_L.sym} 600 0 0 0 {name=XBOTH}
C {devices/lab_pin.sym} 560 -20 0 0 {name=l15 lab=upi}
C {devices/lab_pin.sym} 560 20 0 0 {name=l16 lab=dni}
C {devices/lab_pin.sym} 640 0 2 0 {name=l17 lab=bothb}
C {devices/lab_pin.sym} 600 60 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 600 -60 0 0 {name=l19 lab=vdd}
T {x1: low while up and dn are both high} 560 70 0 0 0.2 0.2 {}
C {sym/kit/INVx2_ASAP7_75t_L.sym} 800 0 0 0 {name=XD1}
C {devices/lab_pin.sym} 760 0 0 0 {name=l20 lab=bothb}
C {devices/lab_pin.sym} 840 0 2 0 {name=l21 lab=chain1}
C {devices/lab_pin.sym} 800 60 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 800 -60 0 0 {name=l23 lab=vdd}
T {x2: chain stage, sets tau} 760 70 0 0 0.2 0.2 {}
C {sym/kit/INVx2_ASAP7_75t_L.sym} 1000 0 0 0 {name=XD2}
C {devices/lab_pin.sym} 960 0 0 0 {name=l24 lab=chain1}
C {devices/lab_pin.sym} 1040 0 2 0 {name=l25 lab=chain2}
C {devices/lab_pin.sym} 1000 60 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 1000 -60 0 0 {name=l27 lab=vdd}
T {x2: chain stage, sets tau} 960 70 0 0 0.2 0.2 {}
C {sym/kit/INVx2_ASAP7_75t_L.sym} 1200 0 0 0 {name=XD3}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l28 lab=chain2}
C {devices/lab_pin.sym} 1240 0 2 0 {name=l29 lab=both}
C {devices/lab_pin.sym} 1200 60 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1200 -60 0 0 {name=l31 lab=vdd}
T {x2: chain stage, sets tau} 1160 70 0 0 0.2 0.2 {}
C {sym/kit/NOR2x1p5_ASAP7_75t_L.sym} 1400 0 0 0 {name=XCLR}
C {devices/lab_pin.sym} 1360 -20 0 0 {name=l32 lab=both}
C {devices/lab_pin.sym} 1360 20 0 0 {name=l33 lab=clear}
C {devices/lab_pin.sym} 1440 0 2 0 {name=l34 lab=rstn}
C {devices/lab_pin.sym} 1400 60 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1400 -60 0 0 {name=l36 lab=vdd}
T {x1p5: drives both SETN pins} 1360 70 0 0 0.2 0.2 {}
T {complementary outputs} 120 680 0 0 0.3 0.3 {}
C {sym/pfet.sym} 200 800 0 0 {name=NPU1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 220 830 2 0 {name=l37 lab=upn}
C {devices/lab_pin.sym} 180 800 0 0 {name=l38 lab=upi}
C {devices/lab_pin.sym} 220 770 2 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 220 800 2 0 {name=l40 lab=vdd}
T {2 fins: delay matches the pass gate} 160 870 0 0 0.2 0.2 {}
C {sym/nfet.sym} 200 1000 0 0 {name=NU1 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 220 970 2 0 {name=l41 lab=upn}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l42 lab=upi}
C {devices/lab_pin.sym} 220 1030 2 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 220 1000 2 0 {name=l44 lab=vss}
T {2 fins: delay matches the pass gate} 160 1070 0 0 0.2 0.2 {}
C {sym/nfet.sym} 600 800 0 0 {name=NU2 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 770 2 0 {name=l45 lab=upp}
C {devices/lab_pin.sym} 580 800 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 620 830 2 0 {name=l47 lab=upi}
C {devices/lab_pin.sym} 620 800 2 0 {name=l48 lab=vss}
T {2 fins: always-on pass gate} 560 870 0 0 0.2 0.2 {}
C {sym/pfet.sym} 600 1000 0 0 {name=NPU2 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 1030 2 0 {name=l49 lab=upp}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 620 970 2 0 {name=l51 lab=upi}
C {devices/lab_pin.sym} 620 1000 2 0 {name=l52 lab=vdd}
T {2 fins: always-on pass gate} 560 1070 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1000 800 0 0 {name=NPU3 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1020 830 2 0 {name=l53 lab=up}
C {devices/lab_pin.sym} 980 800 0 0 {name=l54 lab=upn}
C {devices/lab_pin.sym} 1020 770 2 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1020 800 2 0 {name=l56 lab=vdd}
T {3 fins: drives the pump switch driver} 960 870 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1000 1000 0 0 {name=NU3 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1020 970 2 0 {name=l57 lab=up}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l58 lab=upn}
C {devices/lab_pin.sym} 1020 1030 2 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1020 1000 2 0 {name=l60 lab=vss}
T {3 fins: drives the pump switch driver} 960 1070 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1400 800 0 0 {name=NPU4 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1420 830 2 0 {name=l61 lab=upb}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l62 lab=upp}
C {devices/lab_pin.sym} 1420 770 2 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1420 800 2 0 {name=l64 lab=vdd}
T {3 fins: same drive as the true output} 1360 870 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1400 1000 0 0 {name=NU4 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1420 970 2 0 {name=l65 lab=upb}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l66 lab=upp}
C {devices/lab_pin.sym} 1420 1030 2 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1420 1000 2 0 {name=l68 lab=vss}
T {3 fins: same drive as the true output} 1360 1070 0 0 0.2 0.2 {}
C {sym/pfet.sym} 200 1400 0 0 {name=NPD1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 220 1430 2 0 {name=l69 lab=dnn}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l70 lab=dni}
C {devices/lab_pin.sym} 220 1370 2 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 220 1400 2 0 {name=l72 lab=vdd}
T {2 fins: delay matches the pass gate} 160 1470 0 0 0.2 0.2 {}
C {sym/nfet.sym} 200 1600 0 0 {name=ND1 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 220 1570 2 0 {name=l73 lab=dnn}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l74 lab=dni}
C {devices/lab_pin.sym} 220 1630 2 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 220 1600 2 0 {name=l76 lab=vss}
T {2 fins: delay matches the pass gate} 160 1670 0 0 0.2 0.2 {}
C {sym/nfet.sym} 600 1400 0 0 {name=ND2 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 1370 2 0 {name=l77 lab=dnp}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 620 1430 2 0 {name=l79 lab=dni}
C {devices/lab_pin.sym} 620 1400 2 0 {name=l80 lab=vss}
T {2 fins: always-on pass gate} 560 1470 0 0 0.2 0.2 {}
C {sym/pfet.sym} 600 1600 0 0 {name=NPD2 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 1630 2 0 {name=l81 lab=dnp}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 620 1570 2 0 {name=l83 lab=dni}
C {devices/lab_pin.sym} 620 1600 2 0 {name=l84 lab=vdd}
T {2 fins: always-on pass gate} 560 1670 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1000 1400 0 0 {name=NPD3 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1020 1430 2 0 {name=l85 lab=dn}
C {devices/lab_pin.sym} 980 1400 0 0 {name=l86 lab=dnn}
C {devices/lab_pin.sym} 1020 1370 2 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1020 1400 2 0 {name=l88 lab=vdd}
T {3 fins: drives the pump switch driver} 960 1470 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1000 1600 0 0 {name=ND3 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1020 1570 2 0 {name=l89 lab=dn}
C {devices/lab_pin.sym} 980 1600 0 0 {name=l90 lab=dnn}
C {devices/lab_pin.sym} 1020 1630 2 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1020 1600 2 0 {name=l92 lab=vss}
T {3 fins: drives the pump switch driver} 960 1670 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1400 1400 0 0 {name=NPD4 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1420 1430 2 0 {name=l93 lab=dnb}
C {devices/lab_pin.sym} 1380 1400 0 0 {name=l94 lab=dnp}
C {devices/lab_pin.sym} 1420 1370 2 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 1420 1400 2 0 {name=l96 lab=vdd}
T {3 fins: same drive as the true output} 1360 1470 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1400 1600 0 0 {name=ND4 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1420 1570 2 0 {name=l97 lab=dnb}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l98 lab=dnp}
C {devices/lab_pin.sym} 1420 1630 2 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1420 1600 2 0 {name=l100 lab=vss}
T {3 fins: same drive as the true output} 1360 1670 0 0 0.2 0.2 {}

v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 0 -400 2900 -400 {}
T {pfd.sch  tri-state phase-frequency detector} 0 -380 0 0 0.4 0.4 {}
L 4 0 -330 2900 -330 {}
T {edge flops} 100 -280 0 0 0.3 0.3 {}
T {reset path} 640 180 0 0 0.3 0.3 {}
T {complementary outputs} 1880 -280 0 0 0.3 0.3 {}
C {devices/ipin.sym} 120 40 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} 120 840 0 0 {name=p2 lab=div}
C {devices/ipin.sym} 1380 470 0 0 {name=p3 lab=clear}
C {devices/opin.sym} 2760 0 0 0 {name=p4 lab=up}
C {devices/opin.sym} 2760 400 0 0 {name=p5 lab=upb}
C {devices/opin.sym} 2760 800 0 0 {name=p6 lab=dn}
C {devices/opin.sym} 2760 1200 0 0 {name=p7 lab=dnb}
C {devices/iopin.sym} 200 -120 2 0 {name=p8 lab=vdd}
C {devices/iopin.sym} 200 120 2 0 {name=p9 lab=vss}
C {sym/kit/DFFASRHQNx1_ASAP7_75t_L.sym} 300 0 0 0 {name=XUP}
T {D tied low, QN is UP} 420 -60 0 0 0.2 0.2 {}
N 200 -120 400 -120 {}
N 200 120 400 120 {}
N 300 -60 300 -120 {}
N 300 60 300 120 {}
N 260 -40 220 -40 {}
C {devices/lab_pin.sym} 220 -40 0 0 {name=l1 lab=vss}
N 120 40 260 40 {}
N 320 -60 360 -60 {}
C {devices/lab_pin.sym} 360 -60 2 0 {name=l2 lab=rstn}
N 320 60 360 60 {}
C {devices/lab_pin.sym} 360 60 2 0 {name=l3 lab=vdd}
N 340 0 560 0 {}
N 560 0 1940 0 {}
C {sym/kit/DFFASRHQNx1_ASAP7_75t_L.sym} 300 800 0 0 {name=XDN}
T {twin of XUP, QN is DN} 420 740 0 0 0.2 0.2 {}
N 200 680 400 680 {}
C {devices/lab_pin.sym} 200 680 0 0 {name=l4 lab=vdd}
N 200 920 400 920 {}
C {devices/lab_pin.sym} 200 920 0 0 {name=l5 lab=vss}
N 300 740 300 680 {}
N 300 860 300 920 {}
N 260 760 220 760 {}
C {devices/lab_pin.sym} 220 760 0 0 {name=l6 lab=vss}
N 120 840 260 840 {}
N 320 740 360 740 {}
C {devices/lab_pin.sym} 360 740 2 0 {name=l7 lab=rstn}
N 320 860 360 860 {}
C {devices/lab_pin.sym} 360 860 2 0 {name=l8 lab=vdd}
N 340 800 600 800 {}
N 600 800 1940 800 {}
T {D is tied low and the flops are cleared through SETN, because set to QN
is about 13 ps faster than reset to QN and keeps tau inside its window.} 100 1000 0 0 0.25 0.25 {}
N 640 280 1620 280 {}
C {devices/lab_pin.sym} 640 280 0 0 {name=l9 lab=vdd}
N 640 520 1620 520 {}
C {devices/lab_pin.sym} 640 520 0 0 {name=l10 lab=vss}
C {sym/kit/NAND2x1_ASAP7_75t_L.sym} 700 400 0 0 {name=XBOTH}
C {sym/kit/INVx2_ASAP7_75t_L.sym} 900 400 0 0 {name=XD1}
C {sym/kit/INVx2_ASAP7_75t_L.sym} 1100 400 0 0 {name=XD2}
C {sym/kit/INVx2_ASAP7_75t_L.sym} 1300 400 0 0 {name=XD3}
C {sym/kit/NOR2x1p5_ASAP7_75t_L.sym} 1500 400 0 0 {name=XCLR}
T {low while UP
and DN are high} 660 540 0 0 0.2 0.2 {}
T {three INVx2 stages set tau} 880 540 0 0 0.2 0.2 {}
T {x1p5 drives both
SETN pins} 1460 540 0 0 0.2 0.2 {}
N 560 0 560 380 {}
N 560 380 660 380 {}
N 600 800 600 420 {}
N 600 420 660 420 {}
N 700 340 700 280 {}
N 700 460 700 520 {}
N 740 400 860 400 {}
N 900 340 900 280 {}
N 900 460 900 520 {}
N 940 400 1060 400 {}
N 1100 340 1100 280 {}
N 1100 460 1100 520 {}
N 1140 400 1260 400 {}
N 1300 340 1300 280 {}
N 1300 460 1300 520 {}
N 1340 400 1400 400 {}
N 1400 400 1400 380 {}
N 1400 380 1460 380 {}
N 1500 340 1500 280 {}
N 1500 460 1500 520 {}
N 1380 470 1430 470 {}
N 1430 470 1430 420 {}
N 1430 420 1460 420 {}
N 1540 400 1600 400 {}
C {devices/lab_pin.sym} 1600 400 2 0 {name=l11 lab=rstn}
N 1880 -140 2800 -140 {}
C {devices/lab_pin.sym} 1880 -140 0 0 {name=l12 lab=vdd}
N 1880 140 2800 140 {}
C {devices/lab_pin.sym} 1880 140 0 0 {name=l13 lab=vss}
C {sym/pfet.sym} 2000 -60 0 0 {name=NPU1 model=pmos_lvt l=20n nfin=2}
C {sym/nfet.sym} 2000 60 0 0 {name=NU1 model=nmos_lvt l=20n nfin=2}
T {2 fins, delay
matches the
pass gate} 2090 -75 0 0 0.2 0.2 {}
T {3 fins, drives the
pump switch driver} 2590 -75 0 0 0.2 0.2 {}
N 1940 -60 1940 60 {}
N 1940 -60 1980 -60 {}
N 1940 60 1980 60 {}
N 2020 -140 2020 -90 {}
N 2020 -30 2020 30 {}
N 2020 90 2020 140 {}
N 2020 -60 2070 -60 {}
N 2070 -60 2070 -140 {}
N 2020 60 2070 60 {}
N 2070 60 2070 140 {}
N 2020 0 2440 0 {}
N 2440 -60 2440 60 {}
N 2440 -60 2480 -60 {}
N 2440 60 2480 60 {}
N 2520 -140 2520 -90 {}
N 2520 -30 2520 30 {}
N 2520 90 2520 140 {}
N 2520 -60 2570 -60 {}
N 2570 -60 2570 -140 {}
N 2520 60 2570 60 {}
N 2570 60 2570 140 {}
N 2520 0 2760 0 {}
N 1800 0 1800 430 {}
N 1880 260 2800 260 {}
C {devices/lab_pin.sym} 1880 260 0 0 {name=l14 lab=vdd}
N 1880 560 2800 560 {}
C {devices/lab_pin.sym} 1880 560 0 0 {name=l15 lab=vss}
C {sym/nfet.sym} 2000 360 1 0 {name=NU2 model=nmos_lvt l=20n nfin=2}
C {sym/pfet.sym} 2000 500 3 0 {name=NPU2 model=pmos_lvt l=20n nfin=2}
C {sym/pfet.sym} 2500 -60 0 0 {name=NPU3 model=pmos_lvt l=20n nfin=3}
C {sym/nfet.sym} 2500 60 0 0 {name=NU3 model=nmos_lvt l=20n nfin=3}
T {2 fins, always-on
pass gate} 2090 470 0 0 0.2 0.2 {}
N 2000 340 2000 260 {}
N 2000 520 2000 560 {}
N 1970 380 1970 480 {}
N 2030 380 2030 480 {}
N 1800 430 1970 430 {}
N 2000 380 2000 405 {}
C {devices/lab_pin.sym} 2000 405 2 0 {name=l16 lab=vss}
N 2000 480 2000 455 {}
C {devices/lab_pin.sym} 2000 455 2 0 {name=l17 lab=vdd}
C {sym/pfet.sym} 2500 340 0 0 {name=NPU4 model=pmos_lvt l=20n nfin=3}
C {sym/nfet.sym} 2500 460 0 0 {name=NU4 model=nmos_lvt l=20n nfin=3}
T {3 fins, same drive
as the true output} 2590 325 0 0 0.2 0.2 {}
N 2030 430 2440 430 {}
N 2440 340 2440 460 {}
N 2440 340 2480 340 {}
N 2440 460 2480 460 {}
N 2520 260 2520 310 {}
N 2520 370 2520 430 {}
N 2520 490 2520 560 {}
N 2520 340 2570 340 {}
N 2570 340 2570 260 {}
N 2520 460 2570 460 {}
N 2570 460 2570 560 {}
N 2520 400 2760 400 {}
N 1880 660 2800 660 {}
C {devices/lab_pin.sym} 1880 660 0 0 {name=l18 lab=vdd}
N 1880 940 2800 940 {}
C {devices/lab_pin.sym} 1880 940 0 0 {name=l19 lab=vss}
C {sym/pfet.sym} 2000 740 0 0 {name=NPD1 model=pmos_lvt l=20n nfin=2}
C {sym/nfet.sym} 2000 860 0 0 {name=ND1 model=nmos_lvt l=20n nfin=2}
T {2 fins, delay
matches the
pass gate} 2090 725 0 0 0.2 0.2 {}
T {3 fins, drives the
pump switch driver} 2590 725 0 0 0.2 0.2 {}
N 1940 740 1940 860 {}
N 1940 740 1980 740 {}
N 1940 860 1980 860 {}
N 2020 660 2020 710 {}
N 2020 770 2020 830 {}
N 2020 890 2020 940 {}
N 2020 740 2070 740 {}
N 2070 740 2070 660 {}
N 2020 860 2070 860 {}
N 2070 860 2070 940 {}
N 2020 800 2440 800 {}
N 2440 740 2440 860 {}
N 2440 740 2480 740 {}
N 2440 860 2480 860 {}
N 2520 660 2520 710 {}
N 2520 770 2520 830 {}
N 2520 890 2520 940 {}
N 2520 740 2570 740 {}
N 2570 740 2570 660 {}
N 2520 860 2570 860 {}
N 2570 860 2570 940 {}
N 2520 800 2760 800 {}
N 1800 800 1800 1230 {}
N 1880 1060 2800 1060 {}
C {devices/lab_pin.sym} 1880 1060 0 0 {name=l20 lab=vdd}
N 1880 1360 2800 1360 {}
C {devices/lab_pin.sym} 1880 1360 0 0 {name=l21 lab=vss}
C {sym/nfet.sym} 2000 1160 1 0 {name=ND2 model=nmos_lvt l=20n nfin=2}
C {sym/pfet.sym} 2000 1300 3 0 {name=NPD2 model=pmos_lvt l=20n nfin=2}
C {sym/pfet.sym} 2500 740 0 0 {name=NPD3 model=pmos_lvt l=20n nfin=3}
C {sym/nfet.sym} 2500 860 0 0 {name=ND3 model=nmos_lvt l=20n nfin=3}
T {2 fins, always-on
pass gate} 2090 1270 0 0 0.2 0.2 {}
N 2000 1140 2000 1060 {}
N 2000 1320 2000 1360 {}
N 1970 1180 1970 1280 {}
N 2030 1180 2030 1280 {}
N 1800 1230 1970 1230 {}
N 2000 1180 2000 1205 {}
C {devices/lab_pin.sym} 2000 1205 2 0 {name=l22 lab=vss}
N 2000 1280 2000 1255 {}
C {devices/lab_pin.sym} 2000 1255 2 0 {name=l23 lab=vdd}
C {sym/pfet.sym} 2500 1140 0 0 {name=NPD4 model=pmos_lvt l=20n nfin=3}
C {sym/nfet.sym} 2500 1260 0 0 {name=ND4 model=nmos_lvt l=20n nfin=3}
T {3 fins, same drive
as the true output} 2590 1125 0 0 0.2 0.2 {}
N 2030 1230 2440 1230 {}
N 2440 1140 2440 1260 {}
N 2440 1140 2480 1140 {}
N 2440 1260 2480 1260 {}
N 2520 1060 2520 1110 {}
N 2520 1170 2520 1230 {}
N 2520 1290 2520 1360 {}
N 2520 1140 2570 1140 {}
N 2570 1140 2570 1060 {}
N 2520 1260 2570 1260 {}
N 2570 1260 2570 1360 {}
N 2520 1200 2760 1200 {}

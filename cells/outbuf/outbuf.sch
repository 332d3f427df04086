v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 0 -440 2700 -440 {}
T {outbuf.sch  clock driver into the PHY load} 0 -420 0 0 0.4 0.4 {}
L 4 0 -350 2700 -350 {}
T {first stage} 140 -300 0 0 0.3 0.3 {}
T {2 fins each, 3 units, fanout 4
to the output stage} 140 -260 0 0 0.2 0.2 {}
T {output stage} 740 -300 0 0 0.3 0.3 {}
T {2 fins each, 12 PMOS units for a 20 ps rise into 20 fF,
10 NMOS units for a matched fall} 740 -260 0 0 0.2 0.2 {}
T {Every device is a repeated 2-fin unit, because the 15 mV mismatch is per device
whatever its width, so only the number of units averages the delay spread.} 140 420 0 0 0.25 0.25 {}
C {devices/ipin.sym} 60 90 0 0 {name=p1 lab=in}
C {devices/opin.sym} 2600 90 0 0 {name=p2 lab=out}
C {devices/iopin.sym} 0 -160 2 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 0 340 2 0 {name=p4 lab=vss}
N 0 -160 2700 -160 {}
N 0 340 2700 340 {}
N 60 90 460 90 {}
N 220 20 520 20 {}
N 220 160 520 160 {}
N 520 20 520 160 {}
N 520 90 2410 90 {}
N 820 20 2470 20 {}
N 820 160 2470 160 {}
N 2470 20 2470 160 {}
N 2470 90 2600 90 {}
C {sym/pfet.sym} 200 -60 0 0 {name=N2a model=pmos_lvt l=20n nfin=2}
N 220 -160 220 -90 {}
N 220 -60 270 -60 {}
N 270 -60 270 -160 {}
N 220 -30 220 20 {}
N 180 -60 160 -60 {}
N 160 -60 160 90 {}
C {sym/pfet.sym} 350 -60 0 0 {name=N2b model=pmos_lvt l=20n nfin=2}
N 370 -160 370 -90 {}
N 370 -60 420 -60 {}
N 420 -60 420 -160 {}
N 370 -30 370 20 {}
N 330 -60 310 -60 {}
N 310 -60 310 90 {}
C {sym/pfet.sym} 500 -60 0 0 {name=N2c model=pmos_lvt l=20n nfin=2}
N 520 -160 520 -90 {}
N 520 -60 570 -60 {}
N 570 -60 570 -160 {}
N 520 -30 520 20 {}
N 480 -60 460 -60 {}
N 460 -60 460 90 {}
C {sym/nfet.sym} 200 240 0 0 {name=N1a model=nmos_lvt l=20n nfin=2}
N 220 270 220 340 {}
N 220 240 270 240 {}
N 270 240 270 340 {}
N 220 210 220 160 {}
N 180 240 160 240 {}
N 160 240 160 90 {}
C {sym/nfet.sym} 350 240 0 0 {name=N1b model=nmos_lvt l=20n nfin=2}
N 370 270 370 340 {}
N 370 240 420 240 {}
N 420 240 420 340 {}
N 370 210 370 160 {}
N 330 240 310 240 {}
N 310 240 310 90 {}
C {sym/nfet.sym} 500 240 0 0 {name=N1c model=nmos_lvt l=20n nfin=2}
N 520 270 520 340 {}
N 520 240 570 240 {}
N 570 240 570 340 {}
N 520 210 520 160 {}
N 480 240 460 240 {}
N 460 240 460 90 {}
C {sym/pfet.sym} 800 -60 0 0 {name=N4a model=pmos_lvt l=20n nfin=2}
N 820 -160 820 -90 {}
N 820 -60 870 -60 {}
N 870 -60 870 -160 {}
N 820 -30 820 20 {}
N 780 -60 760 -60 {}
N 760 -60 760 90 {}
C {sym/pfet.sym} 950 -60 0 0 {name=N4b model=pmos_lvt l=20n nfin=2}
N 970 -160 970 -90 {}
N 970 -60 1020 -60 {}
N 1020 -60 1020 -160 {}
N 970 -30 970 20 {}
N 930 -60 910 -60 {}
N 910 -60 910 90 {}
C {sym/pfet.sym} 1100 -60 0 0 {name=N4c model=pmos_lvt l=20n nfin=2}
N 1120 -160 1120 -90 {}
N 1120 -60 1170 -60 {}
N 1170 -60 1170 -160 {}
N 1120 -30 1120 20 {}
N 1080 -60 1060 -60 {}
N 1060 -60 1060 90 {}
C {sym/pfet.sym} 1250 -60 0 0 {name=N4d model=pmos_lvt l=20n nfin=2}
N 1270 -160 1270 -90 {}
N 1270 -60 1320 -60 {}
N 1320 -60 1320 -160 {}
N 1270 -30 1270 20 {}
N 1230 -60 1210 -60 {}
N 1210 -60 1210 90 {}
C {sym/pfet.sym} 1400 -60 0 0 {name=N4e model=pmos_lvt l=20n nfin=2}
N 1420 -160 1420 -90 {}
N 1420 -60 1470 -60 {}
N 1470 -60 1470 -160 {}
N 1420 -30 1420 20 {}
N 1380 -60 1360 -60 {}
N 1360 -60 1360 90 {}
C {sym/pfet.sym} 1550 -60 0 0 {name=N4f model=pmos_lvt l=20n nfin=2}
N 1570 -160 1570 -90 {}
N 1570 -60 1620 -60 {}
N 1620 -60 1620 -160 {}
N 1570 -30 1570 20 {}
N 1530 -60 1510 -60 {}
N 1510 -60 1510 90 {}
C {sym/pfet.sym} 1700 -60 0 0 {name=N4g model=pmos_lvt l=20n nfin=2}
N 1720 -160 1720 -90 {}
N 1720 -60 1770 -60 {}
N 1770 -60 1770 -160 {}
N 1720 -30 1720 20 {}
N 1680 -60 1660 -60 {}
N 1660 -60 1660 90 {}
C {sym/pfet.sym} 1850 -60 0 0 {name=N4h model=pmos_lvt l=20n nfin=2}
N 1870 -160 1870 -90 {}
N 1870 -60 1920 -60 {}
N 1920 -60 1920 -160 {}
N 1870 -30 1870 20 {}
N 1830 -60 1810 -60 {}
N 1810 -60 1810 90 {}
C {sym/pfet.sym} 2000 -60 0 0 {name=N4i model=pmos_lvt l=20n nfin=2}
N 2020 -160 2020 -90 {}
N 2020 -60 2070 -60 {}
N 2070 -60 2070 -160 {}
N 2020 -30 2020 20 {}
N 1980 -60 1960 -60 {}
N 1960 -60 1960 90 {}
C {sym/pfet.sym} 2150 -60 0 0 {name=N4j model=pmos_lvt l=20n nfin=2}
N 2170 -160 2170 -90 {}
N 2170 -60 2220 -60 {}
N 2220 -60 2220 -160 {}
N 2170 -30 2170 20 {}
N 2130 -60 2110 -60 {}
N 2110 -60 2110 90 {}
C {sym/pfet.sym} 2300 -60 0 0 {name=N4k model=pmos_lvt l=20n nfin=2}
N 2320 -160 2320 -90 {}
N 2320 -60 2370 -60 {}
N 2370 -60 2370 -160 {}
N 2320 -30 2320 20 {}
N 2280 -60 2260 -60 {}
N 2260 -60 2260 90 {}
C {sym/pfet.sym} 2450 -60 0 0 {name=N4l model=pmos_lvt l=20n nfin=2}
N 2470 -160 2470 -90 {}
N 2470 -60 2520 -60 {}
N 2520 -60 2520 -160 {}
N 2470 -30 2470 20 {}
N 2430 -60 2410 -60 {}
N 2410 -60 2410 90 {}
C {sym/nfet.sym} 800 240 0 0 {name=N3a model=nmos_lvt l=20n nfin=2}
N 820 270 820 340 {}
N 820 240 870 240 {}
N 870 240 870 340 {}
N 820 210 820 160 {}
N 780 240 760 240 {}
N 760 240 760 90 {}
C {sym/nfet.sym} 950 240 0 0 {name=N3b model=nmos_lvt l=20n nfin=2}
N 970 270 970 340 {}
N 970 240 1020 240 {}
N 1020 240 1020 340 {}
N 970 210 970 160 {}
N 930 240 910 240 {}
N 910 240 910 90 {}
C {sym/nfet.sym} 1100 240 0 0 {name=N3c model=nmos_lvt l=20n nfin=2}
N 1120 270 1120 340 {}
N 1120 240 1170 240 {}
N 1170 240 1170 340 {}
N 1120 210 1120 160 {}
N 1080 240 1060 240 {}
N 1060 240 1060 90 {}
C {sym/nfet.sym} 1250 240 0 0 {name=N3d model=nmos_lvt l=20n nfin=2}
N 1270 270 1270 340 {}
N 1270 240 1320 240 {}
N 1320 240 1320 340 {}
N 1270 210 1270 160 {}
N 1230 240 1210 240 {}
N 1210 240 1210 90 {}
C {sym/nfet.sym} 1400 240 0 0 {name=N3e model=nmos_lvt l=20n nfin=2}
N 1420 270 1420 340 {}
N 1420 240 1470 240 {}
N 1470 240 1470 340 {}
N 1420 210 1420 160 {}
N 1380 240 1360 240 {}
N 1360 240 1360 90 {}
C {sym/nfet.sym} 1550 240 0 0 {name=N3f model=nmos_lvt l=20n nfin=2}
N 1570 270 1570 340 {}
N 1570 240 1620 240 {}
N 1620 240 1620 340 {}
N 1570 210 1570 160 {}
N 1530 240 1510 240 {}
N 1510 240 1510 90 {}
C {sym/nfet.sym} 1700 240 0 0 {name=N3g model=nmos_lvt l=20n nfin=2}
N 1720 270 1720 340 {}
N 1720 240 1770 240 {}
N 1770 240 1770 340 {}
N 1720 210 1720 160 {}
N 1680 240 1660 240 {}
N 1660 240 1660 90 {}
C {sym/nfet.sym} 1850 240 0 0 {name=N3h model=nmos_lvt l=20n nfin=2}
N 1870 270 1870 340 {}
N 1870 240 1920 240 {}
N 1920 240 1920 340 {}
N 1870 210 1870 160 {}
N 1830 240 1810 240 {}
N 1810 240 1810 90 {}
C {sym/nfet.sym} 2000 240 0 0 {name=N3i model=nmos_lvt l=20n nfin=2}
N 2020 270 2020 340 {}
N 2020 240 2070 240 {}
N 2070 240 2070 340 {}
N 2020 210 2020 160 {}
N 1980 240 1960 240 {}
N 1960 240 1960 90 {}
C {sym/nfet.sym} 2150 240 0 0 {name=N3j model=nmos_lvt l=20n nfin=2}
N 2170 270 2170 340 {}
N 2170 240 2220 240 {}
N 2220 240 2220 340 {}
N 2170 210 2170 160 {}
N 2130 240 2110 240 {}
N 2110 240 2110 90 {}

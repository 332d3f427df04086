v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 0 -440 4800 -440 {}
T {outgate.sch  glitch-free clock gate, one phase} 0 -420 0 0 0.4 0.4 {}
L 4 0 -350 4800 -350 {}
T {clock and enable inputs} 140 -300 0 0 0.3 0.3 {}
T {latch 1, open while clk is low} 1040 -300 0 0 0.3 0.3 {}
T {latch 2, open while clk is high} 1790 -300 0 0 0.3 0.3 {}
T {latch 3, open while clk is low} 2540 -300 0 0 0.3 0.3 {}
T {output NAND, two units} 3390 -300 0 0 0.3 0.3 {}
T {output inverter, two units} 4240 -300 0 0 0.3 0.3 {}
T {2 fins, fast clkb
closes the latches} 140 380 0 0 0.2 0.2 {}
T {1 fin, late clkd
opens latch 2} 390 380 0 0 0.2 0.2 {}
T {1 fin, light load
on the logic cell} 740 380 0 0 0.2 0.2 {}
T {1 fin each. Pass gate and minimum keeper, the keeper
is clocked off while the latch is open. The inverter
drives the next pass gate only.} 1040 380 0 0 0.2 0.2 {}
T {1 fin each, as latch 1} 1790 380 0 0 0.2 0.2 {}
T {1 fin each, but the inverter has
2 fins to drive four NAND gates} 2540 380 0 0 0.2 0.2 {}
T {clk NMOS 3 fins, its stack matches rise to fall delay
ens NMOS 3 fins, static while enabled
clk PMOS 2 fins, sets the gclk fall delay
ens PMOS 1 fin, holds gb high when gated} 3390 380 0 0 0.2 0.2 {}
T {2 fins each, two units
drive the outbuf input} 4240 380 0 0 0.2 0.2 {}
T {The enable passes three latches, so it reaches ens only while clk is low and the NAND
changes state between whole pulses. The NAND and the output inverter are repeated units,
because mismatch is 15 mV per device whatever its width.} 140 500 0 0 0.25 0.25 {}
C {devices/ipin.sym} 60 90 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} 700 90 0 0 {name=p2 lab=en}
C {devices/opin.sym} 4700 90 0 0 {name=p3 lab=gclk}
C {devices/iopin.sym} 0 -160 2 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 0 340 2 0 {name=p5 lab=vss}
C {sym/nfet.sym} 200 240 0 0 {name=N1 model=nmos_lvt l=20n nfin=2}
C {sym/pfet.sym} 200 -60 0 0 {name=N2 model=pmos_lvt l=20n nfin=2}
C {sym/nfet.sym} 450 240 0 0 {name=N3 model=nmos_lvt l=20n nfin=1}
C {sym/pfet.sym} 450 -60 0 0 {name=N4 model=pmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 800 240 0 0 {name=N5 model=nmos_lvt l=20n nfin=1}
C {sym/pfet.sym} 800 -60 0 0 {name=N6 model=pmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 1100 20 1 0 {name=N7 model=nmos_lvt l=20n nfin=1}
C {sym/pfet.sym} 1100 160 3 0 {name=N8 model=pmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 1600 240 0 0 {name=N9 model=nmos_lvt l=20n nfin=1}
C {sym/pfet.sym} 1600 -60 0 0 {name=N10 model=pmos_lvt l=20n nfin=1}
C {sym/pfet.sym} 1350 -60 0 0 {name=N11 model=pmos_lvt l=20n nfin=1}
C {sym/pfet.sym} 1350 40 0 0 {name=N12 model=pmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 1350 140 0 0 {name=N13 model=nmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 1350 240 0 0 {name=N14 model=nmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 1850 20 1 0 {name=N15 model=nmos_lvt l=20n nfin=1}
C {sym/pfet.sym} 1850 160 3 0 {name=N16 model=pmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 2350 240 0 0 {name=N17 model=nmos_lvt l=20n nfin=1}
C {sym/pfet.sym} 2350 -60 0 0 {name=N18 model=pmos_lvt l=20n nfin=1}
C {sym/pfet.sym} 2100 -60 0 0 {name=N19 model=pmos_lvt l=20n nfin=1}
C {sym/pfet.sym} 2100 40 0 0 {name=N20 model=pmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 2100 140 0 0 {name=N21 model=nmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 2100 240 0 0 {name=N22 model=nmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 2600 20 1 0 {name=N23 model=nmos_lvt l=20n nfin=1}
C {sym/pfet.sym} 2600 160 3 0 {name=N24 model=pmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 3100 240 0 0 {name=N25 model=nmos_lvt l=20n nfin=2}
C {sym/pfet.sym} 3100 -60 0 0 {name=N26 model=pmos_lvt l=20n nfin=2}
C {sym/pfet.sym} 2850 -60 0 0 {name=N27 model=pmos_lvt l=20n nfin=1}
C {sym/pfet.sym} 2850 40 0 0 {name=N28 model=pmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 2850 140 0 0 {name=N29 model=nmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 2850 240 0 0 {name=N30 model=nmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 3450 140 0 0 {name=N31a model=nmos_lvt l=20n nfin=3}
C {sym/nfet.sym} 3450 240 0 0 {name=N32a model=nmos_lvt l=20n nfin=3}
C {sym/pfet.sym} 3450 -60 0 0 {name=N33a model=pmos_lvt l=20n nfin=2}
C {sym/pfet.sym} 3650 -60 0 0 {name=N34a model=pmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 3850 140 0 0 {name=N31b model=nmos_lvt l=20n nfin=3}
C {sym/nfet.sym} 3850 240 0 0 {name=N32b model=nmos_lvt l=20n nfin=3}
C {sym/pfet.sym} 3850 -60 0 0 {name=N33b model=pmos_lvt l=20n nfin=2}
C {sym/pfet.sym} 4050 -60 0 0 {name=N34b model=pmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 4300 240 0 0 {name=N35a model=nmos_lvt l=20n nfin=2}
C {sym/pfet.sym} 4300 -60 0 0 {name=N36a model=pmos_lvt l=20n nfin=2}
C {sym/nfet.sym} 4550 240 0 0 {name=N35b model=nmos_lvt l=20n nfin=2}
C {sym/pfet.sym} 4550 -60 0 0 {name=N36b model=pmos_lvt l=20n nfin=2}
N 0 -160 4800 -160 {}
N 0 340 4800 340 {}
N 60 90 160 90 {}
N 220 -160 220 -90 {}
N 220 -60 270 -60 {}
N 270 -60 270 -160 {}
N 220 -30 220 210 {}
N 220 270 220 340 {}
N 220 240 270 240 {}
N 270 240 270 340 {}
N 180 -60 160 -60 {}
N 160 -60 160 90 {}
N 180 240 160 240 {}
N 160 240 160 90 {}
N 220 90 410 90 {}
N 300 90 300 130 {}
C {devices/lab_pin.sym} 300 130 0 0 {name=l1 lab=clkb}
N 470 -160 470 -90 {}
N 470 -60 520 -60 {}
N 520 -60 520 -160 {}
N 470 -30 470 210 {}
N 470 270 470 340 {}
N 470 240 520 240 {}
N 520 240 520 340 {}
N 430 -60 410 -60 {}
N 410 -60 410 90 {}
N 430 240 410 240 {}
N 410 240 410 90 {}
N 470 90 560 90 {}
C {devices/lab_pin.sym} 560 90 2 0 {name=l2 lab=clkd}
N 700 90 760 90 {}
N 820 -160 820 -90 {}
N 820 -60 870 -60 {}
N 870 -60 870 -160 {}
N 820 -30 820 210 {}
N 820 270 820 340 {}
N 820 240 870 240 {}
N 870 240 870 340 {}
N 780 -60 760 -60 {}
N 760 -60 760 90 {}
N 780 240 760 240 {}
N 760 240 760 90 {}
N 820 90 1070 90 {}
N 1070 40 1070 140 {}
N 1130 40 1130 140 {}
N 1100 0 1100 -30 {}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l3 lab=clkb}
N 1100 180 1100 210 {}
C {devices/lab_pin.sym} 1100 210 0 0 {name=l4 lab=clk}
N 1100 40 1100 65 {}
C {devices/lab_pin.sym} 1100 65 0 0 {name=l5 lab=vss}
N 1100 140 1100 115 {}
C {devices/lab_pin.sym} 1100 115 0 0 {name=l6 lab=vdd}
N 1130 90 1370 90 {}
N 1370 -160 1370 -90 {}
N 1370 -30 1370 10 {}
N 1370 70 1370 110 {}
N 1370 170 1370 210 {}
N 1370 270 1370 340 {}
N 1370 -60 1420 -60 {}
N 1420 -60 1420 -160 {}
N 1370 40 1420 40 {}
N 1420 40 1420 -60 {}
N 1370 140 1420 140 {}
N 1420 140 1420 240 {}
N 1370 240 1420 240 {}
N 1420 240 1420 340 {}
N 1330 -60 1300 -60 {}
C {devices/lab_pin.sym} 1300 -60 0 0 {name=l7 lab=aq}
N 1330 40 1300 40 {}
C {devices/lab_pin.sym} 1300 40 0 0 {name=l8 lab=clkb}
N 1330 140 1300 140 {}
C {devices/lab_pin.sym} 1300 140 0 0 {name=l9 lab=clk}
N 1330 240 1300 240 {}
C {devices/lab_pin.sym} 1300 240 0 0 {name=l10 lab=aq}
N 1370 90 1560 90 {}
N 1620 -160 1620 -90 {}
N 1620 -60 1670 -60 {}
N 1670 -60 1670 -160 {}
N 1620 -30 1620 210 {}
N 1620 270 1620 340 {}
N 1620 240 1670 240 {}
N 1670 240 1670 340 {}
N 1580 -60 1560 -60 {}
N 1560 -60 1560 90 {}
N 1580 240 1560 240 {}
N 1560 240 1560 90 {}
N 1620 90 1820 90 {}
N 1720 90 1720 130 {}
C {devices/lab_pin.sym} 1720 130 0 0 {name=l11 lab=aq}
N 1820 40 1820 140 {}
N 1880 40 1880 140 {}
N 1850 0 1850 -30 {}
C {devices/lab_pin.sym} 1850 -30 0 0 {name=l12 lab=clkd}
N 1850 180 1850 210 {}
C {devices/lab_pin.sym} 1850 210 0 0 {name=l13 lab=clkb}
N 1850 40 1850 65 {}
C {devices/lab_pin.sym} 1850 65 0 0 {name=l14 lab=vss}
N 1850 140 1850 115 {}
C {devices/lab_pin.sym} 1850 115 0 0 {name=l15 lab=vdd}
N 1880 90 2120 90 {}
N 2120 -160 2120 -90 {}
N 2120 -30 2120 10 {}
N 2120 70 2120 110 {}
N 2120 170 2120 210 {}
N 2120 270 2120 340 {}
N 2120 -60 2170 -60 {}
N 2170 -60 2170 -160 {}
N 2120 40 2170 40 {}
N 2170 40 2170 -60 {}
N 2120 140 2170 140 {}
N 2170 140 2170 240 {}
N 2120 240 2170 240 {}
N 2170 240 2170 340 {}
N 2080 -60 2050 -60 {}
C {devices/lab_pin.sym} 2050 -60 0 0 {name=l16 lab=mq}
N 2080 40 2050 40 {}
C {devices/lab_pin.sym} 2050 40 0 0 {name=l17 lab=clkd}
N 2080 140 2050 140 {}
C {devices/lab_pin.sym} 2050 140 0 0 {name=l18 lab=clkb}
N 2080 240 2050 240 {}
C {devices/lab_pin.sym} 2050 240 0 0 {name=l19 lab=mq}
N 2120 90 2310 90 {}
N 2370 -160 2370 -90 {}
N 2370 -60 2420 -60 {}
N 2420 -60 2420 -160 {}
N 2370 -30 2370 210 {}
N 2370 270 2370 340 {}
N 2370 240 2420 240 {}
N 2420 240 2420 340 {}
N 2330 -60 2310 -60 {}
N 2310 -60 2310 90 {}
N 2330 240 2310 240 {}
N 2310 240 2310 90 {}
N 2370 90 2570 90 {}
N 2470 90 2470 130 {}
C {devices/lab_pin.sym} 2470 130 0 0 {name=l20 lab=mq}
N 2570 40 2570 140 {}
N 2630 40 2630 140 {}
N 2600 0 2600 -30 {}
C {devices/lab_pin.sym} 2600 -30 0 0 {name=l21 lab=clkb}
N 2600 180 2600 210 {}
C {devices/lab_pin.sym} 2600 210 0 0 {name=l22 lab=clk}
N 2600 40 2600 65 {}
C {devices/lab_pin.sym} 2600 65 0 0 {name=l23 lab=vss}
N 2600 140 2600 115 {}
C {devices/lab_pin.sym} 2600 115 0 0 {name=l24 lab=vdd}
N 2630 90 2870 90 {}
N 2870 -160 2870 -90 {}
N 2870 -30 2870 10 {}
N 2870 70 2870 110 {}
N 2870 170 2870 210 {}
N 2870 270 2870 340 {}
N 2870 -60 2920 -60 {}
N 2920 -60 2920 -160 {}
N 2870 40 2920 40 {}
N 2920 40 2920 -60 {}
N 2870 140 2920 140 {}
N 2920 140 2920 240 {}
N 2870 240 2920 240 {}
N 2920 240 2920 340 {}
N 2830 -60 2800 -60 {}
C {devices/lab_pin.sym} 2800 -60 0 0 {name=l25 lab=ens}
N 2830 40 2800 40 {}
C {devices/lab_pin.sym} 2800 40 0 0 {name=l26 lab=clkb}
N 2830 140 2800 140 {}
C {devices/lab_pin.sym} 2800 140 0 0 {name=l27 lab=clk}
N 2830 240 2800 240 {}
C {devices/lab_pin.sym} 2800 240 0 0 {name=l28 lab=ens}
N 2870 90 3060 90 {}
N 3120 -160 3120 -90 {}
N 3120 -60 3170 -60 {}
N 3170 -60 3170 -160 {}
N 3120 -30 3120 210 {}
N 3120 270 3120 340 {}
N 3120 240 3170 240 {}
N 3170 240 3170 340 {}
N 3080 -60 3060 -60 {}
N 3060 -60 3060 90 {}
N 3080 240 3060 240 {}
N 3060 240 3060 90 {}
N 3120 90 3220 90 {}
C {devices/lab_pin.sym} 3220 90 2 0 {name=l29 lab=ens}
N 3470 -160 3470 -90 {}
N 3470 -60 3520 -60 {}
N 3520 -60 3520 -160 {}
N 3670 -160 3670 -90 {}
N 3670 -60 3720 -60 {}
N 3720 -60 3720 -160 {}
N 3470 -30 3470 110 {}
N 3670 -30 3670 20 {}
N 3670 20 3470 20 {}
N 3470 170 3470 210 {}
N 3470 270 3470 340 {}
N 3470 140 3520 140 {}
N 3520 140 3520 240 {}
N 3470 240 3520 240 {}
N 3520 240 3520 340 {}
N 3430 -60 3400 -60 {}
C {devices/lab_pin.sym} 3400 -60 0 0 {name=l30 lab=clk}
N 3630 -60 3600 -60 {}
C {devices/lab_pin.sym} 3600 -60 0 0 {name=l31 lab=ens}
N 3430 140 3400 140 {}
C {devices/lab_pin.sym} 3400 140 0 0 {name=l32 lab=clk}
N 3430 240 3400 240 {}
C {devices/lab_pin.sym} 3400 240 0 0 {name=l33 lab=ens}
N 3870 -160 3870 -90 {}
N 3870 -60 3920 -60 {}
N 3920 -60 3920 -160 {}
N 4070 -160 4070 -90 {}
N 4070 -60 4120 -60 {}
N 4120 -60 4120 -160 {}
N 3870 -30 3870 110 {}
N 4070 -30 4070 20 {}
N 4070 20 3870 20 {}
N 3870 170 3870 210 {}
N 3870 270 3870 340 {}
N 3870 140 3920 140 {}
N 3920 140 3920 240 {}
N 3870 240 3920 240 {}
N 3920 240 3920 340 {}
N 3830 -60 3800 -60 {}
C {devices/lab_pin.sym} 3800 -60 0 0 {name=l34 lab=clk}
N 4030 -60 4000 -60 {}
C {devices/lab_pin.sym} 4000 -60 0 0 {name=l35 lab=ens}
N 3830 140 3800 140 {}
C {devices/lab_pin.sym} 3800 140 0 0 {name=l36 lab=clk}
N 3830 240 3800 240 {}
C {devices/lab_pin.sym} 3800 240 0 0 {name=l37 lab=ens}
N 3670 20 3870 20 {}
N 3470 190 3870 190 {}
N 4070 20 4260 20 {}
N 4320 -160 4320 -90 {}
N 4320 -60 4370 -60 {}
N 4370 -60 4370 -160 {}
N 4320 -30 4320 210 {}
N 4320 270 4320 340 {}
N 4320 240 4370 240 {}
N 4370 240 4370 340 {}
N 4280 -60 4260 -60 {}
N 4260 -60 4260 90 {}
N 4280 240 4260 240 {}
N 4260 240 4260 90 {}
N 4260 20 4510 20 {}
N 4570 -160 4570 -90 {}
N 4570 -60 4620 -60 {}
N 4620 -60 4620 -160 {}
N 4570 -30 4570 210 {}
N 4570 270 4570 340 {}
N 4570 240 4620 240 {}
N 4620 240 4620 340 {}
N 4530 -60 4510 -60 {}
N 4510 -60 4510 90 {}
N 4530 240 4510 240 {}
N 4510 240 4510 90 {}
N 4320 150 4570 150 {}
N 4570 90 4700 90 {}

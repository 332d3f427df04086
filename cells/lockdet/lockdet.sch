v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lockdet.sch  phase-window lock detector} 0 -400 0 0 0.4 0.4 {}
C {devices/ipin.sym} 100 0 0 0 {name=p1 lab=up}
C {devices/ipin.sym} 100 800 0 0 {name=p2 lab=dn}
C {devices/ipin.sym} 100 1000 0 0 {name=p3 lab=ref}
C {devices/ipin.sym} 100 1400 0 0 {name=p4 lab=clear}
C {devices/opin.sym} 2480 300 0 0 {name=p5 lab=slip}
C {devices/iopin.sym} 100 -300 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 100 -260 0 0 {name=p7 lab=vss}
T {input buffers} 160 -120 0 0 0.3 0.3 {}
T {x2 pairs: the pfd outputs see one gate each} 160 -90 0 0 0.2 0.2 {}
C {sym/kit/INVx2_ASAP7_75t_L.sym} 200 0 0 0 {name=XUA}
C {devices/lab_pin.sym} 200 -60 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 200 60 0 0 {name=l2 lab=vss}
C {sym/kit/INVx2_ASAP7_75t_L.sym} 360 0 0 0 {name=XUB}
C {devices/lab_pin.sym} 360 -60 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 360 60 0 0 {name=l4 lab=vss}
N 100 0 160 0 {lab=up}
N 240 0 320 0 {lab=up_n}
N 400 0 440 0 {lab=up_b}
N 440 0 440 -20 {lab=up_b}
N 440 -20 480 -20 {lab=up_b}
N 440 0 440 120 {lab=up_b}
C {devices/lab_pin.sym} 440 120 0 0 {name=l5 lab=up_b}
T {window delay, a copy of the pfd reset path} 480 -120 0 0 0.3 0.3 {}
T {NAND2x1, three INVx2 and NOR2x1p5 as in the pfd, so W follows tau over the corners} 480 -90 0 0 0.2 0.2 {}
C {sym/kit/NAND2x1_ASAP7_75t_L.sym} 520 0 0 0 {name=XWU1}
C {devices/lab_pin.sym} 520 -60 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 520 60 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 480 20 0 0 {name=l8 lab=vdd}
C {sym/kit/INVx2_ASAP7_75t_L.sym} 680 0 0 0 {name=XWU2}
C {devices/lab_pin.sym} 680 -60 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 680 60 0 0 {name=l10 lab=vss}
C {sym/kit/INVx2_ASAP7_75t_L.sym} 840 0 0 0 {name=XWU3}
C {devices/lab_pin.sym} 840 -60 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 840 60 0 0 {name=l12 lab=vss}
C {sym/kit/INVx2_ASAP7_75t_L.sym} 1000 0 0 0 {name=XWU4}
C {devices/lab_pin.sym} 1000 -60 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1000 60 0 0 {name=l14 lab=vss}
C {sym/kit/NOR2x1p5_ASAP7_75t_L.sym} 1160 0 0 0 {name=XWU5}
C {devices/lab_pin.sym} 1160 -60 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1160 60 0 0 {name=l16 lab=vss}
C {devices/lab_pin.sym} 1120 20 0 0 {name=l17 lab=vss}
N 560 0 640 0 {lab=wu1}
N 720 0 800 0 {lab=wu2}
N 880 0 960 0 {lab=wu3}
N 1040 0 1080 0 {lab=wu4}
N 1080 0 1080 -20 {lab=wu4}
N 1080 -20 1120 -20 {lab=wu4}
N 1200 0 1280 0 {lab=upd_n}
N 1280 0 1280 -40 {lab=upd_n}
N 1280 -40 1360 -40 {lab=upd_n}
C {sym/kit/INVx2_ASAP7_75t_L.sym} 200 800 0 0 {name=XDA}
C {devices/lab_pin.sym} 200 740 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 200 860 0 0 {name=l19 lab=vss}
C {sym/kit/INVx2_ASAP7_75t_L.sym} 360 800 0 0 {name=XDB}
C {devices/lab_pin.sym} 360 740 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 360 860 0 0 {name=l21 lab=vss}
N 100 800 160 800 {lab=dn}
N 240 800 320 800 {lab=dn_n}
N 400 800 440 800 {lab=dn_b}
N 440 800 440 780 {lab=dn_b}
N 440 780 480 780 {lab=dn_b}
N 440 800 440 920 {lab=dn_b}
C {devices/lab_pin.sym} 440 920 0 0 {name=l22 lab=dn_b}
C {sym/kit/NAND2x1_ASAP7_75t_L.sym} 520 800 0 0 {name=XWD1}
C {devices/lab_pin.sym} 520 740 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 520 860 0 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} 480 820 0 0 {name=l25 lab=vdd}
C {sym/kit/INVx2_ASAP7_75t_L.sym} 680 800 0 0 {name=XWD2}
C {devices/lab_pin.sym} 680 740 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 680 860 0 0 {name=l27 lab=vss}
C {sym/kit/INVx2_ASAP7_75t_L.sym} 840 800 0 0 {name=XWD3}
C {devices/lab_pin.sym} 840 740 0 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 840 860 0 0 {name=l29 lab=vss}
C {sym/kit/INVx2_ASAP7_75t_L.sym} 1000 800 0 0 {name=XWD4}
C {devices/lab_pin.sym} 1000 740 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 1000 860 0 0 {name=l31 lab=vss}
C {sym/kit/NOR2x1p5_ASAP7_75t_L.sym} 1160 800 0 0 {name=XWD5}
C {devices/lab_pin.sym} 1160 740 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 1160 860 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1120 820 0 0 {name=l34 lab=vss}
N 560 800 640 800 {lab=wd1}
N 720 800 800 800 {lab=wd2}
N 880 800 960 800 {lab=wd3}
N 1040 800 1080 800 {lab=wd4}
N 1080 800 1080 780 {lab=wd4}
N 1080 780 1120 780 {lab=wd4}
N 1200 800 1280 800 {lab=dnd_n}
C {devices/lab_pin.sym} 1280 800 2 0 {name=l35 lab=dnd_n}
T {cycle accumulators} 1320 -160 0 0 0.3 0.3 {}
T {XFLU and XFLD flag an edge that leads the other by more than W, so a pulse outlasts tau + W.} 1320 -130 0 0 0.2 0.2 {}
T {XFSU and XFSD note that each pulse came. All four are set clear just after ref falls.} 1320 -105 0 0 0.2 0.2 {}
C {sym/kit/DFFASRHQNx1_ASAP7_75t_L.sym} 1400 0 0 0 {name=XFLU}
C {devices/lab_pin.sym} 1400 -60 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 1400 60 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1420 -60 2 0 {name=l38 lab=clr_n}
C {devices/lab_pin.sym} 1420 60 2 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1360 40 0 0 {name=l40 lab=dn_b}
C {sym/kit/DFFASRHQNx1_ASAP7_75t_L.sym} 1400 200 0 0 {name=XFLD}
C {devices/lab_pin.sym} 1400 140 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1400 260 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1420 140 2 0 {name=l43 lab=clr_n}
C {devices/lab_pin.sym} 1420 260 2 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 1360 160 0 0 {name=l45 lab=dnd_n}
C {devices/lab_pin.sym} 1360 240 0 0 {name=l46 lab=up_b}
C {sym/kit/DFFASRHQNx1_ASAP7_75t_L.sym} 1400 400 0 0 {name=XFSU}
C {devices/lab_pin.sym} 1400 340 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1400 460 0 0 {name=l48 lab=vss}
C {devices/lab_pin.sym} 1420 340 2 0 {name=l49 lab=clr_n}
C {devices/lab_pin.sym} 1420 460 2 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1360 360 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1360 440 0 0 {name=l52 lab=up_b}
C {sym/kit/DFFASRHQNx1_ASAP7_75t_L.sym} 1400 600 0 0 {name=XFSD}
C {devices/lab_pin.sym} 1400 540 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1400 660 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1420 540 2 0 {name=l55 lab=clr_n}
C {devices/lab_pin.sym} 1420 660 2 0 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 1360 560 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1360 640 0 0 {name=l58 lab=dn_b}
T {verdict} 1560 -20 0 0 0.3 0.3 {}
T {bad = long up, long dn, or a pulse missing} 1560 10 0 0 0.2 0.2 {}
C {sym/kit/NOR2x1p5_ASAP7_75t_L.sym} 1600 100 0 0 {name=XNL}
C {devices/lab_pin.sym} 1600 40 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1600 160 0 0 {name=l60 lab=vss}
C {sym/kit/NAND2x1_ASAP7_75t_L.sym} 1600 500 0 0 {name=XSS}
C {devices/lab_pin.sym} 1600 440 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1600 560 0 0 {name=l62 lab=vss}
C {sym/kit/INVx2_ASAP7_75t_L.sym} 1760 500 0 0 {name=XSI}
C {devices/lab_pin.sym} 1760 440 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1760 560 0 0 {name=l64 lab=vss}
C {sym/kit/NAND2x1_ASAP7_75t_L.sym} 1960 300 0 0 {name=XBAD}
C {devices/lab_pin.sym} 1960 240 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1960 360 0 0 {name=l66 lab=vss}
N 1440 0 1500 0 {lab=long_up}
N 1500 0 1500 80 {lab=long_up}
N 1500 80 1560 80 {lab=long_up}
N 1440 200 1500 200 {lab=long_dn}
N 1500 200 1500 120 {lab=long_dn}
N 1500 120 1560 120 {lab=long_dn}
N 1440 400 1500 400 {lab=saw_up}
N 1500 400 1500 480 {lab=saw_up}
N 1500 480 1560 480 {lab=saw_up}
N 1440 600 1500 600 {lab=saw_dn}
N 1500 600 1500 520 {lab=saw_dn}
N 1500 520 1560 520 {lab=saw_dn}
N 1640 500 1720 500 {lab=saw_one_n}
N 1640 100 1880 100 {lab=no_long}
N 1880 100 1880 280 {lab=no_long}
N 1880 280 1920 280 {lab=no_long}
N 1800 500 1880 500 {lab=saw_both}
N 1880 500 1880 320 {lab=saw_both}
N 1880 320 1920 320 {lab=saw_both}
T {XFA takes the verdict at ref fall, 2 ns clear of the pulses,} 2080 160 0 0 0.2 0.2 {}
T {and XFS moves it to slip at the next ref rise. clear forces slip high.} 2080 185 0 0 0.2 0.2 {}
C {sym/kit/DFFASRHQNx1_ASAP7_75t_L.sym} 2160 300 0 0 {name=XFA}
C {devices/lab_pin.sym} 2160 240 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 2160 360 0 0 {name=l68 lab=vss}
C {devices/lab_pin.sym} 2180 240 2 0 {name=l69 lab=clear_n}
C {devices/lab_pin.sym} 2180 360 2 0 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 2120 340 0 0 {name=l71 lab=sample}
C {sym/kit/DFFASRHQNx1_ASAP7_75t_L.sym} 2360 300 0 0 {name=XFS}
C {devices/lab_pin.sym} 2360 240 0 0 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 2360 360 0 0 {name=l73 lab=vss}
C {devices/lab_pin.sym} 2380 240 2 0 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 2380 360 2 0 {name=l75 lab=clear_n}
C {devices/lab_pin.sym} 2320 340 0 0 {name=l76 lab=ref_b}
N 2000 300 2060 300 {lab=bad}
N 2060 300 2060 260 {lab=bad}
N 2060 260 2120 260 {lab=bad}
N 2200 300 2260 300 {lab=good}
N 2260 300 2260 260 {lab=good}
N 2260 260 2320 260 {lab=good}
N 2400 300 2480 300 {lab=slip}
T {reference and accumulator clear} 160 930 0 0 0.3 0.3 {}
T {clr_n is low from two to five inverter delays after ref falls, once XFA has sampled,} 400 1290 0 0 0.2 0.2 {}
T {and all through clear, so that every flop has one state at the operating point} 400 1315 0 0 0.2 0.2 {}
C {sym/kit/INVx2_ASAP7_75t_L.sym} 200 1000 0 0 {name=XRA}
C {devices/lab_pin.sym} 200 940 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 200 1060 0 0 {name=l78 lab=vss}
C {sym/kit/INVx2_ASAP7_75t_L.sym} 360 1000 0 0 {name=XRB}
C {devices/lab_pin.sym} 360 940 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 360 1060 0 0 {name=l80 lab=vss}
N 100 1000 160 1000 {lab=ref}
N 240 1000 320 1000 {lab=ref_n}
N 400 1000 480 1000 {lab=ref_b}
N 480 1000 560 1000 {lab=ref_b}
N 560 1000 560 980 {lab=ref_b}
N 560 980 600 980 {lab=ref_b}
C {devices/lab_pin.sym} 480 1000 3 0 {name=l81 lab=ref_b}
C {sym/kit/NOR2x1p5_ASAP7_75t_L.sym} 640 1000 0 0 {name=XCK}
C {devices/lab_pin.sym} 640 940 0 0 {name=l104 lab=vdd}
C {devices/lab_pin.sym} 640 1060 0 0 {name=l105 lab=vss}
C {devices/lab_pin.sym} 600 1020 0 0 {name=l106 lab=clear}
N 680 1000 740 1000 {lab=sample}
C {devices/lab_pin.sym} 740 1000 2 0 {name=l107 lab=sample}
T {XCK holds the sampling clock low through clear, so XFA has one state at the operating point} 600 900 0 0 0.2 0.2 {}
N 280 1000 280 1200 {lab=ref_n}
N 280 1200 360 1200 {lab=ref_n}
C {sym/kit/INVx2_ASAP7_75t_L.sym} 400 1200 0 0 {name=XC1}
C {devices/lab_pin.sym} 400 1140 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 400 1260 0 0 {name=l84 lab=vss}
C {sym/kit/INVx2_ASAP7_75t_L.sym} 560 1200 0 0 {name=XC2}
C {devices/lab_pin.sym} 560 1140 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 560 1260 0 0 {name=l86 lab=vss}
C {sym/kit/INVx2_ASAP7_75t_L.sym} 720 1200 0 0 {name=XC3}
C {devices/lab_pin.sym} 720 1140 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 720 1260 0 0 {name=l88 lab=vss}
C {sym/kit/INVx2_ASAP7_75t_L.sym} 880 1200 0 0 {name=XC4}
C {devices/lab_pin.sym} 880 1140 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 880 1260 0 0 {name=l90 lab=vss}
C {sym/kit/INVx2_ASAP7_75t_L.sym} 1040 1200 0 0 {name=XC5}
C {devices/lab_pin.sym} 1040 1140 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1040 1260 0 0 {name=l92 lab=vss}
C {sym/kit/NAND2x1_ASAP7_75t_L.sym} 1240 1200 0 0 {name=XCP}
C {devices/lab_pin.sym} 1240 1140 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1240 1260 0 0 {name=l94 lab=vss}
N 440 1200 520 1200 {lab=c1}
N 600 1200 680 1200 {lab=c2}
N 760 1200 840 1200 {lab=c3}
N 920 1200 1000 1200 {lab=c4}
N 640 1200 640 1120 {lab=c2}
N 640 1120 1160 1120 {lab=c2}
N 1160 1120 1160 1180 {lab=c2}
N 1160 1180 1200 1180 {lab=c2}
N 1080 1200 1140 1200 {lab=c5}
N 1140 1200 1140 1220 {lab=c5}
N 1140 1220 1200 1220 {lab=c5}
N 1280 1200 1320 1200 {lab=pulse_n}
C {sym/kit/INVx2_ASAP7_75t_L.sym} 1360 1200 0 0 {name=XCQ}
C {devices/lab_pin.sym} 1360 1140 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 1360 1260 0 0 {name=l100 lab=vss}
N 1400 1200 1440 1200 {lab=pulse}
N 1440 1200 1440 1180 {lab=pulse}
N 1440 1180 1480 1180 {lab=pulse}
C {sym/kit/NOR2x1p5_ASAP7_75t_L.sym} 1520 1200 0 0 {name=XCR}
C {devices/lab_pin.sym} 1520 1140 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 1520 1260 0 0 {name=l102 lab=vss}
C {devices/lab_pin.sym} 1480 1220 0 0 {name=l103 lab=clear}
N 1560 1200 1620 1200 {lab=clr_n}
C {devices/lab_pin.sym} 1620 1200 2 0 {name=l95 lab=clr_n}
C {sym/kit/INVx2_ASAP7_75t_L.sym} 200 1400 0 0 {name=XCL}
C {devices/lab_pin.sym} 200 1340 0 0 {name=l96 lab=vdd}
C {devices/lab_pin.sym} 200 1460 0 0 {name=l97 lab=vss}
N 100 1400 160 1400 {lab=clear}
N 240 1400 300 1400 {lab=clear_n}
C {devices/lab_pin.sym} 300 1400 2 0 {name=l98 lab=clear_n}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=top}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=bot}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=gf3}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=gf2}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=gf1}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=gf0}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=tf3}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=tf2}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=tf1}
C {ipin.sym} -400 -220 0 0 {name=p10 lab=tf0}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=gs3}
C {ipin.sym} -400 -180 0 0 {name=p12 lab=gs2}
C {ipin.sym} -400 -160 0 0 {name=p13 lab=gs1}
C {ipin.sym} -400 -140 0 0 {name=p14 lab=gs0}
C {ipin.sym} -400 -120 0 0 {name=p15 lab=ts3}
C {ipin.sym} -400 -100 0 0 {name=p16 lab=ts2}
C {ipin.sym} -400 -80 0 0 {name=p17 lab=ts1}
C {ipin.sym} -400 -60 0 0 {name=p18 lab=ts0}
C {ipin.sym} -400 -40 0 0 {name=p19 lab=gsf}
C {ipin.sym} -400 -20 0 0 {name=p20 lab=tsf}
C {ipin.sym} -400 0 0 0 {name=p21 lab=rst}
C {iopin.sym} -400 20 0 0 {name=p22 lab=vss}
T {1.25 pF at code 6 (27 units), 21 + code units in fast mode, x4 in slow mode} 0 -520 0 0 0.3 0.3 {}
T {cmim plus (top plate) faces the switch side, so the larger bottom-plate load sits on the driven top net} 0 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=bot}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=top}
T {fixed part, 21 units} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 160 0 0 {name=C2 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 130 0 0 {name=l3 lab=bot}
C {lab_pin.sym} 0 190 0 0 {name=l4 lab=top}
C {sg13g2_pr/cap_cmim.sym} 0 320 0 0 {name=C3 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 290 0 0 {name=l5 lab=bot}
C {lab_pin.sym} 0 350 0 0 {name=l6 lab=top}
C {sg13g2_pr/cap_cmim.sym} 0 480 0 0 {name=C4 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 450 0 0 {name=l7 lab=bot}
C {lab_pin.sym} 0 510 0 0 {name=l8 lab=top}
C {sg13g2_pr/cap_cmim.sym} 0 640 0 0 {name=C5 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 610 0 0 {name=l9 lab=bot}
C {lab_pin.sym} 0 670 0 0 {name=l10 lab=top}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=C6 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l11 lab=bot}
C {lab_pin.sym} 0 830 0 0 {name=l12 lab=top}
C {sg13g2_pr/cap_cmim.sym} 0 960 0 0 {name=C7 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 930 0 0 {name=l13 lab=bot}
C {lab_pin.sym} 0 990 0 0 {name=l14 lab=top}
C {sg13g2_pr/cap_cmim.sym} 0 1120 0 0 {name=C8 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1090 0 0 {name=l15 lab=bot}
C {lab_pin.sym} 0 1150 0 0 {name=l16 lab=top}
C {sg13g2_pr/cap_cmim.sym} 0 1280 0 0 {name=C9 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1250 0 0 {name=l17 lab=bot}
C {lab_pin.sym} 0 1310 0 0 {name=l18 lab=top}
C {sg13g2_pr/cap_cmim.sym} 0 1440 0 0 {name=C10 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1410 0 0 {name=l19 lab=bot}
C {lab_pin.sym} 0 1470 0 0 {name=l20 lab=top}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=C11 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l21 lab=bot}
C {lab_pin.sym} 0 1630 0 0 {name=l22 lab=top}
C {sg13g2_pr/cap_cmim.sym} 0 1760 0 0 {name=C12 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1730 0 0 {name=l23 lab=bot}
C {lab_pin.sym} 0 1790 0 0 {name=l24 lab=top}
C {sg13g2_pr/cap_cmim.sym} 0 1920 0 0 {name=C13 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1890 0 0 {name=l25 lab=bot}
C {lab_pin.sym} 0 1950 0 0 {name=l26 lab=top}
C {sg13g2_pr/cap_cmim.sym} 0 2080 0 0 {name=C14 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2050 0 0 {name=l27 lab=bot}
C {lab_pin.sym} 0 2110 0 0 {name=l28 lab=top}
C {sg13g2_pr/cap_cmim.sym} 0 2240 0 0 {name=C15 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2210 0 0 {name=l29 lab=bot}
C {lab_pin.sym} 0 2270 0 0 {name=l30 lab=top}
C {sg13g2_pr/cap_cmim.sym} 0 2400 0 0 {name=C16 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2370 0 0 {name=l31 lab=bot}
C {lab_pin.sym} 0 2430 0 0 {name=l32 lab=top}
C {sg13g2_pr/cap_cmim.sym} 0 2560 0 0 {name=C17 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2530 0 0 {name=l33 lab=bot}
C {lab_pin.sym} 0 2590 0 0 {name=l34 lab=top}
C {sg13g2_pr/cap_cmim.sym} 0 2720 0 0 {name=C18 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2690 0 0 {name=l35 lab=bot}
C {lab_pin.sym} 0 2750 0 0 {name=l36 lab=top}
C {sg13g2_pr/cap_cmim.sym} 0 2880 0 0 {name=C19 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2850 0 0 {name=l37 lab=bot}
C {lab_pin.sym} 0 2910 0 0 {name=l38 lab=top}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C20 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l39 lab=bot}
C {lab_pin.sym} 400 30 0 0 {name=l40 lab=top}
C {sg13g2_pr/cap_cmim.sym} 400 160 0 0 {name=C21 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 400 130 0 0 {name=l41 lab=bot}
C {lab_pin.sym} 400 190 0 0 {name=l42 lab=top}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C22 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l43 lab=f0}
C {lab_pin.sym} 800 30 0 0 {name=l44 lab=top}
T {bit 0, 1 unit} 860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 160 0 0 {name=C23 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 800 130 0 0 {name=l45 lab=f1}
C {lab_pin.sym} 800 190 0 0 {name=l46 lab=top}
T {bit 1, 2 units} 860 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 320 0 0 {name=C24 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 800 290 0 0 {name=l47 lab=f1}
C {lab_pin.sym} 800 350 0 0 {name=l48 lab=top}
C {sg13g2_pr/cap_cmim.sym} 800 480 0 0 {name=C25 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 800 450 0 0 {name=l49 lab=f2}
C {lab_pin.sym} 800 510 0 0 {name=l50 lab=top}
T {bit 2, 4 units} 860 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 640 0 0 {name=C26 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 800 610 0 0 {name=l51 lab=f2}
C {lab_pin.sym} 800 670 0 0 {name=l52 lab=top}
C {sg13g2_pr/cap_cmim.sym} 800 800 0 0 {name=C27 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l53 lab=f2}
C {lab_pin.sym} 800 830 0 0 {name=l54 lab=top}
C {sg13g2_pr/cap_cmim.sym} 800 960 0 0 {name=C28 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 800 930 0 0 {name=l55 lab=f2}
C {lab_pin.sym} 800 990 0 0 {name=l56 lab=top}
C {sg13g2_pr/cap_cmim.sym} 800 1120 0 0 {name=C29 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1090 0 0 {name=l57 lab=f3}
C {lab_pin.sym} 800 1150 0 0 {name=l58 lab=top}
T {bit 3, 8 units} 860 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1280 0 0 {name=C30 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1250 0 0 {name=l59 lab=f3}
C {lab_pin.sym} 800 1310 0 0 {name=l60 lab=top}
C {sg13g2_pr/cap_cmim.sym} 800 1440 0 0 {name=C31 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1410 0 0 {name=l61 lab=f3}
C {lab_pin.sym} 800 1470 0 0 {name=l62 lab=top}
C {sg13g2_pr/cap_cmim.sym} 800 1600 0 0 {name=C32 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1570 0 0 {name=l63 lab=f3}
C {lab_pin.sym} 800 1630 0 0 {name=l64 lab=top}
C {sg13g2_pr/cap_cmim.sym} 800 1760 0 0 {name=C33 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1730 0 0 {name=l65 lab=f3}
C {lab_pin.sym} 800 1790 0 0 {name=l66 lab=top}
C {sg13g2_pr/cap_cmim.sym} 800 1920 0 0 {name=C34 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1890 0 0 {name=l67 lab=f3}
C {lab_pin.sym} 800 1950 0 0 {name=l68 lab=top}
C {sg13g2_pr/cap_cmim.sym} 800 2080 0 0 {name=C35 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 800 2050 0 0 {name=l69 lab=f3}
C {lab_pin.sym} 800 2110 0 0 {name=l70 lab=top}
C {sg13g2_pr/cap_cmim.sym} 800 2240 0 0 {name=C36 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 800 2210 0 0 {name=l71 lab=f3}
C {lab_pin.sym} 800 2270 0 0 {name=l72 lab=top}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C37 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l73 lab=sf}
C {lab_pin.sym} 1200 30 0 0 {name=l74 lab=top}
T {slow fixed part, 63 units} 1260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 160 0 0 {name=C38 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 130 0 0 {name=l75 lab=sf}
C {lab_pin.sym} 1200 190 0 0 {name=l76 lab=top}
C {sg13g2_pr/cap_cmim.sym} 1200 320 0 0 {name=C39 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 290 0 0 {name=l77 lab=sf}
C {lab_pin.sym} 1200 350 0 0 {name=l78 lab=top}
C {sg13g2_pr/cap_cmim.sym} 1200 480 0 0 {name=C40 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 450 0 0 {name=l79 lab=sf}
C {lab_pin.sym} 1200 510 0 0 {name=l80 lab=top}
C {sg13g2_pr/cap_cmim.sym} 1200 640 0 0 {name=C41 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 610 0 0 {name=l81 lab=sf}
C {lab_pin.sym} 1200 670 0 0 {name=l82 lab=top}
C {sg13g2_pr/cap_cmim.sym} 1200 800 0 0 {name=C42 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 770 0 0 {name=l83 lab=sf}
C {lab_pin.sym} 1200 830 0 0 {name=l84 lab=top}
C {sg13g2_pr/cap_cmim.sym} 1200 960 0 0 {name=C43 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 930 0 0 {name=l85 lab=sf}
C {lab_pin.sym} 1200 990 0 0 {name=l86 lab=top}
C {sg13g2_pr/cap_cmim.sym} 1200 1120 0 0 {name=C44 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1090 0 0 {name=l87 lab=sf}
C {lab_pin.sym} 1200 1150 0 0 {name=l88 lab=top}
C {sg13g2_pr/cap_cmim.sym} 1200 1280 0 0 {name=C45 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1250 0 0 {name=l89 lab=sf}
C {lab_pin.sym} 1200 1310 0 0 {name=l90 lab=top}
C {sg13g2_pr/cap_cmim.sym} 1200 1440 0 0 {name=C46 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1410 0 0 {name=l91 lab=sf}
C {lab_pin.sym} 1200 1470 0 0 {name=l92 lab=top}
C {sg13g2_pr/cap_cmim.sym} 1200 1600 0 0 {name=C47 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1570 0 0 {name=l93 lab=sf}
C {lab_pin.sym} 1200 1630 0 0 {name=l94 lab=top}
C {sg13g2_pr/cap_cmim.sym} 1200 1760 0 0 {name=C48 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1730 0 0 {name=l95 lab=sf}
C {lab_pin.sym} 1200 1790 0 0 {name=l96 lab=top}
C {sg13g2_pr/cap_cmim.sym} 1200 1920 0 0 {name=C49 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1890 0 0 {name=l97 lab=sf}
C {lab_pin.sym} 1200 1950 0 0 {name=l98 lab=top}
C {sg13g2_pr/cap_cmim.sym} 1200 2080 0 0 {name=C50 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2050 0 0 {name=l99 lab=sf}
C {lab_pin.sym} 1200 2110 0 0 {name=l100 lab=top}
C {sg13g2_pr/cap_cmim.sym} 1200 2240 0 0 {name=C51 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2210 0 0 {name=l101 lab=sf}
C {lab_pin.sym} 1200 2270 0 0 {name=l102 lab=top}
C {sg13g2_pr/cap_cmim.sym} 1200 2400 0 0 {name=C52 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2370 0 0 {name=l103 lab=sf}
C {lab_pin.sym} 1200 2430 0 0 {name=l104 lab=top}
C {sg13g2_pr/cap_cmim.sym} 1200 2560 0 0 {name=C53 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2530 0 0 {name=l105 lab=sf}
C {lab_pin.sym} 1200 2590 0 0 {name=l106 lab=top}
C {sg13g2_pr/cap_cmim.sym} 1200 2720 0 0 {name=C54 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2690 0 0 {name=l107 lab=sf}
C {lab_pin.sym} 1200 2750 0 0 {name=l108 lab=top}
C {sg13g2_pr/cap_cmim.sym} 1200 2880 0 0 {name=C55 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2850 0 0 {name=l109 lab=sf}
C {lab_pin.sym} 1200 2910 0 0 {name=l110 lab=top}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C56 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l111 lab=sf}
C {lab_pin.sym} 1600 30 0 0 {name=l112 lab=top}
C {sg13g2_pr/cap_cmim.sym} 1600 160 0 0 {name=C57 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 130 0 0 {name=l113 lab=sf}
C {lab_pin.sym} 1600 190 0 0 {name=l114 lab=top}
C {sg13g2_pr/cap_cmim.sym} 1600 320 0 0 {name=C58 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 290 0 0 {name=l115 lab=sf}
C {lab_pin.sym} 1600 350 0 0 {name=l116 lab=top}
C {sg13g2_pr/cap_cmim.sym} 1600 480 0 0 {name=C59 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 450 0 0 {name=l117 lab=sf}
C {lab_pin.sym} 1600 510 0 0 {name=l118 lab=top}
C {sg13g2_pr/cap_cmim.sym} 1600 640 0 0 {name=C60 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 610 0 0 {name=l119 lab=sf}
C {lab_pin.sym} 1600 670 0 0 {name=l120 lab=top}
C {sg13g2_pr/cap_cmim.sym} 1600 800 0 0 {name=C61 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 770 0 0 {name=l121 lab=sf}
C {lab_pin.sym} 1600 830 0 0 {name=l122 lab=top}
C {sg13g2_pr/cap_cmim.sym} 1600 960 0 0 {name=C62 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 930 0 0 {name=l123 lab=sf}
C {lab_pin.sym} 1600 990 0 0 {name=l124 lab=top}
C {sg13g2_pr/cap_cmim.sym} 1600 1120 0 0 {name=C63 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1090 0 0 {name=l125 lab=sf}
C {lab_pin.sym} 1600 1150 0 0 {name=l126 lab=top}
C {sg13g2_pr/cap_cmim.sym} 1600 1280 0 0 {name=C64 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1250 0 0 {name=l127 lab=sf}
C {lab_pin.sym} 1600 1310 0 0 {name=l128 lab=top}
C {sg13g2_pr/cap_cmim.sym} 1600 1440 0 0 {name=C65 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1410 0 0 {name=l129 lab=sf}
C {lab_pin.sym} 1600 1470 0 0 {name=l130 lab=top}
C {sg13g2_pr/cap_cmim.sym} 1600 1600 0 0 {name=C66 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1570 0 0 {name=l131 lab=sf}
C {lab_pin.sym} 1600 1630 0 0 {name=l132 lab=top}
C {sg13g2_pr/cap_cmim.sym} 1600 1760 0 0 {name=C67 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1730 0 0 {name=l133 lab=sf}
C {lab_pin.sym} 1600 1790 0 0 {name=l134 lab=top}
C {sg13g2_pr/cap_cmim.sym} 1600 1920 0 0 {name=C68 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1890 0 0 {name=l135 lab=sf}
C {lab_pin.sym} 1600 1950 0 0 {name=l136 lab=top}
C {sg13g2_pr/cap_cmim.sym} 1600 2080 0 0 {name=C69 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 2050 0 0 {name=l137 lab=sf}
C {lab_pin.sym} 1600 2110 0 0 {name=l138 lab=top}
C {sg13g2_pr/cap_cmim.sym} 1600 2240 0 0 {name=C70 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 2210 0 0 {name=l139 lab=sf}
C {lab_pin.sym} 1600 2270 0 0 {name=l140 lab=top}
C {sg13g2_pr/cap_cmim.sym} 1600 2400 0 0 {name=C71 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 2370 0 0 {name=l141 lab=sf}
C {lab_pin.sym} 1600 2430 0 0 {name=l142 lab=top}
C {sg13g2_pr/cap_cmim.sym} 1600 2560 0 0 {name=C72 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 2530 0 0 {name=l143 lab=sf}
C {lab_pin.sym} 1600 2590 0 0 {name=l144 lab=top}
C {sg13g2_pr/cap_cmim.sym} 1600 2720 0 0 {name=C73 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 2690 0 0 {name=l145 lab=sf}
C {lab_pin.sym} 1600 2750 0 0 {name=l146 lab=top}
C {sg13g2_pr/cap_cmim.sym} 1600 2880 0 0 {name=C74 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 2850 0 0 {name=l147 lab=sf}
C {lab_pin.sym} 1600 2910 0 0 {name=l148 lab=top}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=C75 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l149 lab=sf}
C {lab_pin.sym} 2000 30 0 0 {name=l150 lab=top}
C {sg13g2_pr/cap_cmim.sym} 2000 160 0 0 {name=C76 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 130 0 0 {name=l151 lab=sf}
C {lab_pin.sym} 2000 190 0 0 {name=l152 lab=top}
C {sg13g2_pr/cap_cmim.sym} 2000 320 0 0 {name=C77 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 290 0 0 {name=l153 lab=sf}
C {lab_pin.sym} 2000 350 0 0 {name=l154 lab=top}
C {sg13g2_pr/cap_cmim.sym} 2000 480 0 0 {name=C78 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 450 0 0 {name=l155 lab=sf}
C {lab_pin.sym} 2000 510 0 0 {name=l156 lab=top}
C {sg13g2_pr/cap_cmim.sym} 2000 640 0 0 {name=C79 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 610 0 0 {name=l157 lab=sf}
C {lab_pin.sym} 2000 670 0 0 {name=l158 lab=top}
C {sg13g2_pr/cap_cmim.sym} 2000 800 0 0 {name=C80 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 770 0 0 {name=l159 lab=sf}
C {lab_pin.sym} 2000 830 0 0 {name=l160 lab=top}
C {sg13g2_pr/cap_cmim.sym} 2000 960 0 0 {name=C81 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 930 0 0 {name=l161 lab=sf}
C {lab_pin.sym} 2000 990 0 0 {name=l162 lab=top}
C {sg13g2_pr/cap_cmim.sym} 2000 1120 0 0 {name=C82 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1090 0 0 {name=l163 lab=sf}
C {lab_pin.sym} 2000 1150 0 0 {name=l164 lab=top}
C {sg13g2_pr/cap_cmim.sym} 2000 1280 0 0 {name=C83 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1250 0 0 {name=l165 lab=sf}
C {lab_pin.sym} 2000 1310 0 0 {name=l166 lab=top}
C {sg13g2_pr/cap_cmim.sym} 2000 1440 0 0 {name=C84 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1410 0 0 {name=l167 lab=sf}
C {lab_pin.sym} 2000 1470 0 0 {name=l168 lab=top}
C {sg13g2_pr/cap_cmim.sym} 2000 1600 0 0 {name=C85 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1570 0 0 {name=l169 lab=sf}
C {lab_pin.sym} 2000 1630 0 0 {name=l170 lab=top}
C {sg13g2_pr/cap_cmim.sym} 2000 1760 0 0 {name=C86 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1730 0 0 {name=l171 lab=sf}
C {lab_pin.sym} 2000 1790 0 0 {name=l172 lab=top}
C {sg13g2_pr/cap_cmim.sym} 2000 1920 0 0 {name=C87 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1890 0 0 {name=l173 lab=sf}
C {lab_pin.sym} 2000 1950 0 0 {name=l174 lab=top}
C {sg13g2_pr/cap_cmim.sym} 2000 2080 0 0 {name=C88 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 2050 0 0 {name=l175 lab=sf}
C {lab_pin.sym} 2000 2110 0 0 {name=l176 lab=top}
C {sg13g2_pr/cap_cmim.sym} 2000 2240 0 0 {name=C89 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 2210 0 0 {name=l177 lab=sf}
C {lab_pin.sym} 2000 2270 0 0 {name=l178 lab=top}
C {sg13g2_pr/cap_cmim.sym} 2000 2400 0 0 {name=C90 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 2370 0 0 {name=l179 lab=sf}
C {lab_pin.sym} 2000 2430 0 0 {name=l180 lab=top}
C {sg13g2_pr/cap_cmim.sym} 2000 2560 0 0 {name=C91 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 2530 0 0 {name=l181 lab=sf}
C {lab_pin.sym} 2000 2590 0 0 {name=l182 lab=top}
C {sg13g2_pr/cap_cmim.sym} 2000 2720 0 0 {name=C92 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 2690 0 0 {name=l183 lab=sf}
C {lab_pin.sym} 2000 2750 0 0 {name=l184 lab=top}
C {sg13g2_pr/cap_cmim.sym} 2000 2880 0 0 {name=C93 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 2850 0 0 {name=l185 lab=sf}
C {lab_pin.sym} 2000 2910 0 0 {name=l186 lab=top}
C {sg13g2_pr/cap_cmim.sym} 2400 0 0 0 {name=C94 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l187 lab=sf}
C {lab_pin.sym} 2400 30 0 0 {name=l188 lab=top}
C {sg13g2_pr/cap_cmim.sym} 2400 160 0 0 {name=C95 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 130 0 0 {name=l189 lab=sf}
C {lab_pin.sym} 2400 190 0 0 {name=l190 lab=top}
C {sg13g2_pr/cap_cmim.sym} 2400 320 0 0 {name=C96 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 290 0 0 {name=l191 lab=sf}
C {lab_pin.sym} 2400 350 0 0 {name=l192 lab=top}
C {sg13g2_pr/cap_cmim.sym} 2400 480 0 0 {name=C97 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 450 0 0 {name=l193 lab=sf}
C {lab_pin.sym} 2400 510 0 0 {name=l194 lab=top}
C {sg13g2_pr/cap_cmim.sym} 2400 640 0 0 {name=C98 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 610 0 0 {name=l195 lab=sf}
C {lab_pin.sym} 2400 670 0 0 {name=l196 lab=top}
C {sg13g2_pr/cap_cmim.sym} 2400 800 0 0 {name=C99 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 770 0 0 {name=l197 lab=sf}
C {lab_pin.sym} 2400 830 0 0 {name=l198 lab=top}
C {sg13g2_pr/cap_cmim.sym} 2800 0 0 0 {name=C100 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 0 {name=l199 lab=s0}
C {lab_pin.sym} 2800 30 0 0 {name=l200 lab=top}
T {slow bit 0, 3 units} 2860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 160 0 0 {name=C101 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 130 0 0 {name=l201 lab=s0}
C {lab_pin.sym} 2800 190 0 0 {name=l202 lab=top}
C {sg13g2_pr/cap_cmim.sym} 2800 320 0 0 {name=C102 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 290 0 0 {name=l203 lab=s0}
C {lab_pin.sym} 2800 350 0 0 {name=l204 lab=top}
C {sg13g2_pr/cap_cmim.sym} 3200 0 0 0 {name=C103 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 3200 -30 0 0 {name=l205 lab=s1}
C {lab_pin.sym} 3200 30 0 0 {name=l206 lab=top}
T {slow bit 1, 6 units} 3260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3200 160 0 0 {name=C104 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 3200 130 0 0 {name=l207 lab=s1}
C {lab_pin.sym} 3200 190 0 0 {name=l208 lab=top}
C {sg13g2_pr/cap_cmim.sym} 3200 320 0 0 {name=C105 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 3200 290 0 0 {name=l209 lab=s1}
C {lab_pin.sym} 3200 350 0 0 {name=l210 lab=top}
C {sg13g2_pr/cap_cmim.sym} 3200 480 0 0 {name=C106 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 3200 450 0 0 {name=l211 lab=s1}
C {lab_pin.sym} 3200 510 0 0 {name=l212 lab=top}
C {sg13g2_pr/cap_cmim.sym} 3200 640 0 0 {name=C107 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 3200 610 0 0 {name=l213 lab=s1}
C {lab_pin.sym} 3200 670 0 0 {name=l214 lab=top}
C {sg13g2_pr/cap_cmim.sym} 3200 800 0 0 {name=C108 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 3200 770 0 0 {name=l215 lab=s1}
C {lab_pin.sym} 3200 830 0 0 {name=l216 lab=top}
C {sg13g2_pr/cap_cmim.sym} 3600 0 0 0 {name=C109 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 3600 -30 0 0 {name=l217 lab=s2}
C {lab_pin.sym} 3600 30 0 0 {name=l218 lab=top}
T {slow bit 2, 12 units} 3660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 160 0 0 {name=C110 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 3600 130 0 0 {name=l219 lab=s2}
C {lab_pin.sym} 3600 190 0 0 {name=l220 lab=top}
C {sg13g2_pr/cap_cmim.sym} 3600 320 0 0 {name=C111 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 3600 290 0 0 {name=l221 lab=s2}
C {lab_pin.sym} 3600 350 0 0 {name=l222 lab=top}
C {sg13g2_pr/cap_cmim.sym} 3600 480 0 0 {name=C112 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 3600 450 0 0 {name=l223 lab=s2}
C {lab_pin.sym} 3600 510 0 0 {name=l224 lab=top}
C {sg13g2_pr/cap_cmim.sym} 3600 640 0 0 {name=C113 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 3600 610 0 0 {name=l225 lab=s2}
C {lab_pin.sym} 3600 670 0 0 {name=l226 lab=top}
C {sg13g2_pr/cap_cmim.sym} 3600 800 0 0 {name=C114 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 3600 770 0 0 {name=l227 lab=s2}
C {lab_pin.sym} 3600 830 0 0 {name=l228 lab=top}
C {sg13g2_pr/cap_cmim.sym} 3600 960 0 0 {name=C115 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 3600 930 0 0 {name=l229 lab=s2}
C {lab_pin.sym} 3600 990 0 0 {name=l230 lab=top}
C {sg13g2_pr/cap_cmim.sym} 3600 1120 0 0 {name=C116 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 3600 1090 0 0 {name=l231 lab=s2}
C {lab_pin.sym} 3600 1150 0 0 {name=l232 lab=top}
C {sg13g2_pr/cap_cmim.sym} 3600 1280 0 0 {name=C117 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 3600 1250 0 0 {name=l233 lab=s2}
C {lab_pin.sym} 3600 1310 0 0 {name=l234 lab=top}
C {sg13g2_pr/cap_cmim.sym} 3600 1440 0 0 {name=C118 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 3600 1410 0 0 {name=l235 lab=s2}
C {lab_pin.sym} 3600 1470 0 0 {name=l236 lab=top}
C {sg13g2_pr/cap_cmim.sym} 3600 1600 0 0 {name=C119 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 3600 1570 0 0 {name=l237 lab=s2}
C {lab_pin.sym} 3600 1630 0 0 {name=l238 lab=top}
C {sg13g2_pr/cap_cmim.sym} 3600 1760 0 0 {name=C120 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 3600 1730 0 0 {name=l239 lab=s2}
C {lab_pin.sym} 3600 1790 0 0 {name=l240 lab=top}
C {sg13g2_pr/cap_cmim.sym} 4000 0 0 0 {name=C121 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 4000 -30 0 0 {name=l241 lab=s3}
C {lab_pin.sym} 4000 30 0 0 {name=l242 lab=top}
T {slow bit 3, 24 units} 4060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4000 160 0 0 {name=C122 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 4000 130 0 0 {name=l243 lab=s3}
C {lab_pin.sym} 4000 190 0 0 {name=l244 lab=top}
C {sg13g2_pr/cap_cmim.sym} 4000 320 0 0 {name=C123 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 4000 290 0 0 {name=l245 lab=s3}
C {lab_pin.sym} 4000 350 0 0 {name=l246 lab=top}
C {sg13g2_pr/cap_cmim.sym} 4000 480 0 0 {name=C124 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 4000 450 0 0 {name=l247 lab=s3}
C {lab_pin.sym} 4000 510 0 0 {name=l248 lab=top}
C {sg13g2_pr/cap_cmim.sym} 4000 640 0 0 {name=C125 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 4000 610 0 0 {name=l249 lab=s3}
C {lab_pin.sym} 4000 670 0 0 {name=l250 lab=top}
C {sg13g2_pr/cap_cmim.sym} 4000 800 0 0 {name=C126 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 4000 770 0 0 {name=l251 lab=s3}
C {lab_pin.sym} 4000 830 0 0 {name=l252 lab=top}
C {sg13g2_pr/cap_cmim.sym} 4000 960 0 0 {name=C127 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 4000 930 0 0 {name=l253 lab=s3}
C {lab_pin.sym} 4000 990 0 0 {name=l254 lab=top}
C {sg13g2_pr/cap_cmim.sym} 4000 1120 0 0 {name=C128 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 4000 1090 0 0 {name=l255 lab=s3}
C {lab_pin.sym} 4000 1150 0 0 {name=l256 lab=top}
C {sg13g2_pr/cap_cmim.sym} 4000 1280 0 0 {name=C129 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 4000 1250 0 0 {name=l257 lab=s3}
C {lab_pin.sym} 4000 1310 0 0 {name=l258 lab=top}
C {sg13g2_pr/cap_cmim.sym} 4000 1440 0 0 {name=C130 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 4000 1410 0 0 {name=l259 lab=s3}
C {lab_pin.sym} 4000 1470 0 0 {name=l260 lab=top}
C {sg13g2_pr/cap_cmim.sym} 4000 1600 0 0 {name=C131 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 4000 1570 0 0 {name=l261 lab=s3}
C {lab_pin.sym} 4000 1630 0 0 {name=l262 lab=top}
C {sg13g2_pr/cap_cmim.sym} 4000 1760 0 0 {name=C132 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 4000 1730 0 0 {name=l263 lab=s3}
C {lab_pin.sym} 4000 1790 0 0 {name=l264 lab=top}
C {sg13g2_pr/cap_cmim.sym} 4000 1920 0 0 {name=C133 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 4000 1890 0 0 {name=l265 lab=s3}
C {lab_pin.sym} 4000 1950 0 0 {name=l266 lab=top}
C {sg13g2_pr/cap_cmim.sym} 4000 2080 0 0 {name=C134 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 4000 2050 0 0 {name=l267 lab=s3}
C {lab_pin.sym} 4000 2110 0 0 {name=l268 lab=top}
C {sg13g2_pr/cap_cmim.sym} 4000 2240 0 0 {name=C135 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 4000 2210 0 0 {name=l269 lab=s3}
C {lab_pin.sym} 4000 2270 0 0 {name=l270 lab=top}
C {sg13g2_pr/cap_cmim.sym} 4000 2400 0 0 {name=C136 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 4000 2370 0 0 {name=l271 lab=s3}
C {lab_pin.sym} 4000 2430 0 0 {name=l272 lab=top}
C {sg13g2_pr/cap_cmim.sym} 4000 2560 0 0 {name=C137 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 4000 2530 0 0 {name=l273 lab=s3}
C {lab_pin.sym} 4000 2590 0 0 {name=l274 lab=top}
C {sg13g2_pr/cap_cmim.sym} 4000 2720 0 0 {name=C138 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 4000 2690 0 0 {name=l275 lab=s3}
C {lab_pin.sym} 4000 2750 0 0 {name=l276 lab=top}
C {sg13g2_pr/cap_cmim.sym} 4000 2880 0 0 {name=C139 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 4000 2850 0 0 {name=l277 lab=s3}
C {lab_pin.sym} 4000 2910 0 0 {name=l278 lab=top}
C {sg13g2_pr/cap_cmim.sym} 4400 0 0 0 {name=C140 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 4400 -30 0 0 {name=l279 lab=s3}
C {lab_pin.sym} 4400 30 0 0 {name=l280 lab=top}
C {sg13g2_pr/cap_cmim.sym} 4400 160 0 0 {name=C141 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 4400 130 0 0 {name=l281 lab=s3}
C {lab_pin.sym} 4400 190 0 0 {name=l282 lab=top}
C {sg13g2_pr/cap_cmim.sym} 4400 320 0 0 {name=C142 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 4400 290 0 0 {name=l283 lab=s3}
C {lab_pin.sym} 4400 350 0 0 {name=l284 lab=top}
C {sg13g2_pr/cap_cmim.sym} 4400 480 0 0 {name=C143 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 4400 450 0 0 {name=l285 lab=s3}
C {lab_pin.sym} 4400 510 0 0 {name=l286 lab=top}
C {sg13g2_pr/cap_cmim.sym} 4400 640 0 0 {name=C144 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 4400 610 0 0 {name=l287 lab=s3}
C {lab_pin.sym} 4400 670 0 0 {name=l288 lab=top}
T {switches: ron about 8.3 kohm um at ss_cold (vgs 0.68 v at 0.4 v), ron*c at most 0.4 % of t} 4840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 0 0 0 {name=MF0 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 -30 0 1 {name=l289 lab=f0}
C {lab_pin.sym} 4780 0 0 0 {name=l290 lab=gf0}
C {lab_pin.sym} 4820 30 0 1 {name=l291 lab=bot}
C {lab_pin.sym} 4820 0 0 1 {name=l292 lab=vss}
T {bit 0 fast: 8 um a unit, ron*c 50 ps at ss_cold} 4880 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 160 0 0 {name=MF1 l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 130 0 1 {name=l293 lab=f1}
C {lab_pin.sym} 4780 160 0 0 {name=l294 lab=gf1}
C {lab_pin.sym} 4820 190 0 1 {name=l295 lab=bot}
C {lab_pin.sym} 4820 160 0 1 {name=l296 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 320 0 0 {name=MF2 l=0.13u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 290 0 1 {name=l297 lab=f2}
C {lab_pin.sym} 4780 320 0 0 {name=l298 lab=gf2}
C {lab_pin.sym} 4820 350 0 1 {name=l299 lab=bot}
C {lab_pin.sym} 4820 320 0 1 {name=l300 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 480 0 0 {name=MF3 l=0.13u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 450 0 1 {name=l301 lab=f3}
C {lab_pin.sym} 4780 480 0 0 {name=l302 lab=gf3}
C {lab_pin.sym} 4820 510 0 1 {name=l303 lab=bot}
C {lab_pin.sym} 4820 480 0 1 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 640 0 0 {name=MSF l=0.13u w=120u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 610 0 1 {name=l305 lab=sf}
C {lab_pin.sym} 4780 640 0 0 {name=l306 lab=gsf}
C {lab_pin.sym} 4820 670 0 1 {name=l307 lab=bot}
C {lab_pin.sym} 4820 640 0 1 {name=l308 lab=vss}
T {slow fixed: 2.9 pF, ron*c 200 ps of 50 ns at ss_cold} 4880 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 800 0 0 {name=MS0 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 770 0 1 {name=l309 lab=s0}
C {lab_pin.sym} 4780 800 0 0 {name=l310 lab=gs0}
C {lab_pin.sym} 4820 830 0 1 {name=l311 lab=bot}
C {lab_pin.sym} 4820 800 0 1 {name=l312 lab=vss}
T {slow bits: 6 um a fast unit, ron*c 200 ps} 4880 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 960 0 0 {name=MS1 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 930 0 1 {name=l313 lab=s1}
C {lab_pin.sym} 4780 960 0 0 {name=l314 lab=gs1}
C {lab_pin.sym} 4820 990 0 1 {name=l315 lab=bot}
C {lab_pin.sym} 4820 960 0 1 {name=l316 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 1120 0 0 {name=MS2 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 1090 0 1 {name=l317 lab=s2}
C {lab_pin.sym} 4780 1120 0 0 {name=l318 lab=gs2}
C {lab_pin.sym} 4820 1150 0 1 {name=l319 lab=bot}
C {lab_pin.sym} 4820 1120 0 1 {name=l320 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 1280 0 0 {name=MS3 l=0.13u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 1250 0 1 {name=l321 lab=s3}
C {lab_pin.sym} 4780 1280 0 0 {name=l322 lab=gs3}
C {lab_pin.sym} 4820 1310 0 1 {name=l323 lab=bot}
C {lab_pin.sym} 4820 1280 0 1 {name=l324 lab=vss}
T {off ties: an off branch's switch node is held at top, so it never falls below bot and turns its switch on} 4840 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 1440 0 0 {name=MTF0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 1410 0 1 {name=l325 lab=f0}
C {lab_pin.sym} 4780 1440 0 0 {name=l326 lab=tf0}
C {lab_pin.sym} 4820 1470 0 1 {name=l327 lab=top}
C {lab_pin.sym} 4820 1440 0 1 {name=l328 lab=vss}
T {tie: minimum device, only holds dc} 4880 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 1600 0 0 {name=MTF1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 1570 0 1 {name=l329 lab=f1}
C {lab_pin.sym} 4780 1600 0 0 {name=l330 lab=tf1}
C {lab_pin.sym} 4820 1630 0 1 {name=l331 lab=top}
C {lab_pin.sym} 4820 1600 0 1 {name=l332 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 1760 0 0 {name=MTF2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 1730 0 1 {name=l333 lab=f2}
C {lab_pin.sym} 4780 1760 0 0 {name=l334 lab=tf2}
C {lab_pin.sym} 4820 1790 0 1 {name=l335 lab=top}
C {lab_pin.sym} 4820 1760 0 1 {name=l336 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 1920 0 0 {name=MTF3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 1890 0 1 {name=l337 lab=f3}
C {lab_pin.sym} 4780 1920 0 0 {name=l338 lab=tf3}
C {lab_pin.sym} 4820 1950 0 1 {name=l339 lab=top}
C {lab_pin.sym} 4820 1920 0 1 {name=l340 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 2080 0 0 {name=MTSF l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 2050 0 1 {name=l341 lab=sf}
C {lab_pin.sym} 4780 2080 0 0 {name=l342 lab=tsf}
C {lab_pin.sym} 4820 2110 0 1 {name=l343 lab=top}
C {lab_pin.sym} 4820 2080 0 1 {name=l344 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 2240 0 0 {name=MTS0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 2210 0 1 {name=l345 lab=s0}
C {lab_pin.sym} 4780 2240 0 0 {name=l346 lab=ts0}
C {lab_pin.sym} 4820 2270 0 1 {name=l347 lab=top}
C {lab_pin.sym} 4820 2240 0 1 {name=l348 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 2400 0 0 {name=MTS1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 2370 0 1 {name=l349 lab=s1}
C {lab_pin.sym} 4780 2400 0 0 {name=l350 lab=ts1}
C {lab_pin.sym} 4820 2430 0 1 {name=l351 lab=top}
C {lab_pin.sym} 4820 2400 0 1 {name=l352 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 2560 0 0 {name=MTS2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 2530 0 1 {name=l353 lab=s2}
C {lab_pin.sym} 4780 2560 0 0 {name=l354 lab=ts2}
C {lab_pin.sym} 4820 2590 0 1 {name=l355 lab=top}
C {lab_pin.sym} 4820 2560 0 1 {name=l356 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 2720 0 0 {name=MTS3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 2690 0 1 {name=l357 lab=s3}
C {lab_pin.sym} 4780 2720 0 0 {name=l358 lab=ts3}
C {lab_pin.sym} 4820 2750 0 1 {name=l359 lab=top}
C {lab_pin.sym} 4820 2720 0 1 {name=l360 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 2880 0 0 {name=MR l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 2850 0 1 {name=l361 lab=top}
C {lab_pin.sym} 4780 2880 0 0 {name=l362 lab=rst}
C {lab_pin.sym} 4820 2910 0 1 {name=l363 lab=bot}
C {lab_pin.sym} 4820 2880 0 1 {name=l364 lab=vss}
T {reset: about 500 ohm at ss_cold, the full slow array settles within a quarter clock} 4880 2860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 6800 0 0 0 {name=CPT model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 6800 -30 0 0 {name=l533 lab=top}
C {lab_pin.sym} 6800 30 0 0 {name=l534 lab=vss}
T {bottom plates and routing of the top net} 6860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 6800 160 0 0 {name=CPB model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 6800 130 0 0 {name=l535 lab=bot}
C {lab_pin.sym} 6800 190 0 0 {name=l536 lab=vss}
T {routing of the bottom net to the switches} 6860 140 0 0 0.2 0.2 {}

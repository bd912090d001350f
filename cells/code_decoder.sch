v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -700 0 0 {name=p1 lab=b3}
C {ipin.sym} -300 -680 0 0 {name=p2 lab=b2}
C {ipin.sym} -300 -660 0 0 {name=p3 lab=b1}
C {ipin.sym} -300 -640 0 0 {name=p4 lab=b0}
C {ipin.sym} -300 -620 0 0 {name=p5 lab=mode}
C {opin.sym} -300 -600 0 0 {name=p6 lab=gf3}
C {opin.sym} -300 -580 0 0 {name=p7 lab=gf2}
C {opin.sym} -300 -560 0 0 {name=p8 lab=gf1}
C {opin.sym} -300 -540 0 0 {name=p9 lab=gf0}
C {opin.sym} -300 -520 0 0 {name=p10 lab=tf3}
C {opin.sym} -300 -500 0 0 {name=p11 lab=tf2}
C {opin.sym} -300 -480 0 0 {name=p12 lab=tf1}
C {opin.sym} -300 -460 0 0 {name=p13 lab=tf0}
C {opin.sym} -300 -440 0 0 {name=p14 lab=gs3}
C {opin.sym} -300 -420 0 0 {name=p15 lab=gs2}
C {opin.sym} -300 -400 0 0 {name=p16 lab=gs1}
C {opin.sym} -300 -380 0 0 {name=p17 lab=gs0}
C {opin.sym} -300 -360 0 0 {name=p18 lab=ts3}
C {opin.sym} -300 -340 0 0 {name=p19 lab=ts2}
C {opin.sym} -300 -320 0 0 {name=p20 lab=ts1}
C {opin.sym} -300 -300 0 0 {name=p21 lab=ts0}
C {opin.sym} -300 -280 0 0 {name=p22 lab=gsf}
C {opin.sym} -300 -260 0 0 {name=p23 lab=tsf}
C {iopin.sym} -300 -240 0 0 {name=p24 lab=vdd}
C {iopin.sym} -300 -220 0 0 {name=p25 lab=vss}
T {gate lines of the six integration capacitor arrays} 0 -520 0 0 0.3 0.3 {}
T {every line within 1 % of its rail 0.55 ns after a code or mode edge at ss_cold, with six arrays and 50 fF of wire on it} 0 -480 0 0 0.2 0.2 {}
T {loads from the gate charge of the six arrays at ss_cold, 0.95 fF per um of switch width} 0 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MMp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=mode_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=mode}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 0 0 0 {name=MMn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -30 0 1 {name=l5 lab=mode_n}
C {lab_pin.sym} 200 0 0 0 {name=l6 lab=mode}
C {lab_pin.sym} 240 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 240 0 0 1 {name=l8 lab=vss}
T {input stage, 6 um of gate on the pin} -60 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MTSFp l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l9 lab=tsf}
C {lab_pin.sym} -20 240 0 0 {name=l10 lab=mode_n}
C {lab_pin.sym} 20 210 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 240 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 240 0 0 {name=MTSFn l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 210 0 1 {name=l13 lab=tsf}
C {lab_pin.sym} 200 240 0 0 {name=l14 lab=mode_n}
C {lab_pin.sym} 240 270 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 240 240 0 1 {name=l16 lab=vss}
T {tsf: wire, six ties and the 72 um gsf stage} -60 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MGSFp l=0.13u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l17 lab=gsf}
C {lab_pin.sym} -20 480 0 0 {name=l18 lab=tsf}
C {lab_pin.sym} 20 450 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 480 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 480 0 0 {name=MGSFn l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 450 0 1 {name=l21 lab=gsf}
C {lab_pin.sym} 200 480 0 0 {name=l22 lab=tsf}
C {lab_pin.sym} 240 510 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 240 480 0 1 {name=l24 lab=vss}
T {gsf: 0.51 pF of slow fixed switch gates plus wire} -60 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=MTF3p l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l25 lab=tf3}
C {lab_pin.sym} -20 720 0 0 {name=l26 lab=b3}
C {lab_pin.sym} 20 690 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 720 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 720 0 0 {name=MTF3n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 690 0 1 {name=l29 lab=tf3}
C {lab_pin.sym} 200 720 0 0 {name=l30 lab=b3}
C {lab_pin.sym} 240 750 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 240 720 0 1 {name=l32 lab=vss}
T {tf3: wire, six ties, the gf3 stage and the nor} -60 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MGF3p l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l33 lab=gf3}
C {lab_pin.sym} -20 960 0 0 {name=l34 lab=tf3}
C {lab_pin.sym} 20 930 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 960 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 960 0 0 {name=MGF3n l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 930 0 1 {name=l37 lab=gf3}
C {lab_pin.sym} 200 960 0 0 {name=l38 lab=tf3}
C {lab_pin.sym} 240 990 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 240 960 0 1 {name=l40 lab=vss}
T {gf3: 0.27 pF of switch gates plus wire} -60 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MSEL3pa l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l41 lab=sel3_x}
C {lab_pin.sym} -20 1200 0 0 {name=l42 lab=tf3}
C {lab_pin.sym} 20 1170 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1200 0 0 {name=MSEL3pb l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 1230 0 1 {name=l45 lab=sel3}
C {lab_pin.sym} 200 1200 0 0 {name=l46 lab=mode}
C {lab_pin.sym} 240 1170 0 1 {name=l47 lab=sel3_x}
C {lab_pin.sym} 240 1200 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1200 0 0 {name=MSEL3na l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1170 0 1 {name=l49 lab=sel3}
C {lab_pin.sym} 420 1200 0 0 {name=l50 lab=tf3}
C {lab_pin.sym} 460 1230 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 460 1200 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1200 0 0 {name=MSEL3nb l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1170 0 1 {name=l53 lab=sel3}
C {lab_pin.sym} 640 1200 0 0 {name=l54 lab=mode}
C {lab_pin.sym} 680 1230 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 680 1200 0 1 {name=l56 lab=vss}
T {sel3: bit 3 and not mode, series pull-ups four times the nmos width} -60 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=MTS3p l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l57 lab=ts3}
C {lab_pin.sym} -20 1440 0 0 {name=l58 lab=sel3}
C {lab_pin.sym} 20 1410 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 20 1440 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1440 0 0 {name=MTS3n l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1410 0 1 {name=l61 lab=ts3}
C {lab_pin.sym} 200 1440 0 0 {name=l62 lab=sel3}
C {lab_pin.sym} 240 1470 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 240 1440 0 1 {name=l64 lab=vss}
T {ts3: wire, six ties and the gs3 stage} -60 1500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1680 0 0 {name=MGS3p l=0.13u w=28u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1710 0 1 {name=l65 lab=gs3}
C {lab_pin.sym} -20 1680 0 0 {name=l66 lab=ts3}
C {lab_pin.sym} 20 1650 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 20 1680 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1680 0 0 {name=MGS3n l=0.13u w=14u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1650 0 1 {name=l69 lab=gs3}
C {lab_pin.sym} 200 1680 0 0 {name=l70 lab=ts3}
C {lab_pin.sym} 240 1710 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 240 1680 0 1 {name=l72 lab=vss}
T {gs3: 0.21 pF of switch gates plus wire} -60 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1920 0 0 {name=MTF2p l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1950 0 1 {name=l73 lab=tf2}
C {lab_pin.sym} -20 1920 0 0 {name=l74 lab=b2}
C {lab_pin.sym} 20 1890 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 20 1920 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1920 0 0 {name=MTF2n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1890 0 1 {name=l77 lab=tf2}
C {lab_pin.sym} 200 1920 0 0 {name=l78 lab=b2}
C {lab_pin.sym} 240 1950 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 240 1920 0 1 {name=l80 lab=vss}
T {tf2: wire, six ties, the gf2 stage and the nor} -60 1980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2160 0 0 {name=MGF2p l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2190 0 1 {name=l81 lab=gf2}
C {lab_pin.sym} -20 2160 0 0 {name=l82 lab=tf2}
C {lab_pin.sym} 20 2130 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 20 2160 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 2160 0 0 {name=MGF2n l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 2130 0 1 {name=l85 lab=gf2}
C {lab_pin.sym} 200 2160 0 0 {name=l86 lab=tf2}
C {lab_pin.sym} 240 2190 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 240 2160 0 1 {name=l88 lab=vss}
T {gf2: 0.14 pF of switch gates plus wire} -60 2220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MSEL2pa l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2430 0 1 {name=l89 lab=sel2_x}
C {lab_pin.sym} -20 2400 0 0 {name=l90 lab=tf2}
C {lab_pin.sym} 20 2370 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 20 2400 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 2400 0 0 {name=MSEL2pb l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 2430 0 1 {name=l93 lab=sel2}
C {lab_pin.sym} 200 2400 0 0 {name=l94 lab=mode}
C {lab_pin.sym} 240 2370 0 1 {name=l95 lab=sel2_x}
C {lab_pin.sym} 240 2400 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 2400 0 0 {name=MSEL2na l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 2370 0 1 {name=l97 lab=sel2}
C {lab_pin.sym} 420 2400 0 0 {name=l98 lab=tf2}
C {lab_pin.sym} 460 2430 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 460 2400 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2400 0 0 {name=MSEL2nb l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 2370 0 1 {name=l101 lab=sel2}
C {lab_pin.sym} 640 2400 0 0 {name=l102 lab=mode}
C {lab_pin.sym} 680 2430 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 680 2400 0 1 {name=l104 lab=vss}
T {sel2: bit 2 and not mode, series pull-ups four times the nmos width} -60 2460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2640 0 0 {name=MTS2p l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 1 {name=l105 lab=ts2}
C {lab_pin.sym} -20 2640 0 0 {name=l106 lab=sel2}
C {lab_pin.sym} 20 2610 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 20 2640 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 2640 0 0 {name=MTS2n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 2610 0 1 {name=l109 lab=ts2}
C {lab_pin.sym} 200 2640 0 0 {name=l110 lab=sel2}
C {lab_pin.sym} 240 2670 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 240 2640 0 1 {name=l112 lab=vss}
T {ts2: wire, six ties and the gs2 stage} -60 2700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2880 0 0 {name=MGS2p l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2910 0 1 {name=l113 lab=gs2}
C {lab_pin.sym} -20 2880 0 0 {name=l114 lab=ts2}
C {lab_pin.sym} 20 2850 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 20 2880 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 2880 0 0 {name=MGS2n l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 2850 0 1 {name=l117 lab=gs2}
C {lab_pin.sym} 200 2880 0 0 {name=l118 lab=ts2}
C {lab_pin.sym} 240 2910 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 240 2880 0 1 {name=l120 lab=vss}
T {gs2: 0.11 pF of switch gates plus wire} -60 2940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3120 0 0 {name=MTF1p l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3150 0 1 {name=l121 lab=tf1}
C {lab_pin.sym} -20 3120 0 0 {name=l122 lab=b1}
C {lab_pin.sym} 20 3090 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 20 3120 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 3120 0 0 {name=MTF1n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 3090 0 1 {name=l125 lab=tf1}
C {lab_pin.sym} 200 3120 0 0 {name=l126 lab=b1}
C {lab_pin.sym} 240 3150 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 240 3120 0 1 {name=l128 lab=vss}
T {tf1: wire, six ties, the gf1 stage and the nor} -60 3180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3360 0 0 {name=MGF1p l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3390 0 1 {name=l129 lab=gf1}
C {lab_pin.sym} -20 3360 0 0 {name=l130 lab=tf1}
C {lab_pin.sym} 20 3330 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 20 3360 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 3360 0 0 {name=MGF1n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 3330 0 1 {name=l133 lab=gf1}
C {lab_pin.sym} 200 3360 0 0 {name=l134 lab=tf1}
C {lab_pin.sym} 240 3390 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 240 3360 0 1 {name=l136 lab=vss}
T {gf1: 0.08 pF of switch gates plus wire} -60 3420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3600 0 0 {name=MSEL1pa l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3630 0 1 {name=l137 lab=sel1_x}
C {lab_pin.sym} -20 3600 0 0 {name=l138 lab=tf1}
C {lab_pin.sym} 20 3570 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 20 3600 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 3600 0 0 {name=MSEL1pb l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 3630 0 1 {name=l141 lab=sel1}
C {lab_pin.sym} 200 3600 0 0 {name=l142 lab=mode}
C {lab_pin.sym} 240 3570 0 1 {name=l143 lab=sel1_x}
C {lab_pin.sym} 240 3600 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 3600 0 0 {name=MSEL1na l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 3570 0 1 {name=l145 lab=sel1}
C {lab_pin.sym} 420 3600 0 0 {name=l146 lab=tf1}
C {lab_pin.sym} 460 3630 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 460 3600 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 3600 0 0 {name=MSEL1nb l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 3570 0 1 {name=l149 lab=sel1}
C {lab_pin.sym} 640 3600 0 0 {name=l150 lab=mode}
C {lab_pin.sym} 680 3630 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 680 3600 0 1 {name=l152 lab=vss}
T {sel1: bit 1 and not mode, series pull-ups four times the nmos width} -60 3660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3840 0 0 {name=MTS1p l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3870 0 1 {name=l153 lab=ts1}
C {lab_pin.sym} -20 3840 0 0 {name=l154 lab=sel1}
C {lab_pin.sym} 20 3810 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 20 3840 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 3840 0 0 {name=MTS1n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 3810 0 1 {name=l157 lab=ts1}
C {lab_pin.sym} 200 3840 0 0 {name=l158 lab=sel1}
C {lab_pin.sym} 240 3870 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 240 3840 0 1 {name=l160 lab=vss}
T {ts1: wire, six ties and the gs1 stage} -60 3900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4080 0 0 {name=MGS1p l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4110 0 1 {name=l161 lab=gs1}
C {lab_pin.sym} -20 4080 0 0 {name=l162 lab=ts1}
C {lab_pin.sym} 20 4050 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 20 4080 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 4080 0 0 {name=MGS1n l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 4050 0 1 {name=l165 lab=gs1}
C {lab_pin.sym} 200 4080 0 0 {name=l166 lab=ts1}
C {lab_pin.sym} 240 4110 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 240 4080 0 1 {name=l168 lab=vss}
T {gs1: 0.06 pF of switch gates plus wire} -60 4140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4320 0 0 {name=MTF0p l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4350 0 1 {name=l169 lab=tf0}
C {lab_pin.sym} -20 4320 0 0 {name=l170 lab=b0}
C {lab_pin.sym} 20 4290 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 20 4320 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 4320 0 0 {name=MTF0n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 4290 0 1 {name=l173 lab=tf0}
C {lab_pin.sym} 200 4320 0 0 {name=l174 lab=b0}
C {lab_pin.sym} 240 4350 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 240 4320 0 1 {name=l176 lab=vss}
T {tf0: wire, six ties, the gf0 stage and the nor} -60 4380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4560 0 0 {name=MGF0p l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4590 0 1 {name=l177 lab=gf0}
C {lab_pin.sym} -20 4560 0 0 {name=l178 lab=tf0}
C {lab_pin.sym} 20 4530 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 20 4560 0 1 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 4560 0 0 {name=MGF0n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 4530 0 1 {name=l181 lab=gf0}
C {lab_pin.sym} 200 4560 0 0 {name=l182 lab=tf0}
C {lab_pin.sym} 240 4590 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 240 4560 0 1 {name=l184 lab=vss}
T {gf0: 0.05 pF of switch gates plus wire} -60 4620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4800 0 0 {name=MSEL0pa l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4830 0 1 {name=l185 lab=sel0_x}
C {lab_pin.sym} -20 4800 0 0 {name=l186 lab=tf0}
C {lab_pin.sym} 20 4770 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 20 4800 0 1 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 4800 0 0 {name=MSEL0pb l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 4830 0 1 {name=l189 lab=sel0}
C {lab_pin.sym} 200 4800 0 0 {name=l190 lab=mode}
C {lab_pin.sym} 240 4770 0 1 {name=l191 lab=sel0_x}
C {lab_pin.sym} 240 4800 0 1 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 4800 0 0 {name=MSEL0na l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 4770 0 1 {name=l193 lab=sel0}
C {lab_pin.sym} 420 4800 0 0 {name=l194 lab=tf0}
C {lab_pin.sym} 460 4830 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 460 4800 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 4800 0 0 {name=MSEL0nb l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 4770 0 1 {name=l197 lab=sel0}
C {lab_pin.sym} 640 4800 0 0 {name=l198 lab=mode}
C {lab_pin.sym} 680 4830 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 680 4800 0 1 {name=l200 lab=vss}
T {sel0: bit 0 and not mode, series pull-ups four times the nmos width} -60 4860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5040 0 0 {name=MTS0p l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5070 0 1 {name=l201 lab=ts0}
C {lab_pin.sym} -20 5040 0 0 {name=l202 lab=sel0}
C {lab_pin.sym} 20 5010 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 20 5040 0 1 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 5040 0 0 {name=MTS0n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 5010 0 1 {name=l205 lab=ts0}
C {lab_pin.sym} 200 5040 0 0 {name=l206 lab=sel0}
C {lab_pin.sym} 240 5070 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 240 5040 0 1 {name=l208 lab=vss}
T {ts0: wire, six ties and the gs0 stage} -60 5100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5280 0 0 {name=MGS0p l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5310 0 1 {name=l209 lab=gs0}
C {lab_pin.sym} -20 5280 0 0 {name=l210 lab=ts0}
C {lab_pin.sym} 20 5250 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 20 5280 0 1 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 5280 0 0 {name=MGS0n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 5250 0 1 {name=l213 lab=gs0}
C {lab_pin.sym} 200 5280 0 0 {name=l214 lab=ts0}
C {lab_pin.sym} 240 5310 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 240 5280 0 1 {name=l216 lab=vss}
T {gs0: 0.03 pF of switch gates plus wire} -60 5340 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 5520 0 0 {name=CW1 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 0 5490 0 0 {name=l217 lab=gf3}
C {lab_pin.sym} 0 5550 0 0 {name=l218 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 160 5520 0 0 {name=CW2 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 160 5490 0 0 {name=l219 lab=gf2}
C {lab_pin.sym} 160 5550 0 0 {name=l220 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 5520 0 0 {name=CW3 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 320 5490 0 0 {name=l221 lab=gf1}
C {lab_pin.sym} 320 5550 0 0 {name=l222 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 5520 0 0 {name=CW4 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 480 5490 0 0 {name=l223 lab=gf0}
C {lab_pin.sym} 480 5550 0 0 {name=l224 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 5520 0 0 {name=CW5 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 640 5490 0 0 {name=l225 lab=tf3}
C {lab_pin.sym} 640 5550 0 0 {name=l226 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 5520 0 0 {name=CW6 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 800 5490 0 0 {name=l227 lab=tf2}
C {lab_pin.sym} 800 5550 0 0 {name=l228 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 5520 0 0 {name=CW7 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 960 5490 0 0 {name=l229 lab=tf1}
C {lab_pin.sym} 960 5550 0 0 {name=l230 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1120 5520 0 0 {name=CW8 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1120 5490 0 0 {name=l231 lab=tf0}
C {lab_pin.sym} 1120 5550 0 0 {name=l232 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 5520 0 0 {name=CW9 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1280 5490 0 0 {name=l233 lab=gs3}
C {lab_pin.sym} 1280 5550 0 0 {name=l234 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 5520 0 0 {name=CW10 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1440 5490 0 0 {name=l235 lab=gs2}
C {lab_pin.sym} 1440 5550 0 0 {name=l236 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 5520 0 0 {name=CW11 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1600 5490 0 0 {name=l237 lab=gs1}
C {lab_pin.sym} 1600 5550 0 0 {name=l238 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1760 5520 0 0 {name=CW12 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1760 5490 0 0 {name=l239 lab=gs0}
C {lab_pin.sym} 1760 5550 0 0 {name=l240 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1920 5520 0 0 {name=CW13 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1920 5490 0 0 {name=l241 lab=ts3}
C {lab_pin.sym} 1920 5550 0 0 {name=l242 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2080 5520 0 0 {name=CW14 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2080 5490 0 0 {name=l243 lab=ts2}
C {lab_pin.sym} 2080 5550 0 0 {name=l244 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2240 5520 0 0 {name=CW15 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2240 5490 0 0 {name=l245 lab=ts1}
C {lab_pin.sym} 2240 5550 0 0 {name=l246 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 5520 0 0 {name=CW16 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2400 5490 0 0 {name=l247 lab=ts0}
C {lab_pin.sym} 2400 5550 0 0 {name=l248 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2560 5520 0 0 {name=CW17 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2560 5490 0 0 {name=l249 lab=gsf}
C {lab_pin.sym} 2560 5550 0 0 {name=l250 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2720 5520 0 0 {name=CW18 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2720 5490 0 0 {name=l251 lab=tsf}
C {lab_pin.sym} 2720 5550 0 0 {name=l252 lab=vss}
T {routing of each line to int1, int2 and the master} -60 5580 0 0 0.15 0.15 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -380 0 0 {name=p2 lab=inn}
C {opin.sym} -200 -360 0 0 {name=p3 lab=outp}
C {opin.sym} -200 -340 0 0 {name=p4 lab=outn}
C {ipin.sym} -200 -320 0 0 {name=p5 lab=vcm}
C {ipin.sym} -200 -300 0 0 {name=p6 lab=ph1}
C {ipin.sym} -200 -280 0 0 {name=p7 lab=ph2}
C {ipin.sym} -200 -260 0 0 {name=p8 lab=vbn}
C {ipin.sym} -200 -240 0 0 {name=p9 lab=vbp}
C {ipin.sym} -200 -220 0 0 {name=p10 lab=vbnc}
C {ipin.sym} -200 -200 0 0 {name=p11 lab=vbpc}
C {iopin.sym} -200 -180 0 0 {name=p12 lab=vdd}
C {iopin.sym} -200 -160 0 0 {name=p13 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MB2 l=0.5u w=16u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l1 lab=rs}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=bt}
C {lab_pin.sym} 220 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 0 0 0 {name=MRP l=0.3u w=38.6u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 30 0 1 {name=l5 lab=bt}
C {lab_pin.sym} 600 0 0 0 {name=l6 lab=vcm}
C {lab_pin.sym} 640 -30 0 1 {name=l7 lab=rs}
C {lab_pin.sym} 640 0 0 1 {name=l8 lab=rs}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MT l=0.5u w=232u ng=39 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=bt}
C {lab_pin.sym} 1060 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 0 0 0 {name=M1A l=0.3u w=140u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 30 0 1 {name=l13 lab=xa}
C {lab_pin.sym} 1440 0 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 1480 -30 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 1480 0 0 1 {name=l16 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 0 0 0 {name=M1B l=0.3u w=140u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 30 0 1 {name=l17 lab=f1}
C {lab_pin.sym} 1860 0 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 1900 -30 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 1900 0 0 1 {name=l20 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=M2A l=0.3u w=140u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 30 0 1 {name=l21 lab=xb}
C {lab_pin.sym} 2280 0 0 0 {name=l22 lab=inn}
C {lab_pin.sym} 2320 -30 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 2320 0 0 1 {name=l24 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M2B l=0.3u w=140u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l25 lab=f2}
C {lab_pin.sym} 180 200 0 0 {name=l26 lab=inn}
C {lab_pin.sym} 220 170 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 220 200 0 1 {name=l28 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 200 0 0 {name=M3A l=0.6u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 170 0 1 {name=l29 lab=ya}
C {lab_pin.sym} 600 200 0 0 {name=l30 lab=xa}
C {lab_pin.sym} 640 230 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 640 200 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=MX3 l=0.8u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l33 lab=xa}
C {lab_pin.sym} 1020 200 0 0 {name=l34 lab=vbnc}
C {lab_pin.sym} 1060 230 0 1 {name=l35 lab=ya}
C {lab_pin.sym} 1060 200 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 200 0 0 {name=M3B l=0.6u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 170 0 1 {name=l37 lab=f2}
C {lab_pin.sym} 1440 200 0 0 {name=l38 lab=xa}
C {lab_pin.sym} 1480 230 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1480 200 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 200 0 0 {name=M4A l=0.6u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 170 0 1 {name=l41 lab=yb}
C {lab_pin.sym} 1860 200 0 0 {name=l42 lab=xb}
C {lab_pin.sym} 1900 230 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1900 200 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 200 0 0 {name=MX4 l=0.8u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 170 0 1 {name=l45 lab=xb}
C {lab_pin.sym} 2280 200 0 0 {name=l46 lab=vbnc}
C {lab_pin.sym} 2320 230 0 1 {name=l47 lab=yb}
C {lab_pin.sym} 2320 200 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=M4B l=0.6u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l49 lab=f1}
C {lab_pin.sym} 180 400 0 0 {name=l50 lab=xb}
C {lab_pin.sym} 220 430 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 220 400 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 400 0 0 {name=MC1 l=0.8u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 370 0 1 {name=l53 lab=outn}
C {lab_pin.sym} 600 400 0 0 {name=l54 lab=vbnc}
C {lab_pin.sym} 640 430 0 1 {name=l55 lab=f1}
C {lab_pin.sym} 640 400 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=MC2 l=0.8u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 1 {name=l57 lab=outp}
C {lab_pin.sym} 1020 400 0 0 {name=l58 lab=vbnc}
C {lab_pin.sym} 1060 430 0 1 {name=l59 lab=f2}
C {lab_pin.sym} 1060 400 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 400 0 0 {name=ML1 l=1u w=43.5u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 430 0 1 {name=l61 lab=pn}
C {lab_pin.sym} 1440 400 0 0 {name=l62 lab=vbp}
C {lab_pin.sym} 1480 370 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1480 400 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 400 0 0 {name=ML2 l=1u w=43.5u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 430 0 1 {name=l65 lab=pp}
C {lab_pin.sym} 1860 400 0 0 {name=l66 lab=vbp}
C {lab_pin.sym} 1900 370 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1900 400 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 400 0 0 {name=MP1 l=0.5u w=30u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 430 0 1 {name=l69 lab=outn}
C {lab_pin.sym} 2280 400 0 0 {name=l70 lab=vbpc}
C {lab_pin.sym} 2320 370 0 1 {name=l71 lab=pn}
C {lab_pin.sym} 2320 400 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MP2 l=0.5u w=30u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 1 {name=l73 lab=outp}
C {lab_pin.sym} 180 600 0 0 {name=l74 lab=vbpc}
C {lab_pin.sym} 220 570 0 1 {name=l75 lab=pp}
C {lab_pin.sym} 220 600 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 600 0 0 {name=MCT l=2u w=48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 630 0 1 {name=l77 lab=ct}
C {lab_pin.sym} 600 600 0 0 {name=l78 lab=vbp}
C {lab_pin.sym} 640 570 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 640 600 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 600 0 0 {name=MCS l=0.5u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 1020 600 0 0 {name=l82 lab=cms}
C {lab_pin.sym} 1060 570 0 1 {name=l83 lab=ct}
C {lab_pin.sym} 1060 600 0 1 {name=l84 lab=ct}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 600 0 0 {name=MCR l=0.5u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 630 0 1 {name=l85 lab=cn}
C {lab_pin.sym} 1440 600 0 0 {name=l86 lab=vcm}
C {lab_pin.sym} 1480 570 0 1 {name=l87 lab=ct}
C {lab_pin.sym} 1480 600 0 1 {name=l88 lab=ct}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 600 0 0 {name=MCN1 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 570 0 1 {name=l89 lab=cy}
C {lab_pin.sym} 1860 600 0 0 {name=l90 lab=cn}
C {lab_pin.sym} 1900 630 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1900 600 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 600 0 0 {name=MCX1 l=0.8u w=13.2u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 570 0 1 {name=l93 lab=cn}
C {lab_pin.sym} 2280 600 0 0 {name=l94 lab=vbnc}
C {lab_pin.sym} 2320 630 0 1 {name=l95 lab=cy}
C {lab_pin.sym} 2320 600 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MCN2 l=1u w=4.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l97 lab=cz}
C {lab_pin.sym} 180 800 0 0 {name=l98 lab=cn}
C {lab_pin.sym} 220 830 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 220 800 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 800 0 0 {name=MCX2 l=0.8u w=13.2u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 770 0 1 {name=l101 lab=bt}
C {lab_pin.sym} 600 800 0 0 {name=l102 lab=vbnc}
C {lab_pin.sym} 640 830 0 1 {name=l103 lab=cz}
C {lab_pin.sym} 640 800 0 1 {name=l104 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1040 800 0 0 {name=CC1 model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 770 0 1 {name=l105 lab=outp}
C {lab_pin.sym} 1040 830 0 1 {name=l106 lab=cms}
C {sg13g2_pr/cap_cmim.sym} 1460 800 0 0 {name=CC2 model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 770 0 1 {name=l107 lab=outn}
C {lab_pin.sym} 1460 830 0 1 {name=l108 lab=cms}
C {sg13g2_pr/cap_cmim.sym} 1880 800 0 0 {name=CS1 model=cap_cmim w=1.8u l=1.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1880 770 0 1 {name=l109 lab=ap}
C {lab_pin.sym} 1880 830 0 1 {name=l110 lab=bp}
C {sg13g2_pr/cap_cmim.sym} 2300 800 0 0 {name=CS2 model=cap_cmim w=1.8u l=1.8u m=1 spiceprefix=X}
C {lab_pin.sym} 2300 770 0 1 {name=l111 lab=an}
C {lab_pin.sym} 2300 830 0 1 {name=l112 lab=bn}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=MSR1A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l113 lab=ap}
C {lab_pin.sym} 180 1000 0 0 {name=l114 lab=ph1}
C {lab_pin.sym} 220 1030 0 1 {name=l115 lab=vcm}
C {lab_pin.sym} 220 1000 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1000 0 0 {name=MSR1B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 970 0 1 {name=l117 lab=bp}
C {lab_pin.sym} 600 1000 0 0 {name=l118 lab=ph1}
C {lab_pin.sym} 640 1030 0 1 {name=l119 lab=vcm}
C {lab_pin.sym} 640 1000 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1000 0 0 {name=MSO1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 970 0 1 {name=l121 lab=ap}
C {lab_pin.sym} 1020 1000 0 0 {name=l122 lab=ph2}
C {lab_pin.sym} 1060 1030 0 1 {name=l123 lab=outp}
C {lab_pin.sym} 1060 1000 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1000 0 0 {name=MSO1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1030 0 1 {name=l125 lab=ap}
C {lab_pin.sym} 1440 1000 0 0 {name=l126 lab=ph1}
C {lab_pin.sym} 1480 970 0 1 {name=l127 lab=outp}
C {lab_pin.sym} 1480 1000 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1000 0 0 {name=MSS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 970 0 1 {name=l129 lab=bp}
C {lab_pin.sym} 1860 1000 0 0 {name=l130 lab=ph2}
C {lab_pin.sym} 1900 1030 0 1 {name=l131 lab=cms}
C {lab_pin.sym} 1900 1000 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1000 0 0 {name=MPR1 l=80u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 970 0 1 {name=l133 lab=outp}
C {lab_pin.sym} 2280 1000 0 0 {name=l134 lab=vpr}
C {lab_pin.sym} 2320 1030 0 1 {name=l135 lab=cms}
C {lab_pin.sym} 2320 1000 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=MSR2A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l137 lab=an}
C {lab_pin.sym} 180 1200 0 0 {name=l138 lab=ph1}
C {lab_pin.sym} 220 1230 0 1 {name=l139 lab=vcm}
C {lab_pin.sym} 220 1200 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1200 0 0 {name=MSR2B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1170 0 1 {name=l141 lab=bn}
C {lab_pin.sym} 600 1200 0 0 {name=l142 lab=ph1}
C {lab_pin.sym} 640 1230 0 1 {name=l143 lab=vcm}
C {lab_pin.sym} 640 1200 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1200 0 0 {name=MSO2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 1 {name=l145 lab=an}
C {lab_pin.sym} 1020 1200 0 0 {name=l146 lab=ph2}
C {lab_pin.sym} 1060 1230 0 1 {name=l147 lab=outn}
C {lab_pin.sym} 1060 1200 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1200 0 0 {name=MSO2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1230 0 1 {name=l149 lab=an}
C {lab_pin.sym} 1440 1200 0 0 {name=l150 lab=ph1}
C {lab_pin.sym} 1480 1170 0 1 {name=l151 lab=outn}
C {lab_pin.sym} 1480 1200 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1200 0 0 {name=MSS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1170 0 1 {name=l153 lab=bn}
C {lab_pin.sym} 1860 1200 0 0 {name=l154 lab=ph2}
C {lab_pin.sym} 1900 1230 0 1 {name=l155 lab=cms}
C {lab_pin.sym} 1900 1200 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1200 0 0 {name=MPR2 l=80u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1170 0 1 {name=l157 lab=outn}
C {lab_pin.sym} 2280 1200 0 0 {name=l158 lab=vpr}
C {lab_pin.sym} 2320 1230 0 1 {name=l159 lab=cms}
C {lab_pin.sym} 2320 1200 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1400 0 0 {name=MQ1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1430 0 1 {name=l161 lab=vpr}
C {lab_pin.sym} 180 1400 0 0 {name=l162 lab=vbp}
C {lab_pin.sym} 220 1370 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 220 1400 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1400 0 0 {name=MQ2 l=10u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1370 0 1 {name=l165 lab=vpr}
C {lab_pin.sym} 600 1400 0 0 {name=l166 lab=vpr}
C {lab_pin.sym} 640 1430 0 1 {name=l167 lab=vcm}
C {lab_pin.sym} 640 1400 0 1 {name=l168 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1040 1400 0 0 {name=CL1 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1370 0 1 {name=l169 lab=outp}
C {lab_pin.sym} 1040 1430 0 1 {name=l170 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1460 1400 0 0 {name=CL2 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 1370 0 1 {name=l171 lab=outn}
C {lab_pin.sym} 1460 1430 0 1 {name=l172 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1880 1400 0 0 {name=CWI1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1880 1370 0 1 {name=l173 lab=f1}
C {lab_pin.sym} 1880 1430 0 1 {name=l174 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2300 1400 0 0 {name=CWI2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2300 1370 0 1 {name=l175 lab=f2}
C {lab_pin.sym} 2300 1430 0 1 {name=l176 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 1600 0 0 {name=CWI3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 1570 0 1 {name=l177 lab=xa}
C {lab_pin.sym} 200 1630 0 1 {name=l178 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 620 1600 0 0 {name=CWI4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 620 1570 0 1 {name=l179 lab=xb}
C {lab_pin.sym} 620 1630 0 1 {name=l180 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 1600 0 0 {name=CWI5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1040 1570 0 1 {name=l181 lab=tail}
C {lab_pin.sym} 1040 1630 0 1 {name=l182 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1460 1600 0 0 {name=CWI6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1460 1570 0 1 {name=l183 lab=bt}
C {lab_pin.sym} 1460 1630 0 1 {name=l184 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1880 1600 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1880 1570 0 1 {name=l185 lab=outp}
C {lab_pin.sym} 1880 1630 0 1 {name=l186 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2300 1600 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2300 1570 0 1 {name=l187 lab=outn}
C {lab_pin.sym} 2300 1630 0 1 {name=l188 lab=vss}
T {tail reference, 20 uA, same density as the tail} 260 -20 0 0 0.2 0.2 {}
T {pair replica, gives MB2 the vsd of the tail} 680 -20 0 0 0.2 0.2 {}
T {tail, 14x the reference, 290 uA, low density for 0.18 V at ss_cold} 1100 -20 0 0 0.2 0.2 {}
T {input pair half, 72.5 uA, weak inversion for gm, area for offset, bulk at source} 1520 -20 0 0 0.2 0.2 {}
T {input pair half, 72.5 uA, weak inversion for gm, area for offset, bulk at source} 1940 -20 0 0 0.2 0.2 {}
T {input pair half, 72.5 uA, weak inversion for gm, area for offset, bulk at source} 2360 -20 0 0 0.2 0.2 {}
T {input pair half, 72.5 uA, weak inversion for gm, area for offset, bulk at source} 260 180 0 0 0.2 0.2 {}
T {mirror input, vds set by MX3 to match the fold} 680 180 0 0 0.2 0.2 {}
T {diode cascode, cascode density} 1100 180 0 0 0.2 0.2 {}
T {mirror output, 2x} 1520 180 0 0 0.2 0.2 {}
T {mirror input} 1940 180 0 0 0.2 0.2 {}
T {diode cascode} 2360 180 0 0 0.2 0.2 {}
T {mirror output, 2x} 260 380 0 0 0.2 0.2 {}
T {nmos cascode, 72.5 uA at the vbnc density} 680 380 0 0 0.2 0.2 {}
T {nmos cascode} 1100 380 0 0 0.2 0.2 {}
T {load, 72.5 uA at the unit density} 1520 380 0 0 0.2 0.2 {}
T {load} 1940 380 0 0 0.2 0.2 {}
T {pmos cascode at the vbpc density} 2360 380 0 0 0.2 0.2 {}
T {pmos cascode} 260 580 0 0 0.2 0.2 {}
T {cm error pair tail, 40 uA, long for a supply-independent balance} 680 580 0 0 0.2 0.2 {}
T {cm error pair, sense side, weak inversion for gm} 1100 580 0 0 0.2 0.2 {}
T {cm error pair, reference side} 1520 580 0 0 0.2 0.2 {}
T {diode, unit density, vds set by MCX1} 1940 580 0 0 0.2 0.2 {}
T {diode cascode, matches MCN2 vds} 2360 580 0 0 0.2 0.2 {}
T {sinks the tail reference current, about 20 uA at balance} 260 780 0 0 0.2 0.2 {}
T {cascode, keeps MCN2 off the supply} 680 780 0 0 0.2 0.2 {}
T {cm sense, small to keep the cm loop below the reference pole} 1080 780 0 0 0.2 0.2 {}
T {cm sense} 1500 780 0 0 0.2 0.2 {}
T {switched cap, reset to vcm in ph1} 1920 780 0 0 0.2 0.2 {}
T {switched cap} 2340 780 0 0 0.2 0.2 {}
T {reset to vcm} 260 980 0 0 0.2 0.2 {}
T {reset to vcm} 680 980 0 0 0.2 0.2 {}
T {to the output, with the pmos above 0.5 V} 1100 980 0 0 0.2 0.2 {}
T {on while ph1 is low, small since its charge pulls the cm down} 1520 980 0 0 0.2 0.2 {}
T {to the sense node} 1940 980 0 0 0.2 0.2 {}
T {pseudo-resistor near 1 gohm, sets cms at dc only} 2360 980 0 0 0.2 0.2 {}
T {reset to vcm} 260 1180 0 0 0.2 0.2 {}
T {reset to vcm} 680 1180 0 0 0.2 0.2 {}
T {to the output, with the pmos above 0.5 V} 1100 1180 0 0 0.2 0.2 {}
T {on while ph1 is low, small since its charge pulls the cm down} 1520 1180 0 0 0.2 0.2 {}
T {to the sense node} 1940 1180 0 0 0.2 0.2 {}
T {pseudo-resistor near 1 gohm, sets cms at dc only} 2360 1180 0 0 0.2 0.2 {}
T {about 20 nA for the pseudo-resistor gate} 260 1380 0 0 0.2 0.2 {}
T {replica at vcm, long like MPR so that the pseudo-resistors track it} 680 1380 0 0 0.2 0.2 {}
T {compensation, 1.94 pF, for phase margin at the highest feedback factor} 1080 1380 0 0 0.2 0.2 {}
T {compensation} 1500 1380 0 0 0.2 0.2 {}
T {fold wire} 1920 1380 0 0 0.2 0.2 {}
T {mirror gate wire} 240 1580 0 0 0.2 0.2 {}
T {tail wire} 1080 1580 0 0 0.2 0.2 {}
T {reference gate wire} 1500 1580 0 0 0.2 0.2 {}
T {output wire} 1920 1580 0 0 0.2 0.2 {}
T {output wire} 2340 1580 0 0 0.2 0.2 {}

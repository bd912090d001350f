v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=clk}
C {opin.sym} -300 -380 0 0 {name=p2 lab=ph1}
C {opin.sym} -300 -360 0 0 {name=p3 lab=ph2}
C {opin.sym} -300 -340 0 0 {name=p4 lab=bp}
C {opin.sym} -300 -320 0 0 {name=p5 lab=dh}
C {opin.sym} -300 -260 0 0 {name=p8 lab=stb}
C {opin.sym} -300 -240 0 0 {name=p9 lab=stbb}
C {opin.sym} -300 -220 0 0 {name=p10 lab=stbd}
C {opin.sym} -300 -200 0 0 {name=p11 lab=ckr}
C {opin.sym} -300 -180 0 0 {name=p12 lab=ckrb}
C {iopin.sym} -300 -160 0 0 {name=p13 lab=vdd}
C {iopin.sym} -300 -140 0 0 {name=p14 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=a1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {input buffer} -60 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 0 0 0 {name=MN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -30 0 1 {name=l5 lab=a1}
C {lab_pin.sym} 200 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 240 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 240 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 0 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 30 0 1 {name=l9 lab=a2}
C {lab_pin.sym} 420 0 0 0 {name=l10 lab=a1}
C {lab_pin.sym} 460 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 460 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 0 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -30 0 1 {name=l13 lab=a2}
C {lab_pin.sym} 640 0 0 0 {name=l14 lab=a1}
C {lab_pin.sym} 680 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 680 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 0 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 30 0 1 {name=l17 lab=a3}
C {lab_pin.sym} 860 0 0 0 {name=l18 lab=a2}
C {lab_pin.sym} 900 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 900 0 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l21 lab=a3}
C {lab_pin.sym} 1080 0 0 0 {name=l22 lab=a2}
C {lab_pin.sym} 1120 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1120 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 0 0 0 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 30 0 1 {name=l25 lab=a4}
C {lab_pin.sym} 1300 0 0 0 {name=l26 lab=a3}
C {lab_pin.sym} 1340 -30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1340 0 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 0 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 1 {name=l29 lab=a4}
C {lab_pin.sym} 1520 0 0 0 {name=l30 lab=a3}
C {lab_pin.sym} 1560 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1560 0 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MP5a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l33 lab=x5}
C {lab_pin.sym} -20 240 0 0 {name=l34 lab=a4}
C {lab_pin.sym} 20 210 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 240 0 1 {name=l36 lab=vdd}
T {ph2 gate, waits for ph1 low} -60 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 240 0 0 {name=MP5b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 270 0 1 {name=l37 lab=n2}
C {lab_pin.sym} 200 240 0 0 {name=l38 lab=ph1}
C {lab_pin.sym} 240 210 0 1 {name=l39 lab=x5}
C {lab_pin.sym} 240 240 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 240 0 0 {name=MN5a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 210 0 1 {name=l41 lab=n2}
C {lab_pin.sym} 420 240 0 0 {name=l42 lab=a4}
C {lab_pin.sym} 460 270 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 460 240 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 240 0 0 {name=MN5b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 210 0 1 {name=l45 lab=n2}
C {lab_pin.sym} 640 240 0 0 {name=l46 lab=ph1}
C {lab_pin.sym} 680 270 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 680 240 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 240 0 0 {name=MP6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 270 0 1 {name=l49 lab=n2b}
C {lab_pin.sym} 860 240 0 0 {name=l50 lab=n2}
C {lab_pin.sym} 900 210 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 900 240 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 240 0 0 {name=MN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 210 0 1 {name=l53 lab=n2b}
C {lab_pin.sym} 1080 240 0 0 {name=l54 lab=n2}
C {lab_pin.sym} 1120 270 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1120 240 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 240 0 0 {name=MP7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 270 0 1 {name=l57 lab=ph2}
C {lab_pin.sym} 1300 240 0 0 {name=l58 lab=n2b}
C {lab_pin.sym} 1340 210 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1340 240 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 240 0 0 {name=MN7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 210 0 1 {name=l61 lab=ph2}
C {lab_pin.sym} 1520 240 0 0 {name=l62 lab=n2b}
C {lab_pin.sym} 1560 270 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1560 240 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MP8a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l65 lab=x8}
C {lab_pin.sym} -20 480 0 0 {name=l66 lab=a3}
C {lab_pin.sym} 20 450 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 20 480 0 1 {name=l68 lab=vdd}
T {ph1 gate, waits for ph2 low} -60 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 480 0 0 {name=MP8b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 510 0 1 {name=l69 lab=n1}
C {lab_pin.sym} 200 480 0 0 {name=l70 lab=ph2}
C {lab_pin.sym} 240 450 0 1 {name=l71 lab=x8}
C {lab_pin.sym} 240 480 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 480 0 0 {name=MN8a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 450 0 1 {name=l73 lab=n1}
C {lab_pin.sym} 420 480 0 0 {name=l74 lab=a3}
C {lab_pin.sym} 460 510 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 460 480 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 480 0 0 {name=MN8b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 450 0 1 {name=l77 lab=n1}
C {lab_pin.sym} 640 480 0 0 {name=l78 lab=ph2}
C {lab_pin.sym} 680 510 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 680 480 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 480 0 0 {name=MP9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 510 0 1 {name=l81 lab=n1b}
C {lab_pin.sym} 860 480 0 0 {name=l82 lab=n1}
C {lab_pin.sym} 900 450 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 900 480 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 480 0 0 {name=MN9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 450 0 1 {name=l85 lab=n1b}
C {lab_pin.sym} 1080 480 0 0 {name=l86 lab=n1}
C {lab_pin.sym} 1120 510 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1120 480 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 480 0 0 {name=MP10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 510 0 1 {name=l89 lab=ph1}
C {lab_pin.sym} 1300 480 0 0 {name=l90 lab=n1b}
C {lab_pin.sym} 1340 450 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1340 480 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 480 0 0 {name=MN10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 450 0 1 {name=l93 lab=ph1}
C {lab_pin.sym} 1520 480 0 0 {name=l94 lab=n1b}
C {lab_pin.sym} 1560 510 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1560 480 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=MP11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l97 lab=b1}
C {lab_pin.sym} -20 720 0 0 {name=l98 lab=a1}
C {lab_pin.sym} 20 690 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 20 720 0 1 {name=l100 lab=vdd}
T {bp falls about four gates ahead of ph2} -60 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 720 0 0 {name=MN11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 690 0 1 {name=l101 lab=b1}
C {lab_pin.sym} 200 720 0 0 {name=l102 lab=a1}
C {lab_pin.sym} 240 750 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 240 720 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 720 0 0 {name=MP12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 750 0 1 {name=l105 lab=bp}
C {lab_pin.sym} 420 720 0 0 {name=l106 lab=b1}
C {lab_pin.sym} 460 690 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 460 720 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 720 0 0 {name=MN12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 690 0 1 {name=l109 lab=bp}
C {lab_pin.sym} 640 720 0 0 {name=l110 lab=b1}
C {lab_pin.sym} 680 750 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 680 720 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 720 0 0 {name=MP20 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 750 0 1 {name=l113 lab=h1}
C {lab_pin.sym} 860 720 0 0 {name=l114 lab=ph1}
C {lab_pin.sym} 900 690 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 900 720 0 1 {name=l116 lab=vdd}
T {long l, dh about 0.3 ns after ph1} 820 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 720 0 0 {name=MN20 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 690 0 1 {name=l117 lab=h1}
C {lab_pin.sym} 1080 720 0 0 {name=l118 lab=ph1}
C {lab_pin.sym} 1120 750 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1120 720 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 720 0 0 {name=MP21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 750 0 1 {name=l121 lab=dh}
C {lab_pin.sym} 1300 720 0 0 {name=l122 lab=h1}
C {lab_pin.sym} 1340 690 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1340 720 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 720 0 0 {name=MN21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 690 0 1 {name=l125 lab=dh}
C {lab_pin.sym} 1520 720 0 0 {name=l126 lab=h1}
C {lab_pin.sym} 1560 750 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1560 720 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 960 0 0 {name=MP13 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 990 0 1 {name=l145 lab=r1}
C {lab_pin.sym} 860 960 0 0 {name=l146 lab=a1}
C {lab_pin.sym} 900 930 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 900 960 0 1 {name=l148 lab=vdd}
T {retiming clock, first stage keeps the 6 um load on a1 so the phases do not move} 820 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 960 0 0 {name=MN13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 930 0 1 {name=l149 lab=r1}
C {lab_pin.sym} 1080 960 0 0 {name=l150 lab=a1}
C {lab_pin.sym} 1120 990 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1120 960 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 960 0 0 {name=MP14 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 990 0 1 {name=l153 lab=e1}
C {lab_pin.sym} 1300 960 0 0 {name=l154 lab=a2}
C {lab_pin.sym} 1340 930 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 1340 960 0 1 {name=l156 lab=vdd}
T {long l stages, strobe 1.8 ns after clk at tt} 1260 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 960 0 0 {name=MN14 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 930 0 1 {name=l157 lab=e1}
C {lab_pin.sym} 1520 960 0 0 {name=l158 lab=a2}
C {lab_pin.sym} 1560 990 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1560 960 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MP15 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l161 lab=e2}
C {lab_pin.sym} -20 1200 0 0 {name=l162 lab=e1}
C {lab_pin.sym} 20 1170 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1200 0 0 {name=MN15 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1170 0 1 {name=l165 lab=e2}
C {lab_pin.sym} 200 1200 0 0 {name=l166 lab=e1}
C {lab_pin.sym} 240 1230 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 240 1200 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1200 0 0 {name=MP16 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1230 0 1 {name=l169 lab=e3}
C {lab_pin.sym} 420 1200 0 0 {name=l170 lab=e2}
C {lab_pin.sym} 460 1170 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 460 1200 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1200 0 0 {name=MN16 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1170 0 1 {name=l173 lab=e3}
C {lab_pin.sym} 640 1200 0 0 {name=l174 lab=e2}
C {lab_pin.sym} 680 1230 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 680 1200 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1200 0 0 {name=MP17 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1230 0 1 {name=l177 lab=e4}
C {lab_pin.sym} 860 1200 0 0 {name=l178 lab=e3}
C {lab_pin.sym} 900 1170 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 900 1200 0 1 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1200 0 0 {name=MN17 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1170 0 1 {name=l181 lab=e4}
C {lab_pin.sym} 1080 1200 0 0 {name=l182 lab=e3}
C {lab_pin.sym} 1120 1230 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 1120 1200 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1200 0 0 {name=MP18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 1230 0 1 {name=l185 lab=e5}
C {lab_pin.sym} 1300 1200 0 0 {name=l186 lab=e4}
C {lab_pin.sym} 1340 1170 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 1340 1200 0 1 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1200 0 0 {name=MN18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 1170 0 1 {name=l189 lab=e5}
C {lab_pin.sym} 1520 1200 0 0 {name=l190 lab=e4}
C {lab_pin.sym} 1560 1230 0 1 {name=l191 lab=x18}
C {lab_pin.sym} 1560 1200 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=MP19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l193 lab=stb}
C {lab_pin.sym} -20 1440 0 0 {name=l194 lab=e5}
C {lab_pin.sym} 20 1410 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 20 1440 0 1 {name=l196 lab=vdd}
T {strobe, into the shared stbb inverter} -60 1500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1440 0 0 {name=MN19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1410 0 1 {name=l197 lab=stb}
C {lab_pin.sym} 200 1440 0 0 {name=l198 lab=e5}
C {lab_pin.sym} 240 1470 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 240 1440 0 1 {name=l200 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 440 1440 0 0 {name=C10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 440 1410 0 1 {name=l201 lab=ph1}
C {lab_pin.sym} 440 1470 0 1 {name=l202 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 660 1440 0 0 {name=C11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 660 1410 0 1 {name=l203 lab=ph2}
C {lab_pin.sym} 660 1470 0 1 {name=l204 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 880 1440 0 0 {name=C12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 880 1410 0 1 {name=l205 lab=bp}
C {lab_pin.sym} 880 1470 0 1 {name=l206 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 1440 0 0 {name=C13 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1100 1410 0 1 {name=l207 lab=dh}
C {lab_pin.sym} 1100 1470 0 1 {name=l208 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1540 1440 0 0 {name=C15 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1540 1410 0 1 {name=l211 lab=stb}
C {lab_pin.sym} 1540 1470 0 1 {name=l212 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1680 0 0 {name=C16 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1650 0 1 {name=l213 lab=ckr}
C {lab_pin.sym} 0 1710 0 1 {name=l214 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1920 0 0 {name=MP24 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1950 0 1 {name=l215 lab=r2}
C {lab_pin.sym} -20 1920 0 0 {name=l216 lab=r1}
C {lab_pin.sym} 20 1890 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 20 1920 0 1 {name=l218 lab=vdd}
T {weak stage sets the loop delay, DAC current 0.57 ns after clk falls at tt and 0.88 ns at ss_cold} -60 1980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1920 0 0 {name=MN24 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1890 0 1 {name=l219 lab=r2}
C {lab_pin.sym} 200 1920 0 0 {name=l220 lab=r1}
C {lab_pin.sym} 240 1950 0 1 {name=l221 lab=vss}
C {lab_pin.sym} 240 1920 0 1 {name=l222 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1920 0 0 {name=MP25 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1950 0 1 {name=l223 lab=ckr}
C {lab_pin.sym} 420 1920 0 0 {name=l224 lab=r2}
C {lab_pin.sym} 460 1890 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 460 1920 0 1 {name=l226 lab=vdd}
T {seven 2 um latch clock gates and the ckrb inverter} 380 1980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1920 0 0 {name=MN25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1890 0 1 {name=l227 lab=ckr}
C {lab_pin.sym} 640 1920 0 0 {name=l228 lab=r2}
C {lab_pin.sym} 680 1950 0 1 {name=l229 lab=vss}
C {lab_pin.sym} 680 1920 0 1 {name=l230 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1920 0 0 {name=MP26 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1950 0 1 {name=l231 lab=ckrb}
C {lab_pin.sym} 860 1920 0 0 {name=l232 lab=ckr}
C {lab_pin.sym} 900 1890 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 900 1920 0 1 {name=l234 lab=vdd}
T {seven 1 um latch clock gates, rises 50 ps after ckr falls} 820 1980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1920 0 0 {name=MN26 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1890 0 1 {name=l235 lab=ckrb}
C {lab_pin.sym} 1080 1920 0 0 {name=l236 lab=ckr}
C {lab_pin.sym} 1120 1950 0 1 {name=l237 lab=vss}
C {lab_pin.sym} 1120 1920 0 1 {name=l238 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2160 0 0 {name=MP28 l=0.13u w=14u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2190 0 1 {name=l247 lab=stbb}
C {lab_pin.sym} -20 2160 0 0 {name=l248 lab=stb}
C {lab_pin.sym} 20 2130 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 20 2160 0 1 {name=l250 lab=vdd}
T {inverted strobe for seven comparators, 7 x 2u/1u, so stb keeps its load} -60 2220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 2160 0 0 {name=MN28 l=0.13u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 2130 0 1 {name=l251 lab=stbb}
C {lab_pin.sym} 200 2160 0 0 {name=l252 lab=stb}
C {lab_pin.sym} 240 2190 0 1 {name=l253 lab=vss}
C {lab_pin.sym} 240 2160 0 1 {name=l254 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 2160 0 0 {name=MP29 l=0.13u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 2190 0 1 {name=l255 lab=stbd}
C {lab_pin.sym} 420 2160 0 0 {name=l256 lab=stbb}
C {lab_pin.sym} 460 2130 0 1 {name=l257 lab=vdd}
C {lab_pin.sym} 460 2160 0 1 {name=l258 lab=vdd}
T {second latch stage tail one gate after stbb, 7 x 1u/0.5u} 380 2220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2160 0 0 {name=MN29 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 2130 0 1 {name=l259 lab=stbd}
C {lab_pin.sym} 640 2160 0 0 {name=l260 lab=stbb}
C {lab_pin.sym} 680 2190 0 1 {name=l261 lab=vss}
C {lab_pin.sym} 680 2160 0 1 {name=l262 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 880 2160 0 0 {name=C17 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 880 2130 0 1 {name=l263 lab=ckrb}
C {lab_pin.sym} 880 2190 0 1 {name=l264 lab=vss}
T {wire to seven dac units} 820 2220 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1100 2160 0 0 {name=C18 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1100 2130 0 1 {name=l265 lab=stbb}
C {lab_pin.sym} 1100 2190 0 1 {name=l266 lab=vss}
T {wire along the seven comparators} 1040 2220 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1320 2160 0 0 {name=C19 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1320 2130 0 1 {name=l267 lab=stbd}
C {lab_pin.sym} 1320 2190 0 1 {name=l268 lab=vss}
T {wire along the seven comparators} 1260 2220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1200 0 0 {name=MN18b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1170 0 1 {name=l901 lab=x18}
C {lab_pin.sym} 1740 1200 0 0 {name=l902 lab=r1}
C {lab_pin.sym} 1780 1230 0 1 {name=l903 lab=vss}
C {lab_pin.sym} 1780 1200 0 1 {name=l904 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 1200 0 0 {name=MP18b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 1230 0 1 {name=l905 lab=e5}
C {lab_pin.sym} 1960 1200 0 0 {name=l906 lab=r1}
C {lab_pin.sym} 2000 1170 0 1 {name=l907 lab=vdd}
C {lab_pin.sym} 2000 1200 0 1 {name=l908 lab=vdd}
T {e5 is a nand with r1, so the strobe ends as clk falls, among the other falling-edge switching} 1700 1260 0 0 0.15 0.15 {}

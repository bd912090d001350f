v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=yp}
C {ipin.sym} -300 -380 0 0 {name=p2 lab=yn}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=tp}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=tc}
C {iopin.sym} -300 -320 0 0 {name=p5 lab=sp}
C {ipin.sym} -300 -300 0 0 {name=p6 lab=sn}
C {ipin.sym} -300 -280 0 0 {name=p7 lab=ph1}
C {ipin.sym} -300 -260 0 0 {name=p8 lab=ph2}
C {ipin.sym} -300 -240 0 0 {name=p9 lab=vcm}
C {ipin.sym} -300 -220 0 0 {name=p10 lab=stbb}
C {ipin.sym} -300 -200 0 0 {name=p11 lab=stbd}
C {ipin.sym} -300 -180 0 0 {name=p12 lab=vbp}
C {opin.sym} -300 -160 0 0 {name=p13 lab=d}
C {iopin.sym} -300 -140 0 0 {name=p14 lab=vdd}
C {iopin.sym} -300 -120 0 0 {name=p15 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=sy}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {10 ua unit mirror} -60 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 0 0 0 {name=MP2 l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 30 0 1 {name=l5 lab=st}
C {lab_pin.sym} 200 0 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 240 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 240 0 0 1 {name=l8 lab=vdd}
T {10 ua unit mirror} 160 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 0 0 0 {name=MP3 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 30 0 1 {name=l9 lab=oa}
C {lab_pin.sym} 420 0 0 0 {name=l10 lab=yp}
C {lab_pin.sym} 460 -30 0 1 {name=l11 lab=sy}
C {lab_pin.sym} 460 0 0 1 {name=l12 lab=sy}
T {near weak inversion for gm, size kept for the load on the summer, bulk at source for tail headroom} 380 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 0 0 0 {name=MP4 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 30 0 1 {name=l13 lab=ob}
C {lab_pin.sym} 640 0 0 0 {name=l14 lab=yn}
C {lab_pin.sym} 680 -30 0 1 {name=l15 lab=sy}
C {lab_pin.sym} 680 0 0 1 {name=l16 lab=sy}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 0 0 0 {name=MP5 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 30 0 1 {name=l17 lab=ob}
C {lab_pin.sym} 860 0 0 0 {name=l18 lab=sp}
C {lab_pin.sym} 900 -30 0 1 {name=l19 lab=st}
C {lab_pin.sym} 900 0 0 1 {name=l20 lab=st}
T {threshold pair, same size} 820 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MP6 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 30 0 1 {name=l21 lab=oa}
C {lab_pin.sym} 1080 0 0 0 {name=l22 lab=sn}
C {lab_pin.sym} 1120 -30 0 1 {name=l23 lab=st}
C {lab_pin.sym} 1120 0 0 1 {name=l24 lab=st}
C {sg13g2_pr/rppd.sym} 1320 0 0 0 {name=R1 w=0.5u l=77u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 -30 0 1 {name=l25 lab=oa}
C {lab_pin.sym} 1320 30 0 1 {name=l26 lab=vss}
T {40 kohm: output at 0.4 v, gain about 2.7} 1260 60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1540 0 0 0 {name=R2 w=0.5u l=77u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1540 -30 0 1 {name=l27 lab=ob}
C {lab_pin.sym} 1540 30 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 240 0 0 {name=MP30 l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 270 0 1 {name=l45 lab=s2}
C {lab_pin.sym} 860 240 0 0 {name=l46 lab=vbp}
C {lab_pin.sym} 900 210 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 900 240 0 1 {name=l48 lab=vdd}
T {10 ua unit mirror} 820 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 240 0 0 {name=MP31 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 270 0 1 {name=l49 lab=ua}
C {lab_pin.sym} 1080 240 0 0 {name=l50 lab=oa}
C {lab_pin.sym} 1120 210 0 1 {name=l51 lab=s2}
C {lab_pin.sym} 1120 240 0 1 {name=l52 lab=s2}
T {second stage: one pair per load, gain about 4, short and narrow to keep the first stage fast while tracking} 1040 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 240 0 0 {name=MP32 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 270 0 1 {name=l53 lab=ub}
C {lab_pin.sym} 1300 240 0 0 {name=l54 lab=ob}
C {lab_pin.sym} 1340 210 0 1 {name=l55 lab=s2}
C {lab_pin.sym} 1340 240 0 1 {name=l56 lab=s2}
C {sg13g2_pr/rppd.sym} 1540 240 0 0 {name=R3 w=0.5u l=115u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1540 210 0 1 {name=l57 lab=ua}
C {lab_pin.sym} 1540 270 0 1 {name=l58 lab=vss}
T {60 kohm: output at 0.3 v} 1480 300 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=R4 w=0.5u l=115u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 450 0 1 {name=l59 lab=ub}
C {lab_pin.sym} 0 510 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 480 0 0 {name=MP8 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 510 0 1 {name=l85 lab=lt}
C {lab_pin.sym} 1520 480 0 0 {name=l86 lab=stbb}
C {lab_pin.sym} 1560 450 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1560 480 0 1 {name=l88 lab=vdd}
T {weak tail keeps the pair near weak inversion, so the first stage has gain} 1480 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=MP9 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l89 lab=f1}
C {lab_pin.sym} -20 720 0 0 {name=l90 lab=lb}
C {lab_pin.sym} 20 690 0 1 {name=l91 lab=lt}
C {lab_pin.sym} 20 720 0 1 {name=l92 lab=vdd}
T {gates biased at vcm through the coupling caps} -60 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 720 0 0 {name=MP10 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 750 0 1 {name=l93 lab=f2}
C {lab_pin.sym} 200 720 0 0 {name=l94 lab=la}
C {lab_pin.sym} 240 690 0 1 {name=l95 lab=lt}
C {lab_pin.sym} 240 720 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 720 0 0 {name=MN8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 690 0 1 {name=l97 lab=f1}
C {lab_pin.sym} 420 720 0 0 {name=l98 lab=stbb}
C {lab_pin.sym} 460 750 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 460 720 0 1 {name=l100 lab=vss}
T {reset} 380 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 720 0 0 {name=MN9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 690 0 1 {name=l101 lab=f2}
C {lab_pin.sym} 640 720 0 0 {name=l102 lab=stbb}
C {lab_pin.sym} 680 750 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 680 720 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 720 0 0 {name=MP11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 750 0 1 {name=l105 lab=x1}
C {lab_pin.sym} 860 720 0 0 {name=l106 lab=f1}
C {lab_pin.sym} 900 690 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 900 720 0 1 {name=l108 lab=vdd}
T {outweighs the tail until f rises} 820 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 720 0 0 {name=MP12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 750 0 1 {name=l109 lab=x2}
C {lab_pin.sym} 1080 720 0 0 {name=l110 lab=f2}
C {lab_pin.sym} 1120 690 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1120 720 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 720 0 0 {name=MP13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 750 0 1 {name=l113 lab=x1}
C {lab_pin.sym} 1300 720 0 0 {name=l114 lab=x2}
C {lab_pin.sym} 1340 690 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1340 720 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 720 0 0 {name=MP14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 750 0 1 {name=l117 lab=x2}
C {lab_pin.sym} 1520 720 0 0 {name=l118 lab=x1}
C {lab_pin.sym} 1560 690 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1560 720 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MN11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l121 lab=x1}
C {lab_pin.sym} -20 960 0 0 {name=l122 lab=x2}
C {lab_pin.sym} 20 990 0 1 {name=l123 lab=tl}
C {lab_pin.sym} 20 960 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 960 0 0 {name=MN12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 930 0 1 {name=l125 lab=x2}
C {lab_pin.sym} 200 960 0 0 {name=l126 lab=x1}
C {lab_pin.sym} 240 990 0 1 {name=l127 lab=tl}
C {lab_pin.sym} 240 960 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 960 0 0 {name=MN13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 930 0 1 {name=l129 lab=tl}
C {lab_pin.sym} 420 960 0 0 {name=l130 lab=stbd}
C {lab_pin.sym} 460 990 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 460 960 0 1 {name=l132 lab=vss}
T {second stage tail, one gate after the first} 380 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 960 0 0 {name=MP23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 990 0 1 {name=l133 lab=s}
C {lab_pin.sym} 640 960 0 0 {name=l134 lab=x1}
C {lab_pin.sym} 680 930 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 680 960 0 1 {name=l136 lab=vdd}
T {equal loads on x1 x2 whatever the stored state} 600 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 960 0 0 {name=MN23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 930 0 1 {name=l137 lab=s}
C {lab_pin.sym} 860 960 0 0 {name=l138 lab=x1}
C {lab_pin.sym} 900 990 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 900 960 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 960 0 0 {name=MP24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 990 0 1 {name=l141 lab=r}
C {lab_pin.sym} 1080 960 0 0 {name=l142 lab=x2}
C {lab_pin.sym} 1120 930 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 1120 960 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 960 0 0 {name=MN24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 930 0 1 {name=l145 lab=r}
C {lab_pin.sym} 1300 960 0 0 {name=l146 lab=x2}
C {lab_pin.sym} 1340 990 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1340 960 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 960 0 0 {name=MP17a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 990 0 1 {name=l149 lab=x17}
C {lab_pin.sym} 1520 960 0 0 {name=l150 lab=r}
C {lab_pin.sym} 1560 930 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 1560 960 0 1 {name=l152 lab=vdd}
T {sr latch} 1480 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MP17b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l153 lab=d}
C {lab_pin.sym} -20 1200 0 0 {name=l154 lab=qb}
C {lab_pin.sym} 20 1170 0 1 {name=l155 lab=x17}
C {lab_pin.sym} 20 1200 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1200 0 0 {name=MN17a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1170 0 1 {name=l157 lab=d}
C {lab_pin.sym} 200 1200 0 0 {name=l158 lab=r}
C {lab_pin.sym} 240 1230 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 240 1200 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1200 0 0 {name=MN17b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1170 0 1 {name=l161 lab=d}
C {lab_pin.sym} 420 1200 0 0 {name=l162 lab=qb}
C {lab_pin.sym} 460 1230 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 460 1200 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1200 0 0 {name=MP18a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 1230 0 1 {name=l165 lab=x18}
C {lab_pin.sym} 640 1200 0 0 {name=l166 lab=s}
C {lab_pin.sym} 680 1170 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 680 1200 0 1 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1200 0 0 {name=MP18b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1230 0 1 {name=l169 lab=qb}
C {lab_pin.sym} 860 1200 0 0 {name=l170 lab=d}
C {lab_pin.sym} 900 1170 0 1 {name=l171 lab=x18}
C {lab_pin.sym} 900 1200 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1200 0 0 {name=MN18a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1170 0 1 {name=l173 lab=qb}
C {lab_pin.sym} 1080 1200 0 0 {name=l174 lab=s}
C {lab_pin.sym} 1120 1230 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 1120 1200 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1200 0 0 {name=MN18b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 1170 0 1 {name=l177 lab=qb}
C {lab_pin.sym} 1300 1200 0 0 {name=l178 lab=d}
C {lab_pin.sym} 1340 1230 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 1340 1200 0 1 {name=l180 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 220 1440 0 0 {name=C1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 220 1410 0 1 {name=l189 lab=d}
C {lab_pin.sym} 220 1470 0 1 {name=l190 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1440 0 0 {name=MN40 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1410 0 1 {name=l200 lab=tp}
C {lab_pin.sym} 420 1440 0 0 {name=l201 lab=ph1}
C {lab_pin.sym} 460 1470 0 1 {name=l202 lab=sp}
C {lab_pin.sym} 460 1440 0 1 {name=l203 lab=vss}
T {threshold line: own tap while holding, centre tap while tracking, 1.5 um to settle before the strobe at ss_cold} 380 1500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1440 0 0 {name=MN41 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1410 0 1 {name=l204 lab=tc}
C {lab_pin.sym} 640 1440 0 0 {name=l205 lab=ph2}
C {lab_pin.sym} 680 1470 0 1 {name=l206 lab=sp}
C {lab_pin.sym} 680 1440 0 1 {name=l207 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 880 1440 0 0 {name=C2 model=cap_cmim w=2.4u l=2.4u m=1 spiceprefix=X}
C {lab_pin.sym} 880 1410 0 1 {name=l208 lab=ua}
C {lab_pin.sym} 880 1470 0 1 {name=l209 lab=la}
T {offset storage: about 9 ff, settles through 60 kohm within the track phase} 820 1500 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1100 1440 0 0 {name=C3 model=cap_cmim w=2.4u l=2.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 1410 0 1 {name=l210 lab=ub}
C {lab_pin.sym} 1100 1470 0 1 {name=l211 lab=lb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1440 0 0 {name=MN42 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 1410 0 1 {name=l212 lab=la}
C {lab_pin.sym} 1300 1440 0 0 {name=l213 lab=ph2}
C {lab_pin.sym} 1340 1470 0 1 {name=l214 lab=vcm}
C {lab_pin.sym} 1340 1440 0 1 {name=l215 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1440 0 0 {name=MN43 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 1410 0 1 {name=l216 lab=lb}
C {lab_pin.sym} 1520 1440 0 0 {name=l217 lab=ph2}
C {lab_pin.sym} 1560 1470 0 1 {name=l218 lab=vcm}
C {lab_pin.sym} 1560 1440 0 1 {name=l219 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1680 0 0 {name=MN44 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1650 0 1 {name=l220 lab=oa}
C {lab_pin.sym} -20 1680 0 0 {name=l221 lab=s}
C {lab_pin.sym} 20 1710 0 1 {name=l222 lab=ob}
C {lab_pin.sym} 20 1680 0 1 {name=l223 lab=vss}
T {first stage shorted once the latch has decided, so it starts the track phase near balance} -60 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1680 0 0 {name=MN45 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1650 0 1 {name=l224 lab=oa}
C {lab_pin.sym} 200 1680 0 0 {name=l225 lab=r}
C {lab_pin.sym} 240 1710 0 1 {name=l226 lab=ob}
C {lab_pin.sym} 240 1680 0 1 {name=l227 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 440 1680 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 440 1650 0 1 {name=l228 lab=sp}
C {lab_pin.sym} 440 1710 0 1 {name=l229 lab=vss}
T {wire estimate: the line runs to comparator 6 - j} 380 1740 0 0 0.15 0.15 {}

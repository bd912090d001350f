v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=d}
C {ipin.sym} -300 -380 0 0 {name=p2 lab=ckr}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=ckrb}
C {iopin.sym} -300 -340 0 0 {name=p4 lab=vrefp}
C {iopin.sym} -300 -320 0 0 {name=p5 lab=vrefn}
C {iopin.sym} -300 -300 0 0 {name=p6 lab=outp}
C {iopin.sym} -300 -280 0 0 {name=p7 lab=outn}
C {opin.sym} -300 -260 0 0 {name=p8 lab=q}
C {iopin.sym} -300 -240 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 -220 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=x1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=d}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {clocked inverter, open while ckr is low, as strong as the comparator output} -60 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 0 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 30 0 1 {name=l5 lab=s1}
C {lab_pin.sym} 200 0 0 0 {name=l6 lab=ckr}
C {lab_pin.sym} 240 -30 0 1 {name=l7 lab=x1}
C {lab_pin.sym} 240 0 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 0 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -30 0 1 {name=l9 lab=s1}
C {lab_pin.sym} 420 0 0 0 {name=l10 lab=ckrb}
C {lab_pin.sym} 460 30 0 1 {name=l11 lab=x2}
C {lab_pin.sym} 460 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 0 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -30 0 1 {name=l13 lab=x2}
C {lab_pin.sym} 640 0 0 0 {name=l14 lab=d}
C {lab_pin.sym} 680 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 680 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 0 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 30 0 1 {name=l17 lab=s2}
C {lab_pin.sym} 860 0 0 0 {name=l18 lab=s1}
C {lab_pin.sym} 900 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 900 0 0 1 {name=l20 lab=vdd}
T {minimum inverter, light load on s1} 820 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l21 lab=s2}
C {lab_pin.sym} 1080 0 0 0 {name=l22 lab=s1}
C {lab_pin.sym} 1120 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1120 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 0 0 0 {name=MP4 l=0.5u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 30 0 1 {name=l25 lab=s1}
C {lab_pin.sym} 1300 0 0 0 {name=l26 lab=s2}
C {lab_pin.sym} 1340 -30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1340 0 0 1 {name=l28 lab=vdd}
T {weak unclocked keeper, at 0.5 um it slowed the off edge by 150 ps at ss_cold} 1260 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 0 0 0 {name=MN4 l=0.5u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 1 {name=l29 lab=s1}
C {lab_pin.sym} 1520 0 0 0 {name=l30 lab=s2}
C {lab_pin.sym} 1560 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1560 0 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MP11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l33 lab=gp}
C {lab_pin.sym} -20 240 0 0 {name=l34 lab=s2}
C {lab_pin.sym} 20 210 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 240 0 1 {name=l36 lab=vdd}
T {p side driver, low when q is high} -60 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 240 0 0 {name=MN11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 210 0 1 {name=l37 lab=gp}
C {lab_pin.sym} 200 240 0 0 {name=l38 lab=s2}
C {lab_pin.sym} 240 270 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 240 240 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 240 0 0 {name=MP12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 270 0 1 {name=l41 lab=gn}
C {lab_pin.sym} 420 240 0 0 {name=l42 lab=s1}
C {lab_pin.sym} 460 210 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 460 240 0 1 {name=l44 lab=vdd}
T {n side driver, high when q is high} 380 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 240 0 0 {name=MN12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 210 0 1 {name=l45 lab=gn}
C {lab_pin.sym} 640 240 0 0 {name=l46 lab=s1}
C {lab_pin.sym} 680 270 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 680 240 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 240 0 0 {name=MP13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 270 0 1 {name=l49 lab=q}
C {lab_pin.sym} 860 240 0 0 {name=l50 lab=s1}
C {lab_pin.sym} 900 210 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 900 240 0 1 {name=l52 lab=vdd}
T {code out to the direct path} 820 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 240 0 0 {name=MN13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 210 0 1 {name=l53 lab=q}
C {lab_pin.sym} 1080 240 0 0 {name=l54 lab=s1}
C {lab_pin.sym} 1120 270 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1120 240 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MP14 l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l57 lab=np}
C {lab_pin.sym} -20 480 0 0 {name=l58 lab=gp}
C {lab_pin.sym} 20 450 0 1 {name=l59 lab=vrefp}
C {lab_pin.sym} 20 480 0 1 {name=l60 lab=vdd}
T {265 ohm at ss_cold, vsg 0.8 v} -60 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 480 0 0 {name=MN14 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 450 0 1 {name=l61 lab=np}
C {lab_pin.sym} 200 480 0 0 {name=l62 lab=gp}
C {lab_pin.sym} 240 510 0 1 {name=l63 lab=vrefn}
C {lab_pin.sym} 240 480 0 1 {name=l64 lab=vss}
T {below 240 ohm at ss corners} 160 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 480 0 0 {name=MP15 l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 510 0 1 {name=l65 lab=nn}
C {lab_pin.sym} 420 480 0 0 {name=l66 lab=gn}
C {lab_pin.sym} 460 450 0 1 {name=l67 lab=vrefp}
C {lab_pin.sym} 460 480 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 480 0 0 {name=MN15 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 450 0 1 {name=l69 lab=nn}
C {lab_pin.sym} 640 480 0 0 {name=l70 lab=gn}
C {lab_pin.sym} 680 510 0 1 {name=l71 lab=vrefn}
C {lab_pin.sym} 680 480 0 1 {name=l72 lab=vss}
C {sg13g2_pr/rppd.sym} 0 720 0 0 {name=RP1 w=1.4u l=94.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 690 0 1 {name=l101 lab=np}
C {lab_pin.sym} 0 750 0 1 {name=l102 lab=rp1}
C {sg13g2_pr/rppd.sym} 220 720 0 0 {name=RP2 w=1.4u l=94.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 690 0 1 {name=l103 lab=rp1}
C {lab_pin.sym} 220 750 0 1 {name=l104 lab=rp2}
C {sg13g2_pr/rppd.sym} 440 720 0 0 {name=RP3 w=1.4u l=94.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 690 0 1 {name=l105 lab=rp2}
C {lab_pin.sym} 440 750 0 1 {name=l106 lab=rp3}
C {sg13g2_pr/rppd.sym} 660 720 0 0 {name=RP4 w=1.4u l=94.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 690 0 1 {name=l107 lab=rp3}
C {lab_pin.sym} 660 750 0 1 {name=l108 lab=outp}
T {70 kohm unit in four pieces of 94.8 um, 0.8 um shorter in all for the three extra pairs of heads. 0.075 % sigma} -60 780 0 0 0.15 0.15 {}
T {the kit lumps each piece's body capacitance at its ends, so the pieces give the current its distributed delay} -60 800 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1100 720 0 0 {name=RN1 w=1.4u l=94.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 690 0 1 {name=l121 lab=nn}
C {lab_pin.sym} 1100 750 0 1 {name=l122 lab=rn1}
C {sg13g2_pr/rppd.sym} 1320 720 0 0 {name=RN2 w=1.4u l=94.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 690 0 1 {name=l123 lab=rn1}
C {lab_pin.sym} 1320 750 0 1 {name=l124 lab=rn2}
C {sg13g2_pr/rppd.sym} 1540 720 0 0 {name=RN3 w=1.4u l=94.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1540 690 0 1 {name=l125 lab=rn2}
C {lab_pin.sym} 1540 750 0 1 {name=l126 lab=rn3}
C {sg13g2_pr/rppd.sym} 1760 720 0 0 {name=RN4 w=1.4u l=94.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 690 0 1 {name=l127 lab=rn3}
C {lab_pin.sym} 1760 750 0 1 {name=l128 lab=outn}
T {70 kohm unit, as the p side} 1040 780 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1320 480 0 0 {name=C1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1320 450 0 1 {name=l77 lab=q}
C {lab_pin.sym} 1320 510 0 1 {name=l78 lab=vss}
T {code line to the summer} 1260 540 0 0 0.15 0.15 {}
T {q high: outp at vrefp, outn at vrefn (current into outp)} -300 -600 0 0 0.25 0.25 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -380 0 0 {name=p2 lab=inn}
C {opin.sym} -300 -360 0 0 {name=p3 lab=outp}
C {opin.sym} -300 -340 0 0 {name=p4 lab=outn}
C {ipin.sym} -300 -320 0 0 {name=p5 lab=vcm}
C {ipin.sym} -300 -300 0 0 {name=p6 lab=ph1}
C {ipin.sym} -300 -280 0 0 {name=p7 lab=ph2}
C {ipin.sym} -300 -260 0 0 {name=p8 lab=vbn}
C {ipin.sym} -300 -240 0 0 {name=p9 lab=vbp}
C {ipin.sym} -300 -220 0 0 {name=p10 lab=vbnc}
C {ipin.sym} -300 -200 0 0 {name=p11 lab=vbpc}
C {iopin.sym} -300 -180 0 0 {name=p12 lab=vdd}
C {iopin.sym} -300 -160 0 0 {name=p13 lab=vss}
N 20 30 20 130 {lab=rs}
N 20 190 20 290 {lab=bt}
N 20 350 20 450 {lab=cz}
N 360 30 360 130 {lab=tail}
N 360 190 360 290 {lab=xa}
N 360 350 360 450 {lab=ya}
N 1040 30 1040 130 {lab=pn}
N 1040 190 1040 290 {lab=gp}
N 1040 350 1040 450 {lab=f1}
N 1720 30 1720 130 {lab=pp}
N 1720 190 1720 290 {lab=gn}
N 1720 350 1720 450 {lab=f2}
N 2060 190 2060 290 {lab=xb}
N 2060 350 2060 450 {lab=yb}
N 2380 30 2380 130 {lab=zp}
N 2740 30 2740 450 {lab=outp}
N 3060 30 3060 130 {lab=zn}
N 3420 30 3420 450 {lab=outn}
N 20 930 20 1030 {lab=ct}
N 360 1090 360 1190 {lab=cn}
N 360 1250 360 1350 {lab=cy}
N 700 930 700 1030 {lab=vpr}
N 2060 930 2060 1030 {lab=outp}
N 3080 930 3080 1030 {lab=outn}
N 4160 930 4160 1030 {lab=st}
N 3780 1060 3780 1000 {lab=cd}
N 3780 1000 3820 1000 {lab=cd}
N 3820 1000 3820 1030 {lab=cd}
N 3820 1000 4120 1000 {lab=cd}
N 4120 1000 4120 1060 {lab=cd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MB2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=bt}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=rs}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {tail reference, 10 uA} 60 -50 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=MRP l=0.3u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 160 0 0 {name=l5 lab=vcm}
C {lab_pin.sym} 20 190 0 1 {name=l6 lab=bt}
C {lab_pin.sym} 20 160 0 1 {name=l7 lab=rs}
T {pair replica, gives mb2 the vsd of the tail} 60 110 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 0 0 0 {name=MT l=0.5u w=64u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -30 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l9 lab=bt}
C {lab_pin.sym} 360 30 0 1 {name=l10 lab=tail}
C {lab_pin.sym} 360 0 0 1 {name=l11 lab=vdd}
T {tail, 8x the reference, 80 uA} 400 -50 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 160 0 0 {name=M1A l=0.3u w=24u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 160 0 0 {name=l12 lab=inp}
C {lab_pin.sym} 360 190 0 1 {name=l13 lab=xa}
C {lab_pin.sym} 360 160 0 1 {name=l14 lab=tail}
T {input pair quarter, 20 uA, weak inversion} 400 110 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 160 0 0 {name=M1B l=0.3u w=24u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 130 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 660 160 0 0 {name=l16 lab=inp}
C {lab_pin.sym} 700 190 0 1 {name=l17 lab=f1}
C {lab_pin.sym} 700 160 0 1 {name=l18 lab=tail}
T {input pair quarter} 740 110 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 160 0 0 {name=M2A l=0.3u w=24u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 130 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 2020 160 0 0 {name=l20 lab=inn}
C {lab_pin.sym} 2060 190 0 1 {name=l21 lab=xb}
C {lab_pin.sym} 2060 160 0 1 {name=l22 lab=tail}
T {input pair quarter} 2100 110 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 160 0 0 {name=M2B l=0.3u w=24u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 130 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 1340 160 0 0 {name=l24 lab=inn}
C {lab_pin.sym} 1380 190 0 1 {name=l25 lab=f2}
C {lab_pin.sym} 1380 160 0 1 {name=l26 lab=tail}
T {input pair quarter} 1420 110 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 480 0 0 {name=M3A l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 480 0 0 {name=l27 lab=xa}
C {lab_pin.sym} 360 510 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 360 480 0 1 {name=l29 lab=vss}
T {mirror input} 400 430 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 320 0 0 {name=MX3 l=0.8u w=9.6u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 320 0 0 {name=l30 lab=vbnc}
C {lab_pin.sym} 360 350 0 1 {name=l31 lab=ya}
C {lab_pin.sym} 360 320 0 1 {name=l32 lab=vss}
T {diode cascode sets the mirror vds to the fold} 400 270 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 480 0 0 {name=M3B l=0.5u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 480 0 0 {name=l33 lab=xa}
C {lab_pin.sym} 1720 510 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1720 480 0 1 {name=l35 lab=vss}
T {mirror output, 2x, recycles into the far fold} 1760 430 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 480 0 0 {name=M4A l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 480 0 0 {name=l36 lab=xb}
C {lab_pin.sym} 2060 510 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 2060 480 0 1 {name=l38 lab=vss}
T {mirror input} 2100 430 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 320 0 0 {name=MX4 l=0.8u w=9.6u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 320 0 0 {name=l39 lab=vbnc}
C {lab_pin.sym} 2060 350 0 1 {name=l40 lab=yb}
C {lab_pin.sym} 2060 320 0 1 {name=l41 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 480 0 0 {name=M4B l=0.5u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 480 0 0 {name=l42 lab=xb}
C {lab_pin.sym} 1040 510 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1040 480 0 1 {name=l44 lab=vss}
T {mirror output, 2x} 1080 430 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 320 0 0 {name=MC1 l=0.8u w=9.6u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 320 0 0 {name=l45 lab=vbnc}
C {lab_pin.sym} 1040 350 0 1 {name=l46 lab=f1}
C {lab_pin.sym} 1040 320 0 1 {name=l47 lab=vss}
T {nmos cascode, 0.8 um for gain at ss_hot} 1080 270 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 320 0 0 {name=MC2 l=0.8u w=9.6u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 320 0 0 {name=l48 lab=vbnc}
C {lab_pin.sym} 1720 350 0 1 {name=l49 lab=f2}
C {lab_pin.sym} 1720 320 0 1 {name=l50 lab=vss}
T {nmos cascode} 1760 270 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 0 0 0 {name=ML1 l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1000 0 0 0 {name=l52 lab=vbp}
C {lab_pin.sym} 1040 30 0 1 {name=l53 lab=pn}
C {lab_pin.sym} 1040 0 0 1 {name=l54 lab=vdd}
T {load, 72.5 uA at the unit density} 1080 -50 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=ML2 l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1680 0 0 0 {name=l56 lab=vbp}
C {lab_pin.sym} 1720 30 0 1 {name=l57 lab=pp}
C {lab_pin.sym} 1720 0 0 1 {name=l58 lab=vdd}
T {load} 1760 -50 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 160 0 0 {name=MP1 l=0.5u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 160 0 0 {name=l59 lab=vbpc}
C {lab_pin.sym} 1040 190 0 1 {name=l60 lab=gp}
C {lab_pin.sym} 1040 160 0 1 {name=l61 lab=vdd}
T {pmos cascode, high-impedance first-stage output} 1080 110 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 160 0 0 {name=MP2 l=0.5u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 160 0 0 {name=l62 lab=vbpc}
C {lab_pin.sym} 1720 190 0 1 {name=l63 lab=gn}
C {lab_pin.sym} 1720 160 0 1 {name=l64 lab=vdd}
T {pmos cascode} 1760 110 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 480 0 0 {name=MO1 l=0.3u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2700 480 0 0 {name=l65 lab=gp}
C {lab_pin.sym} 2740 510 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 2740 480 0 1 {name=l67 lab=vss}
T {output device, wide and short for gm, sets the second pole} 2780 430 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 480 0 0 {name=MO2 l=0.3u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 480 0 0 {name=l68 lab=gn}
C {lab_pin.sym} 3420 510 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 3420 480 0 1 {name=l70 lab=vss}
T {output device} 3460 430 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 0 0 0 {name=MLO1 l=1u w=30u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 -30 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 2700 0 0 0 {name=l72 lab=vbp}
C {lab_pin.sym} 2740 30 0 1 {name=l73 lab=outp}
C {lab_pin.sym} 2740 0 0 1 {name=l74 lab=vdd}
T {output load, 2.5x ml1, 50 uA, long to track the unit mirror} 2780 -50 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 0 0 0 {name=MLO2 l=1u w=30u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -30 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 3380 0 0 0 {name=l76 lab=vbp}
C {lab_pin.sym} 3420 30 0 1 {name=l77 lab=outn}
C {lab_pin.sym} 3420 0 0 1 {name=l78 lab=vdd}
T {output load} 3460 -50 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MCT l=2u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l80 lab=vbp}
C {lab_pin.sym} 20 930 0 1 {name=l81 lab=ct}
C {lab_pin.sym} 20 900 0 1 {name=l82 lab=vdd}
T {cm error pair tail, 20 uA} 60 850 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1060 0 0 {name=MCS l=0.5u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1060 0 0 {name=l83 lab=vcm}
C {lab_pin.sym} 20 1090 0 1 {name=l84 lab=cd}
C {lab_pin.sym} 20 1060 0 1 {name=l85 lab=ct}
T {cm error pair, reference side} 60 1010 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 1060 0 0 {name=MCR l=0.5u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 1030 0 1 {name=l86 lab=ct}
C {lab_pin.sym} 320 1060 0 0 {name=l87 lab=cms}
C {lab_pin.sym} 360 1090 0 1 {name=l88 lab=cn}
C {lab_pin.sym} 360 1060 0 1 {name=l89 lab=ct}
T {cm error pair, sense side; the inverting output stage swaps the inputs} 400 1010 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1380 0 0 {name=MCN1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1380 0 0 {name=l90 lab=cn}
C {lab_pin.sym} 360 1410 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 360 1380 0 1 {name=l92 lab=vss}
T {diode, vds set by mcx1} 400 1330 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1220 0 0 {name=MCX1 l=0.8u w=4.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1220 0 0 {name=l93 lab=vbnc}
C {lab_pin.sym} 360 1250 0 1 {name=l94 lab=cy}
C {lab_pin.sym} 360 1220 0 1 {name=l95 lab=vss}
T {diode cascode} 400 1170 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MCN2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 480 0 0 {name=l96 lab=cn}
C {lab_pin.sym} 20 510 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 20 480 0 1 {name=l98 lab=vss}
T {sinks the tail reference current} 60 430 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MCX2 l=0.8u w=4.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 320 0 0 {name=l99 lab=vbnc}
C {lab_pin.sym} 20 350 0 1 {name=l100 lab=cz}
C {lab_pin.sym} 20 320 0 1 {name=l101 lab=vss}
T {cascode, keeps mcn2 off the supply} 60 270 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 2380 0 0 0 {name=RZ1 w=1u l=9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2380 -30 0 1 {name=l102 lab=gp}
C {lab_pin.sym} 2380 30 0 1 {name=l103 lab=zp}
T {nulling resistor, puts the zero on the second pole} 2440 -50 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 3060 0 0 0 {name=RZ2 w=1u l=9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3060 -30 0 1 {name=l104 lab=gn}
C {lab_pin.sym} 3060 30 0 1 {name=l105 lab=zn}
T {nulling resistor} 3120 -50 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 2380 160 0 0 {name=CM1 model=cap_cmim w=24u l=24u m=1 spiceprefix=X}
C {lab_pin.sym} 2380 190 0 1 {name=l106 lab=outp}
T {miller capacitor, 0.85 pF, for the slow-mode loop} 2440 110 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 3060 160 0 0 {name=CM2 model=cap_cmim w=24u l=24u m=1 spiceprefix=X}
C {lab_pin.sym} 3060 190 0 1 {name=l107 lab=outn}
T {miller capacitor} 3120 110 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1020 900 0 0 {name=CC1 model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1020 870 0 1 {name=l108 lab=outp}
C {lab_pin.sym} 1020 930 0 1 {name=l109 lab=cms}
T {cm sense} 1080 850 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1020 1060 0 0 {name=CC2 model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1020 1030 0 1 {name=l110 lab=outn}
C {lab_pin.sym} 1020 1090 0 1 {name=l111 lab=cms}
T {cm sense} 1080 1010 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1360 900 0 0 {name=CS1 model=cap_cmim w=1.8u l=1.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1360 870 0 1 {name=l112 lab=ap}
C {lab_pin.sym} 1360 930 0 1 {name=l113 lab=bp}
T {switched cap, reset to vcm in ph1} 1420 850 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1360 1060 0 0 {name=CS2 model=cap_cmim w=1.8u l=1.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1360 1030 0 1 {name=l114 lab=an}
C {lab_pin.sym} 1360 1090 0 1 {name=l115 lab=bn}
T {switched cap} 1420 1010 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 900 0 0 {name=MSR1A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 870 0 1 {name=l116 lab=ap}
C {lab_pin.sym} 1680 900 0 0 {name=l117 lab=ph1}
C {lab_pin.sym} 1720 930 0 1 {name=l118 lab=vcm}
C {lab_pin.sym} 1720 900 0 1 {name=l119 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1060 0 0 {name=MSR1B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1030 0 1 {name=l120 lab=bp}
C {lab_pin.sym} 1680 1060 0 0 {name=l121 lab=ph1}
C {lab_pin.sym} 1720 1090 0 1 {name=l122 lab=vcm}
C {lab_pin.sym} 1720 1060 0 1 {name=l123 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 900 0 0 {name=MSO1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 870 0 1 {name=l124 lab=ap}
C {lab_pin.sym} 2020 900 0 0 {name=l125 lab=ph2}
C {lab_pin.sym} 2060 930 0 1 {name=l126 lab=outp}
C {lab_pin.sym} 2060 900 0 1 {name=l127 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 1060 0 0 {name=MSO1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1060 0 0 {name=l128 lab=ph1}
C {lab_pin.sym} 2060 1090 0 1 {name=l129 lab=ap}
C {lab_pin.sym} 2060 1060 0 1 {name=l130 lab=vdd}
T {on while ph1 is low, small since its charge pulls the cm down} 2100 1010 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 900 0 0 {name=MSS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 870 0 1 {name=l131 lab=bp}
C {lab_pin.sym} 2360 900 0 0 {name=l132 lab=ph2}
C {lab_pin.sym} 2400 930 0 1 {name=l133 lab=cms}
C {lab_pin.sym} 2400 900 0 1 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 1060 0 0 {name=MPR1 l=80u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 1030 0 1 {name=l135 lab=outp}
C {lab_pin.sym} 2360 1060 0 0 {name=l136 lab=vpr}
C {lab_pin.sym} 2400 1090 0 1 {name=l137 lab=cms}
C {lab_pin.sym} 2400 1060 0 1 {name=l138 lab=vss}
T {pseudo-resistor near 1 gohm, sets cms at dc only} 2440 1010 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 900 0 0 {name=MSR2A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 870 0 1 {name=l139 lab=an}
C {lab_pin.sym} 2700 900 0 0 {name=l140 lab=ph1}
C {lab_pin.sym} 2740 930 0 1 {name=l141 lab=vcm}
C {lab_pin.sym} 2740 900 0 1 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 1060 0 0 {name=MSR2B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 1030 0 1 {name=l143 lab=bn}
C {lab_pin.sym} 2700 1060 0 0 {name=l144 lab=ph1}
C {lab_pin.sym} 2740 1090 0 1 {name=l145 lab=vcm}
C {lab_pin.sym} 2740 1060 0 1 {name=l146 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3060 900 0 0 {name=MSO2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 870 0 1 {name=l147 lab=an}
C {lab_pin.sym} 3040 900 0 0 {name=l148 lab=ph2}
C {lab_pin.sym} 3080 930 0 1 {name=l149 lab=outn}
C {lab_pin.sym} 3080 900 0 1 {name=l150 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3060 1060 0 0 {name=MSO2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3040 1060 0 0 {name=l151 lab=ph1}
C {lab_pin.sym} 3080 1090 0 1 {name=l152 lab=an}
C {lab_pin.sym} 3080 1060 0 1 {name=l153 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 900 0 0 {name=MSS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 870 0 1 {name=l154 lab=bn}
C {lab_pin.sym} 3380 900 0 0 {name=l155 lab=ph2}
C {lab_pin.sym} 3420 930 0 1 {name=l156 lab=cms}
C {lab_pin.sym} 3420 900 0 1 {name=l157 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 1060 0 0 {name=MPR2 l=80u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 1030 0 1 {name=l158 lab=outn}
C {lab_pin.sym} 3380 1060 0 0 {name=l159 lab=vpr}
C {lab_pin.sym} 3420 1090 0 1 {name=l160 lab=cms}
C {lab_pin.sym} 3420 1060 0 1 {name=l161 lab=vss}
T {pseudo-resistor} 3460 1010 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 900 0 0 {name=MQ1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 870 0 1 {name=l162 lab=vdd}
C {lab_pin.sym} 660 900 0 0 {name=l163 lab=vbp}
C {lab_pin.sym} 700 930 0 1 {name=l164 lab=vpr}
C {lab_pin.sym} 700 900 0 1 {name=l165 lab=vdd}
T {about 20 nA for the pseudo-resistor gate} 740 850 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1060 0 0 {name=MQ2 l=10u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1060 0 0 {name=l166 lab=vpr}
C {lab_pin.sym} 700 1090 0 1 {name=l167 lab=vcm}
C {lab_pin.sym} 700 1060 0 1 {name=l168 lab=vss}
T {replica at vcm, long like mpr} 740 1010 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 0 1900 0 0 {name=CWI1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 1870 0 1 {name=l169 lab=f1}
C {lab_pin.sym} 0 1930 0 1 {name=l170 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 1900 0 0 {name=CWI2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 200 1870 0 1 {name=l171 lab=f2}
C {lab_pin.sym} 200 1930 0 1 {name=l172 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 1900 0 0 {name=CWI3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 400 1870 0 1 {name=l173 lab=xa}
C {lab_pin.sym} 400 1930 0 1 {name=l174 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1900 0 0 {name=CWI4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 1870 0 1 {name=l175 lab=xb}
C {lab_pin.sym} 600 1930 0 1 {name=l176 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1900 0 0 {name=CWI5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 800 1870 0 1 {name=l177 lab=tail}
C {lab_pin.sym} 800 1930 0 1 {name=l178 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 1900 0 0 {name=CWI6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 1870 0 1 {name=l179 lab=bt}
C {lab_pin.sym} 1000 1930 0 1 {name=l180 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1900 0 0 {name=CWG1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 1870 0 1 {name=l181 lab=gp}
C {lab_pin.sym} 1200 1930 0 1 {name=l182 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 1900 0 0 {name=CWG2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1400 1870 0 1 {name=l183 lab=gn}
C {lab_pin.sym} 1400 1930 0 1 {name=l184 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 1900 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 1870 0 1 {name=l185 lab=outp}
C {lab_pin.sym} 1600 1930 0 1 {name=l186 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 1900 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1800 1870 0 1 {name=l187 lab=outn}
C {lab_pin.sym} 1800 1930 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 1060 0 0 {name=MSD l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 1030 0 1 {name=l300 lab=cd}
C {lab_pin.sym} 3820 1090 0 1 {name=l302 lab=vss}
C {lab_pin.sym} 3820 1060 0 1 {name=l303 lab=vss}
T {diode for the reference-side current} 3860 1010 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4140 1060 0 0 {name=MSM l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4160 1030 0 1 {name=l304 lab=st}
C {lab_pin.sym} 4160 1090 0 1 {name=l306 lab=vss}
C {lab_pin.sym} 4160 1060 0 1 {name=l307 lab=vss}
T {2x, holds st low while the pair splits less than 1:7} 4200 1010 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4140 900 0 0 {name=MSP l=2u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4160 870 0 1 {name=l308 lab=vdd}
C {lab_pin.sym} 4120 900 0 0 {name=l309 lab=vbp}
C {lab_pin.sym} 4160 900 0 1 {name=l311 lab=vdd}
T {half a unit source, an eighth of the pair tail} 4200 850 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 480 0 0 {name=MSU1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 450 0 1 {name=l312 lab=gp}
C {lab_pin.sym} 2360 480 0 0 {name=l313 lab=st}
C {lab_pin.sym} 2400 510 0 1 {name=l314 lab=vss}
C {lab_pin.sym} 2400 480 0 1 {name=l315 lab=vss}
T {start-up: pulls gp down while the outputs sit low} 2440 430 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3060 480 0 0 {name=MSU2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 450 0 1 {name=l316 lab=gn}
C {lab_pin.sym} 3040 480 0 0 {name=l317 lab=st}
C {lab_pin.sym} 3080 510 0 1 {name=l318 lab=vss}
C {lab_pin.sym} 3080 480 0 1 {name=l319 lab=vss}
T {start-up} 3120 430 0 0 0.16 0.16 {}
T {start-up: sets st when the output common mode sits low} 3800 780 0 0 0.3 0.3 {}
T {first stage: recycling folded cascode} 300 -150 0 0 0.3 0.3 {}
T {second stage: common source, miller compensated} 2380 -150 0 0 0.3 0.3 {}
T {common-mode feedback: switched-capacitor sense, steers the tail reference} 0 780 0 0 0.3 0.3 {}
T {wire loads} 0 1820 0 0 0.3 0.3 {}

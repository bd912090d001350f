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
T {0.25 pF at code 6 (27 units), 21 + code units in fast mode, x4 in slow mode} 0 -520 0 0 0.3 0.3 {}
T {cmim plus (top plate) faces the switch side, so the larger bottom-plate load sits on the driven top net} 0 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=2.43u l=2.43u m=21 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=bot}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=top}
T {fixed part, 21 units} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C22 model=cap_cmim w=2.43u l=2.43u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l43 lab=f0}
C {lab_pin.sym} 800 30 0 0 {name=l44 lab=top}
T {bit 0, 1 unit} 860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 160 0 0 {name=C23 model=cap_cmim w=2.43u l=2.43u m=2 spiceprefix=X}
C {lab_pin.sym} 800 130 0 0 {name=l45 lab=f1}
C {lab_pin.sym} 800 190 0 0 {name=l46 lab=top}
T {bit 1, 2 units} 860 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 480 0 0 {name=C25 model=cap_cmim w=2.43u l=2.43u m=4 spiceprefix=X}
C {lab_pin.sym} 800 450 0 0 {name=l49 lab=f2}
C {lab_pin.sym} 800 510 0 0 {name=l50 lab=top}
T {bit 2, 4 units} 860 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1120 0 0 {name=C29 model=cap_cmim w=2.43u l=2.43u m=8 spiceprefix=X}
C {lab_pin.sym} 800 1090 0 0 {name=l57 lab=f3}
C {lab_pin.sym} 800 1150 0 0 {name=l58 lab=top}
T {bit 3, 8 units} 860 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C37 model=cap_cmim w=2.43u l=2.43u m=63 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l73 lab=sf}
C {lab_pin.sym} 1200 30 0 0 {name=l74 lab=top}
T {slow fixed part, 63 units} 1260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 0 0 0 {name=C100 model=cap_cmim w=2.43u l=2.43u m=3 spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 0 {name=l199 lab=s0}
C {lab_pin.sym} 2800 30 0 0 {name=l200 lab=top}
T {slow bit 0, 3 units} 2860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3200 0 0 0 {name=C103 model=cap_cmim w=2.43u l=2.43u m=6 spiceprefix=X}
C {lab_pin.sym} 3200 -30 0 0 {name=l205 lab=s1}
C {lab_pin.sym} 3200 30 0 0 {name=l206 lab=top}
T {slow bit 1, 6 units} 3260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 0 0 0 {name=C109 model=cap_cmim w=2.43u l=2.43u m=12 spiceprefix=X}
C {lab_pin.sym} 3600 -30 0 0 {name=l217 lab=s2}
C {lab_pin.sym} 3600 30 0 0 {name=l218 lab=top}
T {slow bit 2, 12 units} 3660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4000 0 0 0 {name=C121 model=cap_cmim w=2.43u l=2.43u m=24 spiceprefix=X}
C {lab_pin.sym} 4000 -30 0 0 {name=l241 lab=s3}
C {lab_pin.sym} 4000 30 0 0 {name=l242 lab=top}
T {slow bit 3, 24 units} 4060 -20 0 0 0.2 0.2 {}
T {switches: ron about 8.3 kohm um at ss_cold (vgs 0.68 v at 0.4 v), ron*c at most 0.4 % of t} 4840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 0 0 0 {name=MF0 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 -30 0 1 {name=l289 lab=f0}
C {lab_pin.sym} 4780 0 0 0 {name=l290 lab=gf0}
C {lab_pin.sym} 4820 30 0 1 {name=l291 lab=bot}
C {lab_pin.sym} 4820 0 0 1 {name=l292 lab=vss}
T {bit 0 fast: 8 um a unit, ron*c 50 ps at ss_cold} 4880 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 160 0 0 {name=MF1 l=0.13u w=3.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 130 0 1 {name=l293 lab=f1}
C {lab_pin.sym} 4780 160 0 0 {name=l294 lab=gf1}
C {lab_pin.sym} 4820 190 0 1 {name=l295 lab=bot}
C {lab_pin.sym} 4820 160 0 1 {name=l296 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 320 0 0 {name=MF2 l=0.13u w=6.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 290 0 1 {name=l297 lab=f2}
C {lab_pin.sym} 4780 320 0 0 {name=l298 lab=gf2}
C {lab_pin.sym} 4820 350 0 1 {name=l299 lab=bot}
C {lab_pin.sym} 4820 320 0 1 {name=l300 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 480 0 0 {name=MF3 l=0.13u w=12.8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 450 0 1 {name=l301 lab=f3}
C {lab_pin.sym} 4780 480 0 0 {name=l302 lab=gf3}
C {lab_pin.sym} 4820 510 0 1 {name=l303 lab=bot}
C {lab_pin.sym} 4820 480 0 1 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 640 0 0 {name=MSF l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 610 0 1 {name=l305 lab=sf}
C {lab_pin.sym} 4780 640 0 0 {name=l306 lab=gsf}
C {lab_pin.sym} 4820 670 0 1 {name=l307 lab=bot}
C {lab_pin.sym} 4820 640 0 1 {name=l308 lab=vss}
T {slow fixed: 2.9 pF, ron*c 200 ps of 50 ns at ss_cold} 4880 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 800 0 0 {name=MS0 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 770 0 1 {name=l309 lab=s0}
C {lab_pin.sym} 4780 800 0 0 {name=l310 lab=gs0}
C {lab_pin.sym} 4820 830 0 1 {name=l311 lab=bot}
C {lab_pin.sym} 4820 800 0 1 {name=l312 lab=vss}
T {slow bits: 6 um a fast unit, ron*c 200 ps} 4880 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 960 0 0 {name=MS1 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 930 0 1 {name=l313 lab=s1}
C {lab_pin.sym} 4780 960 0 0 {name=l314 lab=gs1}
C {lab_pin.sym} 4820 990 0 1 {name=l315 lab=bot}
C {lab_pin.sym} 4820 960 0 1 {name=l316 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 1120 0 0 {name=MS2 l=0.13u w=4.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 1090 0 1 {name=l317 lab=s2}
C {lab_pin.sym} 4780 1120 0 0 {name=l318 lab=gs2}
C {lab_pin.sym} 4820 1150 0 1 {name=l319 lab=bot}
C {lab_pin.sym} 4820 1120 0 1 {name=l320 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 1280 0 0 {name=MS3 l=0.13u w=9.6u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 2880 0 0 {name=MR l=0.13u w=3.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 2850 0 1 {name=l361 lab=top}
C {lab_pin.sym} 4780 2880 0 0 {name=l362 lab=rst}
C {lab_pin.sym} 4820 2910 0 1 {name=l363 lab=bot}
C {lab_pin.sym} 4820 2880 0 1 {name=l364 lab=vss}
T {reset: about 500 ohm at ss_cold, the full slow array settles within a quarter clock} 4880 2860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 6800 0 0 0 {name=CPT model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} 6800 -30 0 0 {name=l533 lab=top}
C {lab_pin.sym} 6800 30 0 0 {name=l534 lab=vss}
T {bottom plates and routing of the top net} 6860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 6800 160 0 0 {name=CPB model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 6800 130 0 0 {name=l535 lab=bot}
C {lab_pin.sym} 6800 190 0 0 {name=l536 lab=vss}
T {routing of the bottom net to the switches} 6860 140 0 0 0.2 0.2 {}

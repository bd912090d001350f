v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {second integrator input resistor R2 = 200 kohm, one a side} -200 -260 0 0 0.3 0.3 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=in}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=out}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1u l=97.01u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=in}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=n1}
C {sg13g2_pr/rppd.sym} 220 0 0 0 {name=R2 w=1u l=97.01u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 -30 0 1 {name=l3 lab=n1}
C {lab_pin.sym} 220 30 0 1 {name=l4 lab=n2}
C {sg13g2_pr/rppd.sym} 440 0 0 0 {name=R3 w=1u l=97.01u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=n2}
C {lab_pin.sym} 440 30 0 1 {name=l6 lab=n3}
C {sg13g2_pr/rppd.sym} 660 0 0 0 {name=R4 w=1u l=97.01u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 -30 0 1 {name=l7 lab=n3}
C {lab_pin.sym} 660 30 0 1 {name=l8 lab=n4}
C {sg13g2_pr/rppd.sym} 880 0 0 0 {name=R5 w=1u l=97.01u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 -30 0 1 {name=l9 lab=n4}
C {lab_pin.sym} 880 30 0 1 {name=l10 lab=n5}
C {sg13g2_pr/rppd.sym} 1100 0 0 0 {name=R6 w=1u l=97.01u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -30 0 1 {name=l11 lab=n5}
C {lab_pin.sym} 1100 30 0 1 {name=l12 lab=n6}
C {sg13g2_pr/rppd.sym} 1320 0 0 0 {name=R7 w=1u l=97.01u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 -30 0 1 {name=l13 lab=n6}
C {lab_pin.sym} 1320 30 0 1 {name=l14 lab=n7}
C {sg13g2_pr/rppd.sym} 1540 0 0 0 {name=R8 w=1u l=97.01u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1540 -30 0 1 {name=l15 lab=n7}
C {lab_pin.sym} 1540 30 0 1 {name=l16 lab=out}
T {1 um wide: 770 squares keep the area at 780 um2, mismatch is not critical here} 0 80 0 0 0.2 0.2 {}
T {eight pieces of 97.01 um, 1.9 um shorter in all for the extra heads. Its 3 ns of distributed delay is a quarter period in fast mode, so it gets the most pieces} 0 110 0 0 0.2 0.2 {}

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
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1u l=778u b=0 m=1 model=rppd body=vss spiceprefix=X}
T {1 um wide: 770 squares keep the area at 780 um2, mismatch is not critical here} 40 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=in}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=out}

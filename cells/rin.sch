v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input resistor R1 = 10 kohm, one a side} -200 -260 0 0 0.3 0.3 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=in}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=out}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=2u l=19.02u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=in}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=n1}
C {sg13g2_pr/rppd.sym} 220 0 0 0 {name=R2 w=2u l=19.02u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 -30 0 1 {name=l3 lab=n1}
C {lab_pin.sym} 220 30 0 1 {name=l4 lab=n2}
C {sg13g2_pr/rppd.sym} 440 0 0 0 {name=R3 w=2u l=19.02u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=n2}
C {lab_pin.sym} 440 30 0 1 {name=l6 lab=n3}
C {sg13g2_pr/rppd.sym} 660 0 0 0 {name=R4 w=2u l=19.02u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 -30 0 1 {name=l7 lab=n3}
C {lab_pin.sym} 660 30 0 1 {name=l8 lab=out}
T {2 um wide: 0.12 % sigma from 152 um2, 38 squares of 260 ohm} 0 80 0 0 0.2 0.2 {}
T {four pieces of 19.02 um, 0.82 um shorter in all for the extra heads, so the distributed delay is kept and r_m tracks r1 piece for piece} 0 110 0 0 0.2 0.2 {}

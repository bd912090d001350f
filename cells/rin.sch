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
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=2u l=76.9u b=0 m=1 model=rppd body=vss spiceprefix=X}
T {2 um wide: 0.12 % sigma from 154 um2, 38 squares of 260 ohm} 40 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=in}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=out}

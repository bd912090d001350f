.subckt quantizer inp inn x1p x1n x2p x2n q6 q5 q4 q3 q2 q1 q0 d6 d5 d4 d3 d2 d1 d0
+ vrefp vrefn vcm ph1 ph2 bp dh stbb stbd vbp vdd vss
xsummer inp inn x1p x1n x2p x2n q6 q5 q4 q3 q2 q1 q0 yp yn vrefp vrefn vcm ph1 ph2 bp dh vdd vss summer
xladder vrefp vrefn t6 t5 t4 t3 t2 t1 t0 vss ladder

* comparator j trips at (t_j - t_6-j), that is (2j - 6)/7 FS after the summer gain. Line s_j is
* switched by comparator j and carries t_j while holding and t3 while tracking.
xcmp0 yp yn t0 t3 s0 s6 ph1 ph2 vcm stbb stbd vbp d0 vdd vss comparator
xcmp1 yp yn t1 t3 s1 s5 ph1 ph2 vcm stbb stbd vbp d1 vdd vss comparator
xcmp2 yp yn t2 t3 s2 s4 ph1 ph2 vcm stbb stbd vbp d2 vdd vss comparator
xcmp3 yp yn t3 t3 s3 s3 ph1 ph2 vcm stbb stbd vbp d3 vdd vss comparator
xcmp4 yp yn t4 t3 s4 s2 ph1 ph2 vcm stbb stbd vbp d4 vdd vss comparator
xcmp5 yp yn t5 t3 s5 s1 ph1 ph2 vcm stbb stbd vbp d5 vdd vss comparator
xcmp6 yp yn t6 t3 s6 s0 ph1 ph2 vcm stbb stbd vbp d6 vdd vss comparator
.ends quantizer

.subckt dac d6 d5 d4 d3 d2 d1 d0 vgp vgn q6 q5 q4 q3 q2 q1 q0 vrefp vrefn ckr ckrb vdd vss
xunit0 d0 ckr ckrb vrefp vrefn vgp vgn q0 vdd vss dac_unit
xunit1 d1 ckr ckrb vrefp vrefn vgp vgn q1 vdd vss dac_unit
xunit2 d2 ckr ckrb vrefp vrefn vgp vgn q2 vdd vss dac_unit
xunit3 d3 ckr ckrb vrefp vrefn vgp vgn q3 vdd vss dac_unit
xunit4 d4 ckr ckrb vrefp vrefn vgp vgn q4 vdd vss dac_unit
xunit5 d5 ckr ckrb vrefp vrefn vgp vgn q5 vdd vss dac_unit
xunit6 d6 ckr ckrb vrefp vrefn vgp vgn q6 vdd vss dac_unit
.ends dac

* master replica integrator: r_m, window and comparator in master_rc, ota1, and the trim arrays
* less half a step, so that the truncating search centres the slaves

.subckt master clk gf3 gf2 gf1 gf0 tf3 tf2 tf1 tf0 gs3 gs2 gs1 gs0 ts3 ts2 ts1 ts0 gsf tsf
+ m_reset m_int m_cmp cmp ph1 ph2 vrefp vrefn vcm vbn vbp vbnc vbpc vdd vss
* the fast and slow fixed-unit gate lines pick the trim tap of the mode
xrc vgp vgn outp outn rst vrefp vrefn vcm clk m_reset m_int m_cmp cmp vbp tsf gsf vdd vss master_rc
xota vgp vgn outp outn vcm ph1 ph2 vbn vbp vbnc vbpc vdd vss ota1
* cross-coupled feedback, so outp - outn rises while vrefp drives vgp
xcp outn vgp gf3 gf2 gf1 gf0 tf3 tf2 tf1 tf0 gs3 gs2 gs1 gs0 ts3 ts2 ts1 ts0 gsf tsf rst vss cap_array_master
xcn outp vgn gf3 gf2 gf1 gf0 tf3 tf2 tf1 tf0 gs3 gs2 gs1 gs0 ts3 ts2 ts1 ts0 gsf tsf rst vss cap_array_master
.ends master

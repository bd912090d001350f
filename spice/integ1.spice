* first integrator: R1 into the virtual grounds, ota1, one tunable array a side

.subckt integ1 inp inn vgp vgn outp outn vcm ph1 ph2
+ gf3 gf2 gf1 gf0 tf3 tf2 tf1 tf0 gs3 gs2 gs1 gs0 ts3 ts2 ts1 ts0 gsf tsf rst vbn vbp vbnc vbpc vdd vss
xrp inp vgp vss rin
xrn inn vgn vss rin
xota vgp vgn outp outn vcm ph1 ph2 vbn vbp vbnc vbpc vdd vss ota1
* cross-coupled feedback, so outp - outn integrates (inp - inn)
xcp outn vgp gf3 gf2 gf1 gf0 tf3 tf2 tf1 tf0 gs3 gs2 gs1 gs0 ts3 ts2 ts1 ts0 gsf tsf rst vss cap_array
xcn outp vgn gf3 gf2 gf1 gf0 tf3 tf2 tf1 tf0 gs3 gs2 gs1 gs0 ts3 ts2 ts1 ts0 gsf tsf rst vss cap_array
.ends integ1

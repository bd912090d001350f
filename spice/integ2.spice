* second integrator: R2, ota2 and the small array

.subckt integ2 inp inn vgp vgn outp outn vcm ph1 ph2
+ gf3 gf2 gf1 gf0 tf3 tf2 tf1 tf0 gs3 gs2 gs1 gs0 ts3 ts2 ts1 ts0 gsf tsf rst vbn vbp vbnc vbpc vdd vss
xrp inp vgp vss rin2
xrn inn vgn vss rin2
xota vgp vgn outp outn vcm ph1 ph2 vbn vbp vbnc vbpc vdd vss ota2
xcp outn vgp gf3 gf2 gf1 gf0 tf3 tf2 tf1 tf0 gs3 gs2 gs1 gs0 ts3 ts2 ts1 ts0 gsf tsf rst vss cap_array_small
xcn outp vgn gf3 gf2 gf1 gf0 tf3 tf2 tf1 tf0 gs3 gs2 gs1 gs0 ts3 ts2 ts1 ts0 gsf tsf rst vss cap_array_small
.ends integ2

* solver settings and saved vectors shared by the whole-modulator decks

* the whole modulator is too large for reltol 1e-4 in a CI run, so it is relaxed here alone.
* The truncation test keeps its defaults and trtol the 1 that the XSPICE pins of tune_sar force,
* because every looser setting tried stopped with "timestep too small" at some corner
* (integration notes, simulation cost)
.option reltol=2e-3 vntol=1e-5 abstol=1e-10 klu

.save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(done) v(code0) v(code1) v(code2) v(code3) v(range)

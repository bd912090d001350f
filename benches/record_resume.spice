* code record with the search at trtol 1 and the loop from done at trtol 7
* expects the parameter period; a deck that includes this must end its own .control with quit,
* because batch mode otherwise runs a resumed transient again from the start
.include solver.spice

* time points every 0.25 ns from 1.25 to 4 ns after each clock edge, where the strobe chain
* flips and the comparators latch. Without them a large step at trtol 7 lands inside the strobe
* edge and the run stops with "timestep too small"; one window at 1.5 to 2.25 ns did not cover
* ss_cold. The sources drive nothing but their own resistors.
vcomb1 comb1 0 pulse(0 1 1.25n 0.25n 0.25n 0.25n {period/2})
rcomb1 comb1 0 1k
vcomb2 comb2 0 pulse(0 1 2.25n 0.25n 0.25n 0.25n {period/2})
rcomb2 comb2 0 1k
vcomb3 comb3 0 pulse(0 1 3.25n 0.25n 0.25n 0.25n {period/2})
rcomb3 comb3 0 1k

.control
stop when v(done) > 0.5
run
rusage totiter accept time
delete all
set xtrtol=7
resume
rusage totiter accept time
wrdata codes.txt v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(done) v(code0) v(code1) v(code2) v(code3) v(range)
.endc

* code record of the whole-modulator DC decks, all at trtol 1
.include solver.spice

.control
run
wrdata codes.txt v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(done) v(code0) v(code1) v(code2) v(code3) v(range)
.endc

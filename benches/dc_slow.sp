dc_slow: whole modulator on transistors, slow mode, +0.5 FS DC input
.include ../spice/scribetune.spice
.include modulator.spice

.param period=50n duty=0.5 fast=0
.include dc_input.spice

* the search runs at trtol 1 and the loop from done at trtol 7 (integration notes)
.include record_resume.spice
.control
quit
.endc
.end

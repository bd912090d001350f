dc_fast: whole modulator on transistors, fast mode, +0.5 FS DC input
.include ../spice/scribetune.spice
.include modulator.spice

.param period=12.5n duty=0.5 fast=1
.include dc_input.spice

* the search runs at trtol 1 and the loop from done at trtol 7 (integration notes)
.include record_resume.spice
.control
quit
.endc
.end

dc_fast_resume: dc_fast with the loop from done at trtol 7, to check the sine's setting
.include ../spice/scribetune.spice
.include modulator.spice

.param period=12.5n duty=0.5 fast=1
.include dc_input.spice
.include record_resume.spice

.control
quit
.endc
.end

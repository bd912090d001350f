dc_fast_trtol1: dc_fast with the whole run at trtol 1, the reference for the loop from done at trtol 7
.include ../spice/scribetune.spice
.include modulator.spice

.param period=12.5n duty=0.5 fast=1
.include dc_input.spice
.include record.spice
.end

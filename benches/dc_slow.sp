dc_slow: whole modulator on transistors, slow mode, +0.5 FS DC input
.include ../spice/scribetune.spice
.include modulator.spice

.param period=50n duty=0.5 fast=0
.include dc_input.spice
.include record.spice
.end

dc_fast: whole modulator on transistors, fast mode, +0.5 FS DC input
.include ../spice/scribetune.spice
.include modulator.spice

.param period=12.5n duty=0.5 fast=1
.include dc_input.spice
.include record.spice
.end

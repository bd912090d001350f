dc_slow_duty45: whole modulator on transistors, slow mode at 45 % clock duty, +0.5 FS DC input
.include ../spice/scribetune.spice
.include modulator.spice

.param period=50n duty=0.45 fast=0
.include dc_input.spice
.include record.spice
.end

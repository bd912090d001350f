dc_fast_duty55: whole modulator on transistors, fast mode at 55 % clock duty, +0.5 FS DC input
.include ../spice/scribetune.spice
.include modulator.spice

.param period=12.5n duty=0.55 fast=1
.include dc_input.spice

* whole run at trtol 1, since the forced time points of record_resume sit at half periods
.include record.spice
.end

dc_slow: whole modulator on transistors, slow mode, +0.5 FS DC input
.include ../spice/scribetune.spice
.include modulator.spice

.param period=50n duty=0.5 fast=0
* +0.5 FS is +0.4 V differential
vinp inp_s 0 {vcm+0.2}
vinn inn_s 0 {vcm-0.2}

* 2.25 cycles to release, 48 for the search, 32 to settle, 128 codes, and margin
.param stop={216*period}
.tran {period/100} {stop} 0 {period/50}
.include record.spice
.end

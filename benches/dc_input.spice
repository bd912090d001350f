* +0.5 FS DC input and record length of the DC decks, which set period, duty and fast

* +0.5 FS is +0.4 V differential
vinp inp_s 0 {vcm+0.2}
vinn inn_s 0 {vcm-0.2}

* release at 2.25 cycles, done about 48 cycles later (52 with a code-0 trial), 8 cycles for the
* loop to settle, 128 codes and one cycle of margin after a code-0 trial
.param stop={192*period}
.tran {period/100} {stop} 0 {period/50}

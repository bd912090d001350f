sine_tt: whole modulator on transistors, fast mode, -6 dBFS sine
.include ../spice/scribetune.spice
.include modulator.spice

.param period=12.5n duty=0.5 fast=1
* five cycles in the 512-code record: 781.25 kHz, third harmonic still in band
.param tone={5/(512*period)}
* -6 dBFS is 0.4 V differential peak
vinp inp_s 0 sin({vcm} 0.2 {tone})
vinn inn_s 0 sin({vcm} -0.2 {tone})

* release at 2.25 cycles, done about 50 cycles later (54 with a code-0 trial), 16 cycles for the
* loop to settle, 512 codes and margin
.param stop={592*period}
.tran {period/100} {stop} 0 {period/50}

* power from the supply and the references over the record. The measures run in .control after
* the resume, because a netlist .meas is taken at the stop on done and its param line is then lost.
.save i(vsup) i(vrefp_src) i(vrefn_src) i(vcm_src)
.csparam start={stop-512*period}
.csparam stop={stop}
* vdd, vrefp, vrefn and vcm also name nodes, whose vectors would shadow these
.csparam supply={vdd}
.csparam refp={vrefp}
.csparam refn={vrefn}
.csparam common={vcm}
.include record_resume.spice

.control
meas tran isup avg i(vsup) from=$&start to=$&stop
meas tran irefp avg i(vrefp_src) from=$&start to=$&stop
meas tran irefn avg i(vrefn_src) from=$&start to=$&stop
meas tran icm avg i(vcm_src) from=$&start to=$&stop
let power_mw = -1e3*(isup*supply + irefp*refp + irefn*refn + icm*common)
print power_mw
quit
.endc
.end

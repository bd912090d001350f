ota1 gain, unity-gain bandwidth and phase margin with the first integrator load

* loop gain by Tian's double injection at the ota1 inputs (copy a), differential mode,
* one AC run with the voltage probes and one with the current probes
* open-loop gain of an identical copy (b) driven through 1 F and closed for DC only through
* 1 GH, with 0.8 pF at its summing nodes for the ota1 input it does not see
* both copies carry the real arrays at code 6 in fast mode, rin and rin2; the DAC units are
* their rppd resistors without the switches
* the summer's tracking capacitors (17 units a side, reset to vcm every period) load each
* output like 160 kohm to vcm at 80 MHz, from the mean current of the quantizer in a clocked
* run at tt and ss_hot, and 0.2 pF stands in for their tracking capacitance
* the switched sense capacitors of the CMFB act like 2.43 Mohm from each output to the sense
* node (5.15 fF at 80 MHz), which also holds the output common mode at vcm with swing
* swing_gain_db is the open-loop gain at 0.43 V differential output, the loop's largest swing

vdd vdd 0 {vdd}
vcm cm 0 {vcm}
vrp rp 0 {vrefp}
vrn rn 0 {vrefn}
vph1 ph1 0 {vdd}
vph2 ph2 0 0
xbias vdd 0 vbn vbp vbnc vbpc bias_gen
.nodeset v(vbn)=0.45 v(vbp)={vdd-0.6}
* the output-stage gates start near a threshold, or the operating point at ff_cold fails
.nodeset v(xo1a.gp)=0.4 v(xo1a.gn)=0.4 v(xo1b.gp)=0.4 v(xo1b.gn)=0.4
.nodeset v(xo2a.gp)=0.4 v(xo2a.gn)=0.4 v(xo2b.gp)=0.4 v(xo2b.gn)=0.4
* and with the start-up line low and the sense node at vcm, or the operating points at swing
* fail at ss_cold
.nodeset v(xo1a.st)=0 v(xo1b.st)=0 v(xo2a.st)=0 v(xo2b.st)=0
.nodeset v(xo1a.cms)={vcm} v(xo1b.cms)={vcm}

* array gate lines at code 6, fast mode
vhi hi 0 {vdd}
vlo lo 0 0

* copy a
rsa cm ina 50
xr1ap ina vgap 0 rin
xr1an ina vgan 0 rin
xdap0 vgap rp 0 rppd w=1.4u l=377u b=0 m=1
xdap1 vgap rp 0 rppd w=1.4u l=377u b=0 m=1
xdap2 vgap rp 0 rppd w=1.4u l=377u b=0 m=1
xdap3 vgap rp 0 rppd w=1.4u l=377u b=0 m=1
xdap4 vgap rn 0 rppd w=1.4u l=377u b=0 m=1
xdap5 vgap rn 0 rppd w=1.4u l=377u b=0 m=1
xdap6 vgap rn 0 rppd w=1.4u l=377u b=0 m=1
xdan0 vgan rn 0 rppd w=1.4u l=377u b=0 m=1
xdan1 vgan rn 0 rppd w=1.4u l=377u b=0 m=1
xdan2 vgan rn 0 rppd w=1.4u l=377u b=0 m=1
xdan3 vgan rn 0 rppd w=1.4u l=377u b=0 m=1
xdan4 vgan rp 0 rppd w=1.4u l=377u b=0 m=1
xdan5 vgan rp 0 rppd w=1.4u l=377u b=0 m=1
xdan6 vgan rp 0 rppd w=1.4u l=377u b=0 m=1
xc1ap oap vgan lo hi hi lo hi lo lo hi lo lo lo lo hi hi hi hi lo hi lo 0 cap_array
xc1an oan vgap lo hi hi lo hi lo lo hi lo lo lo lo hi hi hi hi lo hi lo 0 cap_array
xs1ap oap 0 cap_cmim w=11.5u l=11.5u m=1
xs1an oan 0 cap_cmim w=11.5u l=11.5u m=1
rsmap oap cm 160k
rsman oan cm 160k
rscap oap xo1a.cms 2.43meg
rscan oan xo1a.cms 2.43meg
xo1a iap ian oap oan cm ph1 ph2 vbn vbp vbnc vbpc vdd 0 ota1
xr2ap oap v2ap 0 rin2
xr2an oan v2an 0 rin2
xc2ap o2ap v2an lo hi hi lo hi lo lo hi lo lo lo lo hi hi hi hi lo hi lo 0 cap_array_small
xc2an o2an v2ap lo hi hi lo hi lo lo hi lo lo lo lo hi hi hi hi lo hi lo 0 cap_array_small
xs2ap o2ap 0 cap_cmim w=11.5u l=11.5u m=1
xs2an o2an 0 cap_cmim w=11.5u l=11.5u m=1
e2ap e2ap 0 value={v(cm)+(v(o2an)-v(o2ap))/2}
e2an e2an 0 value={v(cm)+(v(o2ap)-v(o2an))/2}
l2ap e2ap v2ap 1e9
l2an e2an v2an 1e9
xo2a v2ap v2an o2ap o2an cm ph1 ph2 vbn vbp vbnc vbpc vdd 0 ota2
eap eap 0 value={v(cm)+(v(oan)-v(oap))/2}
ean ean 0 value={v(cm)+(v(oap)-v(oan))/2}
lap eap vgap 1e9
lan ean vgan 1e9
viap iap vgap dc 0 ac 0
vian ian vgan dc 0 ac 0 180
iiap 0 iap dc 0 ac 0
iian 0 ian dc 0 ac 0 180

* copy b
rsb cm inb 50
xr1bp inb vgbp 0 rin
xr1bn inb vgbn 0 rin
xdbp0 vgbp rp 0 rppd w=1.4u l=377u b=0 m=1
xdbp1 vgbp rp 0 rppd w=1.4u l=377u b=0 m=1
xdbp2 vgbp rp 0 rppd w=1.4u l=377u b=0 m=1
xdbp3 vgbp rp 0 rppd w=1.4u l=377u b=0 m=1
xdbp4 vgbp rn 0 rppd w=1.4u l=377u b=0 m=1
xdbp5 vgbp rn 0 rppd w=1.4u l=377u b=0 m=1
xdbp6 vgbp rn 0 rppd w=1.4u l=377u b=0 m=1
xdbn0 vgbn rn 0 rppd w=1.4u l=377u b=0 m=1
xdbn1 vgbn rn 0 rppd w=1.4u l=377u b=0 m=1
xdbn2 vgbn rn 0 rppd w=1.4u l=377u b=0 m=1
xdbn3 vgbn rn 0 rppd w=1.4u l=377u b=0 m=1
xdbn4 vgbn rp 0 rppd w=1.4u l=377u b=0 m=1
xdbn5 vgbn rp 0 rppd w=1.4u l=377u b=0 m=1
xdbn6 vgbn rp 0 rppd w=1.4u l=377u b=0 m=1
xc1bp obp vgbn lo hi hi lo hi lo lo hi lo lo lo lo hi hi hi hi lo hi lo 0 cap_array
xc1bn obn vgbp lo hi hi lo hi lo lo hi lo lo lo lo hi hi hi hi lo hi lo 0 cap_array
xs1bp obp 0 cap_cmim w=11.5u l=11.5u m=1
xs1bn obn 0 cap_cmim w=11.5u l=11.5u m=1
rsmbp obp cm 160k
rsmbn obn cm 160k
xo1b ibp ibn obp obn cm ph1 ph2 vbn vbp vbnc vbpc vdd 0 ota1
xr2bp obp v2bp 0 rin2
xr2bn obn v2bn 0 rin2
xc2bp o2bp v2bn lo hi hi lo hi lo lo hi lo lo lo lo hi hi hi hi lo hi lo 0 cap_array_small
xc2bn o2bn v2bp lo hi hi lo hi lo lo hi lo lo lo lo hi hi hi hi lo hi lo 0 cap_array_small
xs2bp o2bp 0 cap_cmim w=11.5u l=11.5u m=1
xs2bn o2bn 0 cap_cmim w=11.5u l=11.5u m=1
e2bp e2bp 0 value={v(cm)+(v(o2bn)-v(o2bp))/2}
e2bn e2bn 0 value={v(cm)+(v(o2bp)-v(o2bn))/2}
l2bp e2bp v2bp 1e9
l2bn e2bn v2bn 1e9
xo2b v2bp v2bn o2bp o2bn cm ph1 ph2 vbn vbp vbnc vbpc vdd 0 ota2
ebp ebp 0 value={v(cm)+(v(obn)-v(obp))/2}
ebn ebn 0 value={v(cm)+(v(obp)-v(obn))/2}
.param swing=0
vswp ebp ebsp dc {-swing/2}
vswn ebn ebsn dc {swing/2}
.nodeset v(obp)={vcm+swing/2} v(obn)={vcm-swing/2}
lbp ebsp ibp 1e9
lbn ebsn ibn 1e9
xcibp vgbp 0 cap_cmim w=23u l=23u m=1
xcibn vgbn 0 cap_cmim w=23u l=23u m=1
rscbp obp xo1b.cms 2.43meg
rscbn obn xo1b.cms 2.43meg
cbp sbp ibp 1
cbn sbn ibn 1
vsbp sbp 0 dc 0 ac 0.5
vsbn sbn 0 dc 0 ac 0.5 180

.control
set num_threads=1
save v(iap) v(ian) i(viap) i(vian) v(oap) v(oan) v(obp) v(obn) v(ibp) v(ibn) v(o2ap) v(o2an) v(o2bp) v(o2bn) v(cm)
op
let cmerr0 = abs((v(oap)+v(oan))/2-v(cm))
if cmerr0 > 0.05
  echo "error: oap and oan are off vcm by more than 50 mV at the operating point"
  quit 1
end
let cmerr1 = abs((v(obp)+v(obn))/2-v(cm))
if cmerr1 > 0.05
  echo "error: obp and obn are off vcm by more than 50 mV at the operating point"
  quit 1
end
let cmerr2 = abs((v(o2ap)+v(o2an))/2-v(cm))
if cmerr2 > 0.05
  echo "error: o2ap and o2an are off vcm by more than 50 mV at the operating point"
  quit 1
end
alter @viap[acmag]=1
alter @vian[acmag]=1
ac dec 40 1e3 1e10
let v1a = (v(iap)-v(ian))/2
let i1a = (i(viap)-i(vian))/2
let aol = (v(obp)-v(obn))/(v(ibp)-v(ibn))
meas ac gain find vdb(aol) at=1e3
meas ac fu when vdb(aol)=0 fall=last
alter @viap[acmag]=0
alter @vian[acmag]=0
alter @iiap[acmag]=1
alter @iian[acmag]=1
ac dec 40 1e3 1e10
let v2a = (v(iap)-v(ian))/2
let i2a = (i(viap)-i(vian))/2
let da = 2*(ac1.i1a*v2a-ac1.v1a*i2a)+ac1.v1a+i2a
let ta = -1/(1-1/da)
let tdba = db(ta)
let tpha = 180/pi*cph(ta)
meas ac fca when tdba=0 fall=last
meas ac pha find tpha at=fca
let pma = 180+pha
let ugbw = ac1.fu/1e6
let gain = ac1.gain
let fca = fca/1e6
echo "fca_mhz = $&fca"
echo "dc_gain_db = $&gain"
echo "ugbw_mhz = $&ugbw"
echo "phase_margin_deg = $&pma"

* gain at the largest swing, then at the +0.5 FS swing as a note
foreach swing 0.43 0.29
  alterparam swing=$swing
  reset
  op
  let outd = v(obp)-v(obn)
  let outc = (v(obp)+v(obn))/2-v(cm)
  if abs(outd-$swing) > 0.01
    echo "error: copy b did not reach $swing V differential"
    quit 1
  end
  if abs(outc) > 0.05
    echo "error: copy b output common mode is off vcm by more than 50 mV at $swing V"
    quit 1
  end
  ac dec 10 1e3 1e4
  let aolsw = (v(obp)-v(obn))/(v(ibp)-v(ibn))
  meas ac gsw find vdb(aolsw) at=1e3
  if $swing = 0.43
    echo "swing_gain_db = $&gsw"
  else
    echo "gain at $swing V differential: $&gsw dB"
  end
end
.endc
.end

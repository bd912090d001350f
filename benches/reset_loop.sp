ota1 and ota2 loop gain in the array reset, unity feedback through the reset switch

* loop gain by Tian's double injection at the ota inputs, differential mode, one AC run with the
* voltage probes and one with the current probes. The arrays' reset is on, so each output is
* tied to the opposite input through the reset switch, with the shorted array across it
* copy a is int1: rin from vcm, the dac units' resistors, the arrays at code 6 in fast mode,
* rin2 and 0.2 pF a side for the summer inputs. Copy t is rc_tune's slave: rin from vcm, the
* arrays at code 2 and rin2 into vcm. Copy b is int2 with cap_array_small at code 6, its rin2
* from vcm

vdd vdd 0 {vdd}
vcm cm 0 {vcm}
vrp rp 0 {vrefp}
vrn rn 0 {vrefn}
vph1 ph1 0 {vdd}
vph2 ph2 0 0
xbias vdd 0 vbn vbp vbnc vbpc bias_gen
.nodeset v(vbn)=0.45 v(vbp)={vdd-0.6}
* the output-stage gates start near a threshold and the start-up line low
.nodeset v(xo1a.gp)=0.4 v(xo1a.gn)=0.4 v(xo1t.gp)=0.4 v(xo1t.gn)=0.4 v(xo2b.gp)=0.4 v(xo2b.gn)=0.4
.nodeset v(xo1a.st)=0 v(xo1t.st)=0 v(xo2b.st)=0
.nodeset v(xo1a.cms)={vcm} v(xo1t.cms)={vcm} v(xo2b.cms)={vcm}

vhi hi 0 {vdd}
vlo lo 0 0

* copy a, int1
rsa cm ina 50
xr1ap ina vgap 0 rin
xr1an ina vgan 0 rin
xdap vgap cm 0 rppd w=1.4u l=377u b=0 m=7
xdan vgan cm 0 rppd w=1.4u l=377u b=0 m=7
xc1ap oap vgan lo hi hi lo hi lo lo hi lo lo lo lo hi hi hi hi lo hi hi 0 cap_array
xc1an oan vgap lo hi hi lo hi lo lo hi lo lo lo lo hi hi hi hi lo hi hi 0 cap_array
xs1ap oap 0 cap_cmim w=11.5u l=11.5u m=1
xs1an oan 0 cap_cmim w=11.5u l=11.5u m=1
rsmap oap cm 160k
rsman oan cm 160k
xr2ap oap cm 0 rin2
xr2an oan cm 0 rin2
xo1a iap ian oap oan cm ph1 ph2 vbn vbp vbnc vbpc vdd 0 ota1
viap iap vgap dc 0 ac 0
vian ian vgan dc 0 ac 0 180
iiap 0 iap dc 0 ac 0
iian 0 ian dc 0 ac 0 180

* copy t, rc_tune's slave at code 2
rst cm int 50
xr1tp int vgtp 0 rin
xr1tn int vgtn 0 rin
xc1tp otp vgtn lo lo hi lo hi hi lo hi lo lo lo lo hi hi hi hi lo hi hi 0 cap_array
xc1tn otn vgtp lo lo hi lo hi hi lo hi lo lo lo lo hi hi hi hi lo hi hi 0 cap_array
xr2tp otp cm 0 rin2
xr2tn otn cm 0 rin2
xo1t itp itn otp otn cm ph1 ph2 vbn vbp vbnc vbpc vdd 0 ota1
vitp itp vgtp dc 0 ac 0
vitn itn vgtn dc 0 ac 0 180
iitp 0 itp dc 0 ac 0
iitn 0 itn dc 0 ac 0 180

* copy b, int2
xr2bp cm vgbp 0 rin2
xr2bn cm vgbn 0 rin2
xc2bp obp vgbn lo hi hi lo hi lo lo hi lo lo lo lo hi hi hi hi lo hi hi 0 cap_array_small
xc2bn obn vgbp lo hi hi lo hi lo lo hi lo lo lo lo hi hi hi hi lo hi hi 0 cap_array_small
xs2bp obp 0 cap_cmim w=11.5u l=11.5u m=1
xs2bn obn 0 cap_cmim w=11.5u l=11.5u m=1
xo2b ibp ibn obp obn cm ph1 ph2 vbn vbp vbnc vbpc vdd 0 ota2
vibp ibp vgbp dc 0 ac 0
vibn ibn vgbn dc 0 ac 0 180
iibp 0 ibp dc 0 ac 0
iibn 0 ibn dc 0 ac 0 180

.control
set num_threads=1
save v(iap) v(ian) i(viap) i(vian) v(itp) v(itn) i(vitp) i(vitn) v(ibp) v(ibn) i(vibp) i(vibn)
+ v(oap) v(oan) v(otp) v(otn) v(obp) v(obn) v(cm)
op
let cma = abs((v(oap)+v(oan))/2-v(cm))
let cmt = abs((v(otp)+v(otn))/2-v(cm))
let cmb = abs((v(obp)+v(obn))/2-v(cm))
if max(max(cma, cmt), cmb) > 0.05
  echo "error: an ota output common mode is off vcm by more than 50 mV at the operating point"
  quit 1
end
alter @viap[acmag]=1
alter @vian[acmag]=1
alter @vitp[acmag]=1
alter @vitn[acmag]=1
alter @vibp[acmag]=1
alter @vibn[acmag]=1
ac dec 40 1e3 1e10
let v1a = (v(iap)-v(ian))/2
let i1a = (i(viap)-i(vian))/2
let v1t = (v(itp)-v(itn))/2
let i1t = (i(vitp)-i(vitn))/2
let v1b = (v(ibp)-v(ibn))/2
let i1b = (i(vibp)-i(vibn))/2
alter @viap[acmag]=0
alter @vian[acmag]=0
alter @vitp[acmag]=0
alter @vitn[acmag]=0
alter @vibp[acmag]=0
alter @vibn[acmag]=0
alter @iiap[acmag]=1
alter @iian[acmag]=1
alter @iitp[acmag]=1
alter @iitn[acmag]=1
alter @iibp[acmag]=1
alter @iibn[acmag]=1
ac dec 40 1e3 1e10
let v2a = (v(iap)-v(ian))/2
let i2a = (i(viap)-i(vian))/2
let v2t = (v(itp)-v(itn))/2
let i2t = (i(vitp)-i(vitn))/2
let v2b = (v(ibp)-v(ibn))/2
let i2b = (i(vibp)-i(vibn))/2
let da = 2*(ac1.i1a*v2a-ac1.v1a*i2a)+ac1.v1a+i2a
let dt = 2*(ac1.i1t*v2t-ac1.v1t*i2t)+ac1.v1t+i2t
let db = 2*(ac1.i1b*v2b-ac1.v1b*i2b)+ac1.v1b+i2b
let ta = -1/(1-1/da)
let tt = -1/(1-1/dt)
let tb = -1/(1-1/db)
let tdba = db(ta)
let tdbt = db(tt)
let tdbb = db(tb)
let tpha = 180/pi*cph(ta)
let tpht = 180/pi*cph(tt)
let tphb = 180/pi*cph(tb)
meas ac fca when tdba=0 fall=last
meas ac pha find tpha at=fca
meas ac fct when tdbt=0 fall=last
meas ac pht find tpht at=fct
meas ac fcb when tdbb=0 fall=last
meas ac phb find tphb at=fcb
let pma = 180+pha
let pmt = 180+pht
let pmb = 180+phb
let fca = fca/1e6
let fct = fct/1e6
let fcb = fcb/1e6
echo "reset_fc_ota1_mhz = $&fca"
echo "reset_pm_ota1_deg = $&pma"
echo "reset_fc_slave_mhz = $&fct"
echo "reset_pm_slave_deg = $&pmt"
echo "reset_fc_ota2_mhz = $&fcb"
echo "reset_pm_ota2_deg = $&pmb"

* common mode, through the input pair, with the common-mode feedback loop closed inside
alter @iiap[acmag]=0
alter @iian[acmag]=0
alter @iitp[acmag]=0
alter @iitn[acmag]=0
alter @iibp[acmag]=0
alter @iibn[acmag]=0
alter @viap[acmag]=1
alter @vitp[acmag]=1
alter @vibp[acmag]=1
alter @vian[acmag]=1
alter @vitn[acmag]=1
alter @vibn[acmag]=1
alter @vian[acphase]=0
alter @vitn[acphase]=0
alter @vibn[acphase]=0
ac dec 40 1e3 1e10
let v3a = (v(iap)+v(ian))/2
let i3a = (i(viap)+i(vian))/2
let v3t = (v(itp)+v(itn))/2
let i3t = (i(vitp)+i(vitn))/2
let v3b = (v(ibp)+v(ibn))/2
let i3b = (i(vibp)+i(vibn))/2
alter @viap[acmag]=0
alter @vitp[acmag]=0
alter @vibp[acmag]=0
alter @vian[acmag]=0
alter @vitn[acmag]=0
alter @vibn[acmag]=0
alter @iiap[acmag]=1
alter @iitp[acmag]=1
alter @iibp[acmag]=1
alter @iian[acmag]=1
alter @iitn[acmag]=1
alter @iibn[acmag]=1
alter @iian[acphase]=0
alter @iitn[acphase]=0
alter @iibn[acphase]=0
ac dec 40 1e3 1e10
let v4a = (v(iap)+v(ian))/2
let i4a = (i(viap)+i(vian))/2
let v4t = (v(itp)+v(itn))/2
let i4t = (i(vitp)+i(vitn))/2
let v4b = (v(ibp)+v(ibn))/2
let i4b = (i(vibp)+i(vibn))/2
let dca = 2*(ac3.i3a*v4a-ac3.v3a*i4a)+ac3.v3a+i4a
let dct = 2*(ac3.i3t*v4t-ac3.v3t*i4t)+ac3.v3t+i4t
let dcb = 2*(ac3.i3b*v4b-ac3.v3b*i4b)+ac3.v3b+i4b
let tca = -1/(1-1/dca)
let tct = -1/(1-1/dct)
let tcb = -1/(1-1/dcb)
let cdba = db(tca)
let cdbt = db(tct)
let cdbb = db(tcb)
let cpha = 180/pi*cph(tca)
let cpht = 180/pi*cph(tct)
let cphb = 180/pi*cph(tcb)
meas ac cma find cdba at=1e3
meas ac cmt find cdbt at=1e3
meas ac cmb find cdbb at=1e3
meas ac cpa find cpha at=1e3
meas ac cpt find cpht at=1e3
meas ac cpb find cphb at=1e3
echo "common-mode loop through the input pair at 1 kHz, ota1, slave, ota2: $&cma $&cmt $&cmb dB, $&cpa $&cpt $&cpb deg"
wrdata reset_loop.txt ac2.tdba ac2.tpha ac2.tdbt ac2.tpht ac2.tdbb ac2.tphb cdba cpha cdbt cpht cdbb cphb
.endc
.end

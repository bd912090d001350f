ota1 gain, unity-gain bandwidth and phase margin with the first integrator load
.include ota1_bench.spice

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
.endc
.end

ota2 phase margin with the second integrator load

* loop gain by Tian's double injection at the ota2 inputs, differential mode, one AC run
* with the voltage probes and one with the current probes, fast mode (copy f, 0.25 pF) and
* slow mode (copy s, 1 pF); R2 is driven from vcm in place of the ota1 output
* cap_cmim stand-ins until the cells exist: cap_array_small and 0.2 pF per summer input

vdd vdd 0 {vdd}
vcm cm 0 {vcm}
vrp rp 0 {vrefp}
vrn rn 0 {vrefn}
vph1 ph1 0 {vdd}
vph2 ph2 0 0
xbias vdd 0 vbn vbp vbnc vbpc bias_gen
.nodeset v(vbn)=0.45 v(vbp)={vdd-0.6}
* the output-stage gates start near a threshold, or the operating point at ff_cold fails
.nodeset v(xo2f.gp)=0.4 v(xo2f.gn)=0.4 v(xo2s.gp)=0.4 v(xo2s.gn)=0.4
* and with the start-up line low
.nodeset v(xo2f.st)=0 v(xo2s.st)=0

* fast mode
xr2fp cm vgfp 0 rppd w=1u l=774u b=0 m=1
xr2fn cm vgfn 0 rppd w=1u l=774u b=0 m=1
xc2fp ofp vgfn cap_cmim w=12.9u l=12.9u m=1
xc2fn ofn vgfp cap_cmim w=12.9u l=12.9u m=1
xs2fp ofp 0 cap_cmim w=11.5u l=11.5u m=1
xs2fn ofn 0 cap_cmim w=11.5u l=11.5u m=1
xo2f ifp ifn ofp ofn cm ph1 ph2 vbn vbp vbnc vbpc vdd 0 ota2
efp efp 0 value={v(cm)+(v(ofn)-v(ofp))/2}
efn efn 0 value={v(cm)+(v(ofp)-v(ofn))/2}
lfp efp vgfp 1e9
lfn efn vgfn 1e9
vifp ifp vgfp dc 0 ac 0
vifn ifn vgfn dc 0 ac 0 180
iifp 0 ifp dc 0 ac 0
iifn 0 ifn dc 0 ac 0 180

* slow mode
xr2sp cm vgsp 0 rppd w=1u l=774u b=0 m=1
xr2sn cm vgsn 0 rppd w=1u l=774u b=0 m=1
xc2sp osp vgsn cap_cmim w=25.8u l=25.8u m=1
xc2sn osn vgsp cap_cmim w=25.8u l=25.8u m=1
xs2sp osp 0 cap_cmim w=11.5u l=11.5u m=1
xs2sn osn 0 cap_cmim w=11.5u l=11.5u m=1
xo2s isp isn osp osn cm ph1 ph2 vbn vbp vbnc vbpc vdd 0 ota2
esp esp 0 value={v(cm)+(v(osn)-v(osp))/2}
esn esn 0 value={v(cm)+(v(osp)-v(osn))/2}
lsp esp vgsp 1e9
lsn esn vgsn 1e9
visp isp vgsp dc 0 ac 0
visn isn vgsn dc 0 ac 0 180
iisp 0 isp dc 0 ac 0
iisn 0 isn dc 0 ac 0 180

.control
set num_threads=1
save v(ifp) v(ifn) i(vifp) i(vifn) v(isp) v(isn) i(visp) i(visn) v(ofp) v(ofn) v(osp) v(osn) v(cm)
op
let cmerr0 = abs((v(ofp)+v(ofn))/2-v(cm))
if cmerr0 > 0.05
  echo "error: ofp and ofn are off vcm by more than 50 mV at the operating point"
  quit 1
end
let cmerr1 = abs((v(osp)+v(osn))/2-v(cm))
if cmerr1 > 0.05
  echo "error: osp and osn are off vcm by more than 50 mV at the operating point"
  quit 1
end
alter @vifp[acmag]=1
alter @vifn[acmag]=1
alter @visp[acmag]=1
alter @visn[acmag]=1
ac dec 40 1e3 1e10
let v1f = (v(ifp)-v(ifn))/2
let i1f = (i(vifp)-i(vifn))/2
let v1s = (v(isp)-v(isn))/2
let i1s = (i(visp)-i(visn))/2
alter @vifp[acmag]=0
alter @vifn[acmag]=0
alter @iifp[acmag]=1
alter @iifn[acmag]=1
alter @visp[acmag]=0
alter @visn[acmag]=0
alter @iisp[acmag]=1
alter @iisn[acmag]=1
ac dec 40 1e3 1e10
let v2f = (v(ifp)-v(ifn))/2
let i2f = (i(vifp)-i(vifn))/2
let df = 2*(ac1.i1f*v2f-ac1.v1f*i2f)+ac1.v1f+i2f
let tf = -1/(1-1/df)
let tdbf = db(tf)
let tphf = 180/pi*cph(tf)
meas ac fcf when tdbf=0 fall=last
meas ac phf find tphf at=fcf
let pmf = 180+phf
let v2s = (v(isp)-v(isn))/2
let i2s = (i(visp)-i(visn))/2
let ds = 2*(ac1.i1s*v2s-ac1.v1s*i2s)+ac1.v1s+i2s
let ts = -1/(1-1/ds)
let tdbs = db(ts)
let tphs = 180/pi*cph(ts)
meas ac fcs when tdbs=0 fall=last
meas ac phs find tphs at=fcs
let pms = 180+phs
let ugbwf = fcf/1e6
let ugbws = fcs/1e6
echo "loop crossover fast $&ugbwf MHz, slow $&ugbws MHz"
echo "phase_margin_deg = $&pmf"
echo "phase_margin_deg = $&pms"
.endc
.end

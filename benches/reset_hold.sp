reset_hold: integrators, a tuning slave and the master held in reset from a supply ramp, then released

* the arrays' reset switches tie every ota output to the opposite input from t = 0, and the
* supply ramps from zero in 5 ns, as in rc_tune, with clkgen running. After 10 cycles every
* output is pulled to vdd through a real switch for 10 ns, after 25 cycles to vss, and the hold
* ends after 40 cycles, so the held state is reached from either rail
* int1 has rin, the dac units' resistors to vcm and the real arrays at code 6 in fast mode; it
* drives int2 through rin2, and 0.2 pF a side stands in for the summer inputs. The slave is
* rc_tune's: rin from a 50 ohm source at vcm, its arrays at code 2 and rin2 into vcm
* reset_peak_diff_mv is the largest differential output of the four otas over the hold, from
* two cycles after the ramp and after each pull; reset_cm_mv and reset_diff_mv are the worst
* common-mode error and differential output averaged over the cycle before each pull and before
* release, and release_cm_mv the worst common-mode error over the fifth cycle after release

.include ../spice/integ1.spice
.include ../spice/integ2.spice
.include ../spice/master.spice

.param tramp=5n
.param tclk=12.5n
.param tup={tramp+10*tclk}
.param tdown={tramp+25*tclk}
.param trel={tramp+40*tclk}

vsup vdd 0 pwl(0 0 {tramp} {vdd})
vcm cm 0 {vcm}
vrp rp 0 {vrefp}
vrn rn 0 {vrefn}
vhold hold 0 pwl(0 {vdd} {trel} {vdd} {trel+50p} 0)

* bench clock, 50 ohm and 50 ps edges
vclk clks 0 pulse(0 {vdd} 0.1n 50p 50p {tclk/2-50p} {tclk})
rclk clks clk 50
xclk clk ph1 ph2 bp dh stb stbb stbd ckr ckrb vdd 0 clkgen

xbias vdd 0 vbn vbp vbnc vbpc bias_gen

* array gate lines at code 6, fast mode
vhi hi 0 {vdd}

* first integrator, inputs at vcm through 50 ohm
rsi cm in1 50
xi1 in1 in1 g1p g1n o1p o1n cm ph1 ph2 0 hi hi 0 hi 0 0 hi 0 0 0 0 hi hi hi hi 0 hi hold
+ vbn vbp vbnc vbpc vdd 0 integ1
xdp g1p cm 0 rppd w=1.4u l=377u b=0 m=7
xdn g1n cm 0 rppd w=1.4u l=377u b=0 m=7
xs1p o1p 0 cap_cmim w=11.5u l=11.5u m=1
xs1n o1n 0 cap_cmim w=11.5u l=11.5u m=1

* second integrator
xi2 o1p o1n g2p g2n o2p o2n cm ph1 ph2 0 hi hi 0 hi 0 0 hi 0 0 0 0 hi hi hi hi 0 hi hold
+ vbn vbp vbnc vbpc vdd 0 integ2
xs2p o2p 0 cap_cmim w=11.5u l=11.5u m=1
xs2n o2n 0 cap_cmim w=11.5u l=11.5u m=1

* tuning slave at code 2, fast mode, with a 2 mV input offset so that the nominal corners
* excite the differential mode as mismatch does
rss cm in4 50
xr1sp in4 g4p 0 rin
xr1sn in4 g4n 0 rin
vos4 g4p g4q dc 2m
xo4 g4q g4n o4p o4n cm ph1 ph2 vbn vbp vbnc vbpc vdd 0 ota1
xc4p o4n g4p 0 0 hi 0 hi hi 0 hi 0 0 0 0 hi hi hi hi 0 hi hold 0 cap_array
xc4n o4p g4n 0 0 hi 0 hi hi 0 hi 0 0 0 0 hi hi hi hi 0 hi hold 0 cap_array
xr4p o4p cm 0 rin2
xr4n o4n cm 0 rin2

* master integrator, not integrating
xm clk 0 hi hi 0 hi 0 0 hi 0 0 0 0 hi hi hi hi 0 hi hold 0 0 mcmp ph1 ph2 rp rn cm
+ vbn vbp vbnc vbpc vdd 0 master

* pull switches
vfp fp 0 pwl(0 {vdd} {tup} {vdd} {tup+50p} 0 {tup+10n} 0 {tup+10.05n} {vdd})
vfn fn 0 pwl(0 0 {tdown} 0 {tdown+50p} {vdd} {tdown+10n} {vdd} {tdown+10.05n} 0)
xfp1p o1p fp vdd vdd sg13_lv_pmos w=160u l=0.13u ng=32 m=1
xfp1n o1n fp vdd vdd sg13_lv_pmos w=160u l=0.13u ng=32 m=1
xfp2p o2p fp vdd vdd sg13_lv_pmos w=160u l=0.13u ng=32 m=1
xfp2n o2n fp vdd vdd sg13_lv_pmos w=160u l=0.13u ng=32 m=1
xfp4p o4p fp vdd vdd sg13_lv_pmos w=160u l=0.13u ng=32 m=1
xfp4n o4n fp vdd vdd sg13_lv_pmos w=160u l=0.13u ng=32 m=1
xfpmp xm.outp fp vdd vdd sg13_lv_pmos w=160u l=0.13u ng=32 m=1
xfpmn xm.outn fp vdd vdd sg13_lv_pmos w=160u l=0.13u ng=32 m=1
xfn1p o1p fn 0 0 sg13_lv_nmos w=20u l=0.13u ng=4 m=1
xfn1n o1n fn 0 0 sg13_lv_nmos w=20u l=0.13u ng=4 m=1
xfn2p o2p fn 0 0 sg13_lv_nmos w=20u l=0.13u ng=4 m=1
xfn2n o2n fn 0 0 sg13_lv_nmos w=20u l=0.13u ng=4 m=1
xfn4p o4p fn 0 0 sg13_lv_nmos w=20u l=0.13u ng=4 m=1
xfn4n o4n fn 0 0 sg13_lv_nmos w=20u l=0.13u ng=4 m=1
xfnmp xm.outp fn 0 0 sg13_lv_nmos w=20u l=0.13u ng=4 m=1
xfnmn xm.outn fn 0 0 sg13_lv_nmos w=20u l=0.13u ng=4 m=1

.control
set num_threads=1
save v(o1p) v(o1n) v(o2p) v(o2n) v(o4p) v(o4n) v(xm.outp) v(xm.outn) v(xm.rst) v(cm) v(fp) v(fn)
* rc_tune's step: a coarser one damped the ringing out of a two-stage cell
tran 31.25p 570n 0 31.25p uic
let cm1 = (v(o1p)+v(o1n))/2-v(cm)
let cm2 = (v(o2p)+v(o2n))/2-v(cm)
let cm3 = (v(xm.outp)+v(xm.outn))/2-v(cm)
let cm4 = (v(o4p)+v(o4n))/2-v(cm)
let d1 = v(o1p)-v(o1n)
let d2 = v(o2p)-v(o2n)
let d3 = v(xm.outp)-v(xm.outn)
let d4 = v(o4p)-v(o4n)
wrdata reset_hold.txt d1 d2 d3 d4 cm1 cm2 cm3 cm4

* largest differential output over the hold, outside the ramp and the pulls
let wa = vector(3)
let wb = vector(3)
let wa[0] = 30n
let wb[0] = 130n
let wa[1] = 165n
let wb[1] = 317.5n
let wa[2] = 352.5n
let wb[2] = 505n
let peak = 0*vector(4)
let k = 0
while k < 3
  let ta = wa[k]
  let tb = wb[k]
  meas tran p1 max d1 from=$&ta to=$&tb
  meas tran q1 min d1 from=$&ta to=$&tb
  meas tran p2 max d2 from=$&ta to=$&tb
  meas tran q2 min d2 from=$&ta to=$&tb
  meas tran p3 max d3 from=$&ta to=$&tb
  meas tran q3 min d3 from=$&ta to=$&tb
  meas tran p4 max d4 from=$&ta to=$&tb
  meas tran q4 min d4 from=$&ta to=$&tb
  let peak[0] = max(peak[0], 1000*max(abs(p1), abs(q1)))
  let peak[1] = max(peak[1], 1000*max(abs(p2), abs(q2)))
  let peak[2] = max(peak[2], 1000*max(abs(p3), abs(q3)))
  let peak[3] = max(peak[3], 1000*max(abs(p4), abs(q4)))
  let k = k + 1
end
echo "largest differential output in the hold, ota1, ota2, the master and the slave: $&peak mV"
let worst_peak = max(max(peak[0], peak[1]), max(peak[2], peak[3]))

* held: the cycle before each pull and before release
let worst_cm = 0
let worst_diff = 0
let worst_rel = 0
foreach window 117.5n 305n 492.5n
  let ta = $window
  let tb = ta + 12.5n
  meas tran h1 avg cm1 from=$&ta to=$&tb
  meas tran h2 avg cm2 from=$&ta to=$&tb
  meas tran h3 avg cm3 from=$&ta to=$&tb
  meas tran h4 avg cm4 from=$&ta to=$&tb
  meas tran e1 avg d1 from=$&ta to=$&tb
  meas tran e2 avg d2 from=$&ta to=$&tb
  meas tran e3 avg d3 from=$&ta to=$&tb
  meas tran e4 avg d4 from=$&ta to=$&tb
  let hc = vector(4)
  let hd = vector(4)
  let hc[0] = 1000*h1
  let hc[1] = 1000*h2
  let hc[2] = 1000*h3
  let hc[3] = 1000*h4
  let hd[0] = 1000*e1
  let hd[1] = 1000*e2
  let hd[2] = 1000*e3
  let hd[3] = 1000*e4
  echo "held to $window: common-mode error of ota1, ota2, the master and the slave $&hc mV, differential $&hd mV"
  let k = 0
  while k < 4
    if abs(hc[k]) > abs(worst_cm)
      let worst_cm = hc[k]
    end
    if abs(hd[k]) > abs(worst_diff)
      let worst_diff = hd[k]
    end
    let k = k + 1
  end
end

* released: the fifth cycle after release
meas tran r1 avg cm1 from=555n to=567.5n
meas tran r2 avg cm2 from=555n to=567.5n
meas tran r3 avg cm3 from=555n to=567.5n
meas tran r4 avg cm4 from=555n to=567.5n
let rc = vector(4)
let rc[0] = 1000*r1
let rc[1] = 1000*r2
let rc[2] = 1000*r3
let rc[3] = 1000*r4
echo "released: common-mode error of ota1, ota2, the master and the slave $&rc mV"
let k = 0
while k < 4
  if abs(rc[k]) > abs(worst_rel)
    let worst_rel = rc[k]
  end
  let k = k + 1
end

echo "reset_peak_diff_mv = $&worst_peak"
echo "reset_cm_mv = $&worst_cm"
echo "reset_diff_mv = $&worst_diff"
echo "release_cm_mv = $&worst_rel"

* the pulls reach the rails
meas tran up1 find v(o1p) at=137n
meas tran down1 find v(o1p) at=325n
if up1 < 0.9
  echo "error: the pull to vdd did not reach the first integrator's output"
  quit 1
end
if down1 > 0.3
  echo "error: the pull to vss did not reach the first integrator's output"
  quit 1
end
meas tran rsth find v(xm.rst) at=500n
if rsth < 0.9
  echo "error: the master's array reset is not on through the hold"
  quit 1
end
if worst_peak > 20
  echo "error: an ota's differential output left 20 mV in the hold"
  quit 1
end
if abs(worst_cm) > 100
  echo "error: an ota output common mode sat more than 100 mV from vcm in the hold"
  quit 1
end
if abs(worst_rel) > 100
  echo "error: an ota output common mode sat more than 100 mV from vcm after release"
  quit 1
end
.endc
.end

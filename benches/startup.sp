bias and common-mode start-up with the clock running

* the supply ramps from zero in 100 ns and then in 10 us, with the bench clock driving clkgen;
* 24 cycles after each ramp bias_ratio is a unit nmos mirror at vbn over its tt current
* (9.91 uA) and cm_error_mv the larger common-mode error of the two otas over the 24th cycle
* the otas then get a 10 mV step on their own vcm pin, and the output common mode, sampled
* at the end of every period, gives the overshoot and the settling (to 10 % of the step) of
* each common-mode loop
* the integrators carry rin, rin2 and the real arrays at code 6 in fast mode; the DAC units are
* their rppd resistors and 0.2 pF a side stands in for the summer inputs

.param tramp=100n
.param tclk=12.5n
.param tclk0=0.1n
.param tstep={tramp+24*tclk+tclk/4}

vsup vdd 0 pwl(0 0 {tramp} {vdd})
vcm cm 0 {vcm}
vcmo cmo 0 pwl(0 {vcm} {tstep} {vcm} {tstep+0.1n} {vcm+0.01})

* bench clock, 50 ohm and 50 ps edges
* on the 10 us ramp the clock starts 1 us before the supply settles, because clkgen running
* through the whole ramp costs over 20 CPU-minutes; the 100 ns ramp has it from zero supply
vclk clks 0 pulse(0 {vdd} {tclk0} 50p 50p {tclk/2-50p} {tclk})
rclk clks clk 50
xclk clk ph1 ph2 bp dh stb stbb stbd ckr ckrb vdd 0 clkgen

xbias vdd 0 vbn vbp vbnc vbpc bias_gen
vmir cm dmir 0
xmir dmir vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* first integrator, input and dac resistors to vcm
xr1p cm g1p 0 rin
xr1n cm g1n 0 rin
xdp g1p cm 0 rppd w=1.4u l=377u b=0 m=7
xdn g1n cm 0 rppd w=1.4u l=377u b=0 m=7
xc1p o1p g1n 0 vdd vdd 0 vdd 0 0 vdd 0 0 0 0 vdd vdd vdd vdd 0 vdd 0 0 cap_array
xc1n o1n g1p 0 vdd vdd 0 vdd 0 0 vdd 0 0 0 0 vdd vdd vdd vdd 0 vdd 0 0 cap_array
xs1p o1p 0 cap_cmim w=11.5u l=11.5u m=1
xs1n o1n 0 cap_cmim w=11.5u l=11.5u m=1
xo1 g1p g1n o1p o1n cmo ph1 ph2 vbn vbp vbnc vbpc vdd 0 ota1

* second integrator
xr2p o1p g2p 0 rin2
xr2n o1n g2n 0 rin2
xc2p o2p g2n 0 vdd vdd 0 vdd 0 0 vdd 0 0 0 0 vdd vdd vdd vdd 0 vdd 0 0 cap_array_small
xc2n o2n g2p 0 vdd vdd 0 vdd 0 0 vdd 0 0 0 0 vdd vdd vdd vdd 0 vdd 0 0 cap_array_small
xs2p o2p 0 cap_cmim w=11.5u l=11.5u m=1
xs2n o2n 0 cap_cmim w=11.5u l=11.5u m=1
xo2 g2p g2n o2p o2n cmo ph1 ph2 vbn vbp vbnc vbpc vdd 0 ota2

.control
set num_threads=1
save v(o1p) v(o1n) v(o2p) v(o2n) i(vmir) v(cm)
foreach tr 100n 10u
  alterparam tramp=$tr
  let trv = $tr
  let tmax = 0.5n
  if trv > 1u
    alterparam tclk0=9u
    let tmax = 2n
  end
  reset
  let tm = $tr + 24*12.5n
  let ta = tm - 12.5n
  let tstop = tm + 40*12.5n + 1n
  tran 0.5n $&tstop 0 $&tmax uic
  let cm1 = (v(o1p)+v(o1n))/2-v(cm)
  let cm2 = (v(o2p)+v(o2n))/2-v(cm)
  meas tran e1 avg cm1 from=$&ta to=$&tm
  meas tran e2 avg cm2 from=$&ta to=$&tm
  meas tran imir find i(vmir) at=$&tm
  let ratio = imir/9.91u
  let err = 1000*max(abs(e1), abs(e2))
  echo "bias_ratio = $&ratio"
  echo "cm_error_mv = $&err"

  * common-mode step, sampled at the end of each period
  let k = 0
  let s1 = vector(40)
  let s2 = vector(40)
  while k < 40
    let tk = tm + (k+1)*12.5n - 0.1n
    meas tran c1k find cm1 at=$&tk
    meas tran c2k find cm2 at=$&tk
    let s1[k] = c1k
    let s2[k] = c2k
    let k = k + 1
  end
  meas tran c1a find cm1 at=$&tm
  meas tran c2a find cm2 at=$&tm
  let f1 = mean(s1[34,39])
  let f2 = mean(s2[34,39])
  let over1 = 100*(maximum(s1)-f1)/(f1-c1a)
  let over2 = 100*(maximum(s2)-f2)/(f2-c2a)
  let k = 39
  let n1 = -1
  let n2 = -1
  let band1 = 0.1*abs(f1-c1a)
  let band2 = 0.1*abs(f2-c2a)
  while k >= 0
    if abs(s1[k]-f1) > band1
      if n1 < 0
        let n1 = k + 1
      end
    end
    if abs(s2[k]-f2) > band2
      if n2 < 0
        let n2 = k + 1
      end
    end
    let k = k - 1
  end
  let settle1 = 12.5*max(n1, 0)
  let settle2 = 12.5*max(n2, 0)
  let step1 = 1000*(f1-c1a)
  let step2 = 1000*(f2-c2a)
  echo "ota1 common-mode step $&step1 mV, ota2 $&step2 mV"
  echo "cm_overshoot_ota1_pct = $&over1"
  echo "cm_overshoot_ota2_pct = $&over2"
  echo "cm_settling_ota1_ns = $&settle1"
  echo "cm_settling_ota2_ns = $&settle2"
end
.endc
.end

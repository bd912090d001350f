quantizer and clock generator, dc levels
.include spice/quantizer.spice
.include spice/dac.spice
.param tper=12.5n duty=0.5

* supplies ramp from zero, since the operating point of the latches does not converge at ss_cold
vdd vdd 0 pwl(0 0 1n {vdd})
vrefp vrefp 0 pwl(0 0 1n {vrefp})
vrefn vrefn 0 {vrefn}
vcm vcm 0 pwl(0 0 1n {vcm})

* unit bias
ibias vbp 0 10u
xbias vbp vbp vdd vdd sg13_lv_pmos w=6u l=1u ng=1 m=1

vclk clk_s 0 pulse(0 {vdd} 2n 100p 100p {duty*tper-100p} {tper})
rclk clk_s clk 50
xclkgen clk ph1 ph2 bp dh stb stbb stbd ckr ckrb vdd 0 clkgen

* the first cycle drives the top level whatever the power-up code, and each later cycle puts y
* in the middle of one output level, given the code fed back from the cycle before
vinp inp_s 0 pwl(0 0.5250 8.75n 0.5250 8.85n 0.3560 21.25n 0.3560 21.35n 0.4377 33.75n 0.4377 33.85n 0.4090 46.25n 0.4090 46.35n 0.2895 58.75n 0.2895 58.85n 0.2844 71.25n 0.2844 71.35n 0.2925 83.75n 0.2925 83.85n 0.3811 96.25n 0.3811 96.35n 0.3060 108.75n 0.3060 108.85n 0.4319 121.25n 0.4319 121.35n 0.4193 133.75n 0.4193 133.85n 0.5191 146.25n 0.5191 146.35n 0.4896 158.75n 0.4896 158.85n 0.3111 171.25n 0.3111 171.35n 0.3521 183.75n 0.3521 183.85n 0.3202 196.25n 0.3202 196.35n 0.4347 208.75n 0.4347 208.85n 0.5000 221.25n 0.5000 221.35n 0.5000)
rinp inp_s inp 50
vinn inn_s 0 pwl(0 0.2750 8.75n 0.2750 8.85n 0.4440 21.25n 0.4440 21.35n 0.3623 33.75n 0.3623 33.85n 0.3910 46.25n 0.3910 46.35n 0.5105 58.75n 0.5105 58.85n 0.5156 71.25n 0.5156 71.35n 0.5075 83.75n 0.5075 83.85n 0.4189 96.25n 0.4189 96.35n 0.4940 108.75n 0.4940 108.85n 0.3681 121.25n 0.3681 121.35n 0.3807 133.75n 0.3807 133.85n 0.2809 146.25n 0.2809 146.35n 0.3104 158.75n 0.3104 158.85n 0.4889 171.25n 0.4889 171.35n 0.4479 183.75n 0.4479 183.85n 0.4798 196.25n 0.4798 196.35n 0.3653 208.75n 0.3653 208.85n 0.3000 221.25n 0.3000 221.35n 0.3000)
rinn inn_s inn 50
vx1p x1p_s 0 pwl(0 0.5250 8.75n 0.5250 8.85n 0.3127 21.25n 0.3127 21.35n 0.2931 33.75n 0.2931 33.85n 0.3664 46.25n 0.3664 46.35n 0.4019 58.75n 0.4019 58.85n 0.3834 71.25n 0.3834 71.35n 0.2977 83.75n 0.2977 83.85n 0.4817 96.25n 0.4817 96.35n 0.3308 108.75n 0.3308 108.85n 0.5119 121.25n 0.5119 121.35n 0.3742 133.75n 0.3742 133.85n 0.2866 146.25n 0.2866 146.35n 0.3474 158.75n 0.3474 158.85n 0.3044 171.25n 0.3044 171.35n 0.4790 183.75n 0.4790 183.85n 0.4204 196.25n 0.4204 196.35n 0.3681 208.75n 0.3681 208.85n 0.5000 221.25n 0.5000 221.35n 0.5000)
rx1p x1p_s x1p 50
vx1n x1n_s 0 pwl(0 0.2750 8.75n 0.2750 8.85n 0.4873 21.25n 0.4873 21.35n 0.5069 33.75n 0.5069 33.85n 0.4336 46.25n 0.4336 46.35n 0.3981 58.75n 0.3981 58.85n 0.4166 71.25n 0.4166 71.35n 0.5023 83.75n 0.5023 83.85n 0.3183 96.25n 0.3183 96.35n 0.4692 108.75n 0.4692 108.85n 0.2881 121.25n 0.2881 121.35n 0.4258 133.75n 0.4258 133.85n 0.5134 146.25n 0.5134 146.35n 0.4526 158.75n 0.4526 158.85n 0.4956 171.25n 0.4956 171.35n 0.3210 183.75n 0.3210 183.85n 0.3796 196.25n 0.3796 196.35n 0.4319 208.75n 0.4319 208.85n 0.3000 221.25n 0.3000 221.35n 0.3000)
rx1n x1n_s x1n 50
vx2p x2p_s 0 pwl(0 0.5400 8.75n 0.5400 8.85n 0.5195 21.25n 0.5195 21.35n 0.4458 33.75n 0.4458 33.85n 0.3256 46.25n 0.3256 46.35n 0.4467 58.75n 0.4467 58.85n 0.4456 71.25n 0.4456 71.35n 0.4913 83.75n 0.4913 83.85n 0.3790 96.25n 0.3790 96.35n 0.4660 108.75n 0.4660 108.85n 0.4143 121.25n 0.4143 121.35n 0.3993 133.75n 0.3993 133.85n 0.4629 146.25n 0.4629 146.35n 0.3891 158.75n 0.3891 158.85n 0.5119 171.25n 0.5119 171.35n 0.3532 183.75n 0.3532 183.85n 0.3442 196.25n 0.3442 196.35n 0.4041 208.75n 0.4041 208.85n 0.5000 221.25n 0.5000 221.35n 0.5000)
rx2p x2p_s x2p 50
vx2n x2n_s 0 pwl(0 0.2600 8.75n 0.2600 8.85n 0.2805 21.25n 0.2805 21.35n 0.3542 33.75n 0.3542 33.85n 0.4744 46.25n 0.4744 46.35n 0.3533 58.75n 0.3533 58.85n 0.3544 71.25n 0.3544 71.35n 0.3087 83.75n 0.3087 83.85n 0.4210 96.25n 0.4210 96.35n 0.3340 108.75n 0.3340 108.85n 0.3857 121.25n 0.3857 121.35n 0.4007 133.75n 0.4007 133.85n 0.3371 146.25n 0.3371 146.35n 0.4109 158.75n 0.4109 158.85n 0.2881 171.25n 0.2881 171.35n 0.4468 183.75n 0.4468 183.85n 0.4558 196.25n 0.4558 196.35n 0.3959 208.75n 0.3959 208.85n 0.3000 221.25n 0.3000 221.35n 0.3000)
rx2n x2n_s x2n 50

xquantizer inp inn x1p x1n x2p x2n q6 q5 q4 q3 q2 q1 q0 d6 d5 d4 d3 d2 d1 d0
+ vrefp vrefn vcm ph1 ph2 bp dh stbb stbd vbp vdd 0 quantizer
xdac d6 d5 d4 d3 d2 d1 d0 vgp vgn q6 q5 q4 q3 q2 q1 q0 vrefp vrefn ckr ckrb vdd 0 dac
vgp vgp 0 {vcm}
vgn vgn 0 {vcm}

.control
save v(vdd) i(vdd) i(vrefp) v(xquantizer.yp) v(xquantizer.yn) v(clk) v(ph1) v(ph2) v(bp) v(dh) v(stb) v(ckr) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) i(vinp) i(vinn) i(vx1p) i(vx1n) i(vx2p) i(vx2n)
tran 10p 240.5n 0 200p
linearize v(vdd) i(vdd) i(vrefp) v(xquantizer.yp) v(xquantizer.yn) v(clk) v(ph1) v(ph2) v(bp) v(dh) v(stb) v(ckr) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) i(vinp) i(vinn) i(vx1p) i(vx1n) i(vx2p) i(vx2n)
compose expected values 7 3 4 0 7 1 6 2 5 5 2 6 1 7 0 4 3
let step = 10e-12
let period = 12.5e-9
let count = 19
let start = 2e-9
let half = vecmax(v(vdd)) / 2
let first = 1

* codes read 5 ns after each rising edge, ahead of the retiming edge
let wrong = 0
let n = first
while n lt length(expected)
  let at = floor((start + n * period + 5e-9) / step + 0.5)
  let bad = 0
  let k = 0
  while k lt 7
    let level = 0
    if k eq 0
      let level = v(d0)[at]
    end
    if k eq 1
      let level = v(d1)[at]
    end
    if k eq 2
      let level = v(d2)[at]
    end
    if k eq 3
      let level = v(d3)[at]
    end
    if k eq 4
      let level = v(d4)[at]
    end
    if k eq 5
      let level = v(d5)[at]
    end
    if k eq 6
      let level = v(d6)[at]
    end
    let bit = level gt half
    let want = expected[n] gt k
    if bit ne want
      let bad = 1
    end
    let k = k + 1
  end
  let wrong = wrong + bad
  let n = n + 1
end

* decision time: rising edge to the last changed output crossing half the supply
let decision = 0
let missing = 0
let n = first
while n lt length(expected)
  let low = expected[n]
  let high = expected[n - 1]
  if low gt high
    let low = expected[n - 1]
    let high = expected[n]
  end
  let edge = start + n * period + 50e-12
  let k = low
  while k lt high
    let i = floor(edge / step + 0.5)
    let stop = i + 600
    let found = 0
    while i lt stop
      let level = 0
      if k eq 0
        let level = v(d0)[i]
      end
      if k eq 1
        let level = v(d1)[i]
      end
      if k eq 2
        let level = v(d2)[i]
      end
      if k eq 3
        let level = v(d3)[i]
      end
      if k eq 4
        let level = v(d4)[i]
      end
      if k eq 5
        let level = v(d5)[i]
      end
      if k eq 6
        let level = v(d6)[i]
      end
      let bit = level gt half
      let want = expected[n] gt k
      if bit eq want
        let found = 1
        let delay = i * step - edge
        if delay gt decision
          let decision = delay
        end
        let i = stop
      end
      let i = i + 1
    end
    if found eq 0
      let missing = missing + 1
    end
    let k = k + 1
  end
  let n = n + 1
end

* input capacitance of each branch from the charge drawn in the last period, inputs at +-0.1 v
let window_from = floor((start + (count - 1) * period) / step)
let window_to = floor((start + count * period) / step)
let cin_u_ff = (mean(i(vinn)[window_from, window_to]) - mean(i(vinp)[window_from, window_to])) * period / 0.2 * 1e15
let cin_x1_ff = (mean(i(vx1n)[window_from, window_to]) - mean(i(vx1p)[window_from, window_to])) * period / 0.2 * 1e15
let cin_x2_ff = (mean(i(vx2n)[window_from, window_to]) - mean(i(vx2p)[window_from, window_to])) * period / 0.2 * 1e15

* phase edges after the clock edges of the second cycle, from the 50 % points
let rise_at = -1
let index = floor((start + period - 1e-9) / step)
let stop = index + 200
while index lt stop
  if v(clk)[index] gt half
    let rise_at = index * step
    let index = stop
  end
  let index = index + 1
end
let fall_at = -1
let index = floor((rise_at + 1e-9) / step)
let stop = index + 1000
while index lt stop
  if v(clk)[index] le half
    let fall_at = index * step
    let index = stop
  end
  let index = index + 1
end
let ph2_fall_ns = -1
let index = floor(rise_at / step)
let stop = index + 600
while index lt stop
  if v(ph2)[index] le half
    let ph2_fall_ns = (index * step - rise_at) * 1e9
    let index = stop
  end
  let index = index + 1
end
let bp_fall_ns = -1
let index = floor(rise_at / step)
let stop = index + 600
while index lt stop
  if v(bp)[index] le half
    let bp_fall_ns = (index * step - rise_at) * 1e9
    let index = stop
  end
  let index = index + 1
end
let ph1_rise_ns = -1
let index = floor(rise_at / step)
let stop = index + 600
while index lt stop
  if v(ph1)[index] gt half
    let ph1_rise_ns = (index * step - rise_at) * 1e9
    let index = stop
  end
  let index = index + 1
end
let stb_rise_ns = -1
let index = floor(rise_at / step)
let stop = index + 600
while index lt stop
  if v(stb)[index] gt half
    let stb_rise_ns = (index * step - rise_at) * 1e9
    let index = stop
  end
  let index = index + 1
end
let ph1_fall_ns = -1
let index = floor(fall_at / step)
let stop = index + 600
while index lt stop
  if v(ph1)[index] le half
    let ph1_fall_ns = (index * step - fall_at) * 1e9
    let index = stop
  end
  let index = index + 1
end
let ph2_rise_ns = -1
let index = floor(fall_at / step)
let stop = index + 600
while index lt stop
  if v(ph2)[index] gt half
    let ph2_rise_ns = (index * step - fall_at) * 1e9
    let index = stop
  end
  let index = index + 1
end
let bp_rise_ns = -1
let index = floor(fall_at / step)
let stop = index + 600
while index lt stop
  if v(bp)[index] gt half
    let bp_rise_ns = (index * step - fall_at) * 1e9
    let index = stop
  end
  let index = index + 1
end
let ckr_fall_ns = -1
let index = floor(fall_at / step)
let stop = index + 600
while index lt stop
  if v(ckr)[index] le half
    let ckr_fall_ns = (index * step - fall_at) * 1e9
    let index = stop
  end
  let index = index + 1
end
let stb_fall_ns = -1
let index = floor(fall_at / step)
let stop = index + 600
while index lt stop
  if v(stb)[index] le half
    let stb_fall_ns = (index * step - fall_at) * 1e9
    let index = stop
  end
  let index = index + 1
end

* supply power and reference current over the checked cycles, the bias diode included
let window_from = floor((start + period) / step)
let window_to = floor((start + (count - 2) * period) / step)
let vdd_power_uw = -mean(i(vdd)[window_from, window_to] * v(vdd)[window_from, window_to]) * 1e6
let vrefp_current_ua = -mean(i(vrefp)[window_from, window_to]) * 1e6

let dh_rise_ns = -1
let index = floor(rise_at / step)
let stop = index + 600
while index lt stop
  if v(dh)[index] gt half
    let dh_rise_ns = (index * step - rise_at) * 1e9
    let index = stop
  end
  let index = index + 1
end
let dh_fall_ns = -1
let index = floor(fall_at / step)
let stop = index + 600
while index lt stop
  if v(dh)[index] le half
    let dh_fall_ns = (index * step - fall_at) * 1e9
    let index = stop
  end
  let index = index + 1
end

* summer gain at the strobe of the last cycle, where the design weights give y = 0.752 v
let gain_at = -1
let index = floor((start + (count - 1) * period) / step)
let stop = index + 600
while index lt stop
  if v(stb)[index] gt half
    let gain_at = index
    let index = stop
  end
  let index = index + 1
end
let summer_gain = (v(xquantizer.yp)[gain_at] - v(xquantizer.yn)[gain_at]) / 0.752
let summer_cm_v = (v(xquantizer.yp)[gain_at] + v(xquantizer.yn)[gain_at]) / 2

let checked = length(expected) - first
let wrong_codes = wrong + missing
let latch_decision_ns = decision * 1e9
echo "checked_codes = $&checked"
echo "wrong_codes = $&wrong_codes"
echo "latch_decision_ns = $&latch_decision_ns"
echo "summer_gain = $&summer_gain"
echo "summer_cm_v = $&summer_cm_v"
echo "vdd_power_uw = $&vdd_power_uw"
echo "vrefp_current_ua = $&vrefp_current_ua"
echo "cin_u_ff = $&cin_u_ff"
echo "cin_x1_ff = $&cin_x1_ff"
echo "cin_x2_ff = $&cin_x2_ff"
echo "ph2_fall_ns = $&ph2_fall_ns"
echo "bp_fall_ns = $&bp_fall_ns"
echo "ph1_rise_ns = $&ph1_rise_ns"
echo "stb_rise_ns = $&stb_rise_ns"
echo "ph1_fall_ns = $&ph1_fall_ns"
echo "ph2_rise_ns = $&ph2_rise_ns"
echo "bp_rise_ns = $&bp_rise_ns"
echo "ckr_fall_ns = $&ckr_fall_ns"
echo "stb_fall_ns = $&stb_fall_ns"
echo "dh_rise_ns = $&dh_rise_ns"
echo "dh_fall_ns = $&dh_fall_ns"
.endc
.end

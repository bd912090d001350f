comparator offsets, quantizer driven from the summer, bisection by alterparam
.include spice/quantizer.spice
.param tper=12.5n l0=-0.19 l1=-0.125 l2=-0.06 l3=0 l4=0.06 l5=0.125 l6=0.19

* supplies ramp from zero, since the operating point of the latches does not converge at ss_cold
vdd vdd 0 pwl(0 0 1n {vdd})
vrefp vrefp 0 pwl(0 0 1n {vrefp})
vrefn vrefn 0 {vrefn}
vcm vcm 0 pwl(0 0 1n {vcm})

xbias vdd 0 vbn vbp vbnc vbpc bias_gen

vclk clk_s 0 pulse(0 {vdd} 2n 100p 100p {tper/2-100p} {tper})
rclk clk_s clk 50
xclkgen clk ph1 ph2 bp dh stb stbb stbd ckr ckrb vdd 0 clkgen

* u, x1 and x2 carry the same differential level lk, held for the cycle that tests comparator k
* (the third to the ninth), and changed 0.5 ns into the tracking before it
vinp inp_s 0 pwl(0 {vcm+l0/2}
+ {2n+2.5*tper+0.5n} {vcm+l0/2} {2n+2.5*tper+0.6n} {vcm+l1/2}
+ {2n+3.5*tper+0.5n} {vcm+l1/2} {2n+3.5*tper+0.6n} {vcm+l2/2}
+ {2n+4.5*tper+0.5n} {vcm+l2/2} {2n+4.5*tper+0.6n} {vcm+l3/2}
+ {2n+5.5*tper+0.5n} {vcm+l3/2} {2n+5.5*tper+0.6n} {vcm+l4/2}
+ {2n+6.5*tper+0.5n} {vcm+l4/2} {2n+6.5*tper+0.6n} {vcm+l5/2}
+ {2n+7.5*tper+0.5n} {vcm+l5/2} {2n+7.5*tper+0.6n} {vcm+l6/2})
vinn inn_s 0 pwl(0 {vcm-l0/2}
+ {2n+2.5*tper+0.5n} {vcm-l0/2} {2n+2.5*tper+0.6n} {vcm-l1/2}
+ {2n+3.5*tper+0.5n} {vcm-l1/2} {2n+3.5*tper+0.6n} {vcm-l2/2}
+ {2n+4.5*tper+0.5n} {vcm-l2/2} {2n+4.5*tper+0.6n} {vcm-l3/2}
+ {2n+5.5*tper+0.5n} {vcm-l3/2} {2n+5.5*tper+0.6n} {vcm-l4/2}
+ {2n+6.5*tper+0.5n} {vcm-l4/2} {2n+6.5*tper+0.6n} {vcm-l5/2}
+ {2n+7.5*tper+0.5n} {vcm-l5/2} {2n+7.5*tper+0.6n} {vcm-l6/2})
rinp inp_s inp 50
rinn inn_s inn 50
rx1p inp_s x1p 50
rx1n inn_s x1n 50
rx2p inp_s x2p 50
rx2n inn_s x2n 50

* the direct path is held at code 4, so that no decision moves the summer output. The dac units
* are left off to save time, since they load only d, after the latch has decided.
vhi hi 0 {vdd}
xquantizer inp inn x1p x1n x2p x2n 0 0 0 hi hi hi hi d6 d5 d4 d3 d2 d1 d0
+ vrefp vrefn vcm ph1 ph2 bp dh stbb stbd vbp vdd 0 quantizer

.control
set num_threads=1
let step = 10e-12
let period = 12.5e-9
let start = 2e-9
let window = 12e-3
let runs = 4
save v(clk) v(stb) v(xquantizer.yp) v(xquantizer.yn) v(xquantizer.t0) v(xquantizer.t1) v(xquantizer.t2)
+ v(xquantizer.t3) v(xquantizer.t4) v(xquantizer.t5) v(xquantizer.t6) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)

* offset of comparator k, referred to its input (yp - yn at the strobe): the summer output at which
* it switches, less its ladder threshold t_k - t_(6-k). Positive means it needs more than its
* threshold. Each run tests every comparator once and halves its bracket, which starts at the
* threshold +-12 mV and ends 1.5 mV wide.
let levels = vector(7)
let levels[0] = -0.19
let levels[1] = -0.125
let levels[2] = -0.06
let levels[3] = 0
let levels[4] = 0.06
let levels[5] = 0.125
let levels[6] = 0.19
let thresholds = vector(7)
let low = vector(7)
let high = vector(7)
let seen_low = vector(7) * 0
let seen_high = vector(7) * 0
let held = vector(7)
let gain = 0
let shift = 0

let run = 0
while run lt runs
  let l = levels[0]
  alterparam l0 = $&l
  let l = levels[1]
  alterparam l1 = $&l
  let l = levels[2]
  alterparam l2 = $&l
  let l = levels[3]
  alterparam l3 = $&l
  let l = levels[4]
  alterparam l4 = $&l
  let l = levels[5]
  alterparam l5 = $&l
  let l = levels[6]
  alterparam l6 = $&l
  reset
  tran 10p 107.5n 0 200p
  linearize v(clk) v(stb) v(xquantizer.yp) v(xquantizer.yn) v(xquantizer.t0) v(xquantizer.t1) v(xquantizer.t2)
+ v(xquantizer.t3) v(xquantizer.t4) v(xquantizer.t5) v(xquantizer.t6) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)
  let half = vecmax(v(clk)) / 2
  let y = v(xquantizer.yp) - v(xquantizer.yn)

* strobe delay from the rising clock edge, taken in the second cycle
  let strobe = -1
  let index = floor((start + period) / step)
  let stop = index + 600
  while index lt stop
    if v(stb)[index] gt half
      let strobe = index * step - start - period
      let index = stop
    end
    let index = index + 1
  end
  if strobe lt 0
    echo "comparator_offset: no strobe within 6 ns of the clock edge"
    quit 1
  end

* summer output at the strobe, and the decision 5 ns after the edge, ahead of the retiming edge
  let bits = vector(7)
  let k = 0
  while k lt 7
    let edge = start + (k + 2) * period
    let held[k] = y[floor((edge + strobe) / step + 0.5)]
    let at = floor((edge + 5e-9) / step + 0.5)
    if k eq 0
      let bits[k] = v(d0)[at] gt half
    end
    if k eq 1
      let bits[k] = v(d1)[at] gt half
    end
    if k eq 2
      let bits[k] = v(d2)[at] gt half
    end
    if k eq 3
      let bits[k] = v(d3)[at] gt half
    end
    if k eq 4
      let bits[k] = v(d4)[at] gt half
    end
    if k eq 5
      let bits[k] = v(d5)[at] gt half
    end
    if k eq 6
      let bits[k] = v(d6)[at] gt half
    end
    let k = k + 1
  end

* ladder thresholds ahead of the last edge, and the summer's gain from the first run's levels
  if run eq 0
    let at = floor((start + 8 * period - 0.2e-9) / step + 0.5)
    let taps = vector(7)
    let taps[0] = v(xquantizer.t0)[at]
    let taps[1] = v(xquantizer.t1)[at]
    let taps[2] = v(xquantizer.t2)[at]
    let taps[3] = v(xquantizer.t3)[at]
    let taps[4] = v(xquantizer.t4)[at]
    let taps[5] = v(xquantizer.t5)[at]
    let taps[6] = v(xquantizer.t6)[at]
    let k = 0
    while k lt 7
      let thresholds[k] = taps[k] - taps[6 - k]
      let low[k] = thresholds[k] - window
      let high[k] = thresholds[k] + window
      let k = k + 1
    end
    let gain = (mean(levels * held) - mean(levels) * mean(held)) / (mean(levels * levels) - mean(levels) * mean(levels))
    let shift = mean(held) - gain * mean(levels)
    if gain le 0
      echo "comparator_offset: the summer output does not rise with its inputs"
      quit 1
    end
  end

  let k = 0
  while k lt 7
    if bits[k] gt 0.5
      if held[k] lt high[k]
        let high[k] = held[k]
        let seen_high[k] = 1
      end
    else
      if held[k] gt low[k]
        let low[k] = held[k]
        let seen_low[k] = 1
      end
    end
    let levels[k] = ((low[k] + high[k]) / 2 - shift) / gain
    let k = k + 1
  end
  let run = run + 1
end

let offsets = vector(7)
let offset_max_mv = 0
let k = 0
while k lt 7
  if seen_low[k] * seen_high[k] lt 0.5
    echo "comparator_offset: comparator $&k did not switch within 12 mV of its threshold"
    quit 1
  end
  let offsets[k] = ((low[k] + high[k]) / 2 - thresholds[k]) * 1e3
  if abs(offsets[k]) gt offset_max_mv
    let offset_max_mv = abs(offsets[k])
  end
  let k = k + 1
end

let offset_0_mv = offsets[0]
let offset_1_mv = offsets[1]
let offset_2_mv = offsets[2]
let offset_3_mv = offsets[3]
let offset_4_mv = offsets[4]
let offset_5_mv = offsets[5]
let offset_6_mv = offsets[6]
let bracket_mv = vecmax(high - low) * 1e3
echo "offset_0_mv = $&offset_0_mv"
echo "offset_1_mv = $&offset_1_mv"
echo "offset_2_mv = $&offset_2_mv"
echo "offset_3_mv = $&offset_3_mv"
echo "offset_4_mv = $&offset_4_mv"
echo "offset_5_mv = $&offset_5_mv"
echo "offset_6_mv = $&offset_6_mv"
echo "offset_max_mv = $&offset_max_mv"
echo "bracket_mv = $&bracket_mv"
echo "summer_input_gain = $&gain"
.endc
.end

master comparator threshold against the divider tap, master_rc driven as in a trial, bisection by alterparam
.param tper=12.5n settle=12 t0=2n e0={t0+50p}
.param l0=0.25 l1=0.25 l2=0.25 l3=0.25 l4=0.25 l5=0.25 l6=0.25 l7=0.25

* supplies ramp from zero, since the operating point of the latches does not converge at ss_cold
vdd vdd 0 pwl(0 0 1n {vdd})
vrefp vrefp 0 pwl(0 0 1n {vrefp})
vrefn vrefn 0 {vrefn}
vcm vcm 0 pwl(0 0 1n {vcm})

xbias vdd 0 vbn vbp vbnc vbpc bias_gen

vclk clk_s 0 pulse(0 {vdd} {t0} 100p 100p {tper/2-100p} {tper})
rclk clk_s clk 50

* tune_sar's outputs, which change on the rising edge through a 100 ps bridge. The settling wait
* (m_reset high, m_int low) is followed by eight trials of four cycles each.
vmint m_int 0 pulse(0 {vdd} {e0+settle*tper} 100p 100p {tper-100p} {4*tper})
vmreset m_reset 0 pulse({vdd} 0 {e0+(settle+1)*tper} 100p 100p {2*tper-100p} {4*tper})
vmcmp m_cmp 0 pulse(0 {vdd} {e0+(settle+3)*tper} 100p 100p {tper-100p} {4*tper})

* differential output rise of trial k, a ramp over the window held to the middle of the strobe
* cycle, where the arrays are shorted again
vrise rise 0 pwl(0 0
+ {e0+(settle+1)*tper} 0 {e0+(settle+2)*tper} {l0}
+ {e0+(settle+3.5)*tper} {l0} {e0+(settle+3.5)*tper+0.5n} 0
+ {e0+(settle+5)*tper} 0 {e0+(settle+6)*tper} {l1}
+ {e0+(settle+7.5)*tper} {l1} {e0+(settle+7.5)*tper+0.5n} 0
+ {e0+(settle+9)*tper} 0 {e0+(settle+10)*tper} {l2}
+ {e0+(settle+11.5)*tper} {l2} {e0+(settle+11.5)*tper+0.5n} 0
+ {e0+(settle+13)*tper} 0 {e0+(settle+14)*tper} {l3}
+ {e0+(settle+15.5)*tper} {l3} {e0+(settle+15.5)*tper+0.5n} 0
+ {e0+(settle+17)*tper} 0 {e0+(settle+18)*tper} {l4}
+ {e0+(settle+19.5)*tper} {l4} {e0+(settle+19.5)*tper+0.5n} 0
+ {e0+(settle+21)*tper} 0 {e0+(settle+22)*tper} {l5}
+ {e0+(settle+23.5)*tper} {l5} {e0+(settle+23.5)*tper+0.5n} 0
+ {e0+(settle+25)*tper} 0 {e0+(settle+26)*tper} {l6}
+ {e0+(settle+27.5)*tper} {l6} {e0+(settle+27.5)*tper+0.5n} 0
+ {e0+(settle+29)*tper} 0 {e0+(settle+30)*tper} {l7}
+ {e0+(settle+31.5)*tper} {l7} {e0+(settle+31.5)*tper+0.5n} 0)
eoutp outp vcm rise 0 0.5
eoutn outn vcm rise 0 -0.5

* the master OTA is replaced by the sources above, so its virtual grounds are held at vcm
xrc vcm vcm outp outn rst vrefp vrefn vcm clk m_reset m_int m_cmp cmp vbp vdd 0 master_rc

.control
set num_threads=1
let step = 10e-12
let start = 2e-9
let trials = 8
let runs = 3
let window = 20e-3
compose order values 0 7 3 4 1 6 2 5

* every vector is made before the first analysis, so that it outlives each run's plot
let tap_estimate = 0
let period = 0
let settle = 0
let low = 0
let high = 0
let seen_low = 0
let seen_high = 0
let latch_low = 0
let latch_high = 0
let crossed = 0
let gain = 0
let tap = 0
let levels = vector(8)
let rises = vector(8)
let latch = vector(8)
let taps = vector(8)
let inputs = vector(8)
let preamp_gain = 0
let bits = vector(8)
let next_low = 0
let next_high = 0
let edge = 0
let at = 0
let half = 0
let stop = 0
let l = 0
let k = 0
let run = 0
let threshold = 0
let latch_offset = 0
let latch_share = 0
let front_share = 0
let bracket = 0
let tap_mv = 0
save v(vrefp) v(clk) v(cmp) v(m_cmp) v(rise) v(vrefn) v(xrc.vth) v(xrc.dp) v(xrc.dn) v(xrc.xp) v(xrc.xn)

* centre of the first bracket, the tap as trimmed, from the references after their ramp
tran 10p 2n
let tap_estimate = (v(vrefp)[length(v(vrefp)) - 1] - v(vrefn)[length(v(vrefn)) - 1]) / 3 * (1 - 0.0122)

let period = 12.5e-9
let settle = 12
alterparam tper = $&period
alterparam settle = $&settle

* each run spreads the eight trials evenly inside the bracket, in an order that alternates
* between its halves as a search does, and keeps the two neighbours of the switching level
let low = tap_estimate - window
let high = tap_estimate + window
while run lt runs
  let k = 0
  while k lt trials
    let levels[k] = low + (high - low) * (order[k] + 1) / (trials + 1)
    let k = k + 1
  end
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
  let l = levels[7]
  alterparam l7 = $&l
  reset
  let stop = start + (settle + 4 * trials) * period
  tran 10p $&stop 0 200p
  linearize v(clk) v(cmp) v(m_cmp) v(rise) v(vrefn) v(xrc.vth) v(xrc.dp) v(xrc.dn) v(xrc.xp) v(xrc.xn)
  let half = vecmax(v(clk)) / 2

* the output rise, the tap, the preamplifier input and the latch input just ahead of the
* strobe, and the decision that tune_sar takes at the next rising edge
  let k = 0
  while k lt trials
    let edge = start + 50e-12 + (settle + 4 * k + 3) * period
    let at = floor((edge - 0.2e-9) / step + 0.5)
    let rises[k] = v(rise)[at]
    let taps[k] = v(xrc.vth)[at] - v(vrefn)[at]
    let latch[k] = v(xrc.dp)[at] - v(xrc.dn)[at]
    let inputs[k] = v(xrc.xp)[at] - v(xrc.xn)[at]
    let at = floor((edge + period - 0.3e-9) / step + 0.5)
    let bits[k] = v(cmp)[at] gt half
    let k = k + 1
  end
  let tap = mean(taps)

* gains to the latch input from the output rise and from the preamplifier input, from the
* widest run
  if run eq 0
    let gain = (mean(rises * latch) - mean(rises) * mean(latch)) / (mean(rises * rises) - mean(rises) * mean(rises))
    let preamp_gain = (mean(inputs * latch) - mean(inputs) * mean(latch)) / (mean(inputs * inputs) - mean(inputs) * mean(inputs))
  end

  let next_low = low
  let next_high = high
  let k = 0
  while k lt trials
    if bits[k] gt 0.5
      if rises[k] lt next_high
        let next_high = rises[k]
        let latch_high = latch[k]
        let seen_high = 1
      end
    else
      if rises[k] gt next_low
        let next_low = rises[k]
        let latch_low = latch[k]
        let seen_low = 1
      end
    end
    let k = k + 1
  end
  if next_low gt next_high
    let crossed = crossed + 1
  end
  let low = next_low
  let high = next_high
  let run = run + 1
end

if seen_low * seen_high lt 0.5
  echo "master_comparator_offset: no switching within 20 mV of the tap"
  quit 1
end

* the latch input at the switching level is the latch's own offset. Referred through the gain,
* it is the latch's share of the threshold, and the rest comes before the latch.
let threshold = ((low + high) / 2 - tap) * 1e3
let latch_offset = (latch_low + latch_high) / 2 * 1e3
let latch_share = latch_offset / gain
let front_share = threshold - latch_share
let bracket = (high - low) * 1e3
let tap_mv = tap * 1e3
echo "threshold_mv = $&threshold"
echo "latch_offset_mv = $&latch_offset"
echo "latch_gain = $&gain"
echo "preamp_gain = $&preamp_gain"
echo "latch_share_mv = $&latch_share"
echo "front_share_mv = $&front_share"
echo "bracket_mv = $&bracket"
echo "tap_mv = $&tap_mv"
echo "crossed = $&crossed"
.endc
.end

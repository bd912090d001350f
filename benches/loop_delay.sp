loop delay from the sampling edge to the dac current in int1, both modes at 45, 50 and 55 % duty
.include spice/quantizer.spice
.include spice/dac.spice
.include spice/integ1.spice
.include spice/integ2.spice
.param tper=12.5n duty=0.5 fast=1 code3=0 code2=1 code1=1 code0=0
.param v0=0 v1=0 v2=0 v3=0 v4=0 v5=0 v6=0 v7=0 v8=0 v9=0 v10=0 v11=0 v12=0 v13=0 v14=0
.param step2=0.02

* the whole-modulator decks' tolerances: at reltol 1e-4 and without klu a fast period cost 40 s
.option reltol=2e-3 vntol=1e-5 abstol=1e-10 klu

* a 1 TOhm shunt on every node. ff_cold stopped with "timestep too small" at vrefp, 1.4 ns after
* a rising edge in slow mode, and ran through once this shunt and the slow-mode calibration were
* both in; which of the two cured it is not known
.option rshunt=1e12

* supplies ramp from zero, since the operating point of the latches does not converge at ss_cold
vsup vdd 0 pwl(0 0 1n {vdd})
vrefp_src vrefp_s 0 pwl(0 0 1n {vrefp})
rrefp vrefp_s vrefp 2
crefp vrefp 0 100p
vrefn_src vrefn_s 0 {vrefn}
rrefn vrefn_s vrefn 2
crefn vrefn 0 100p
vcm_src vcm_s 0 pwl(0 0 1n {vcm})
rcm vcm_s vcm 2
ccm vcm 0 100p

xbias vdd 0 vbn vbp vbnc vbpc bias_gen

* time points every 0.25 ns from 1.25 to 4 ns after each clock edge, where the strobe chain flips
* and the comparators latch; without them ff_cold stopped with "timestep too small" 1.4 ns after
* an edge. The sources drive nothing but their own resistors.
vcomb1 comb1 0 pulse(0 1 3.25n 0.25n 0.25n 0.25n {tper/2})
rcomb1 comb1 0 1k
vcomb2 comb2 0 pulse(0 1 4.25n 0.25n 0.25n 0.25n {tper/2})
rcomb2 comb2 0 1k
vcomb3 comb3 0 pulse(0 1 5.25n 0.25n 0.25n 0.25n {tper/2})
rcomb3 comb3 0 1k

vclk clk_s 0 pulse(0 {vdd} 2n 100p 100p {duty*tper-100p} {tper})
rclk clk_s clk 50
xclkgen clk ph1 ph2 bp dh stb stbb stbd ckr ckrb vdd 0 clkgen

* capacitor arrays at code 6, the search's code at tt
vmode mode 0 {fast*vdd}
vb3 b3 0 {code3*vdd}
vb2 b2 0 {code2*vdd}
vb1 b1 0 {code1*vdd}
vb0 b0 0 {code0*vdd}
xdec b3 b2 b1 b0 mode gf3 gf2 gf1 gf0 tf3 tf2 tf1 tf0 gs3 gs2 gs1 gs0 ts3 ts2 ts1 ts0 gsf tsf vdd 0 code_decoder

* u, x1 and x2 of the summer carry one differential level vk for the decision at rising edge k,
* changed 0.5 ns into the tracking before it
vinp lev_p 0 pwl(0 {vcm+v0/2}
+ {2n+0*tper+duty*tper+0.5n} {vcm+v0/2} {2n+0*tper+duty*tper+0.6n} {vcm+v1/2}
+ {2n+1*tper+duty*tper+0.5n} {vcm+v1/2} {2n+1*tper+duty*tper+0.6n} {vcm+v2/2}
+ {2n+2*tper+duty*tper+0.5n} {vcm+v2/2} {2n+2*tper+duty*tper+0.6n} {vcm+v3/2}
+ {2n+3*tper+duty*tper+0.5n} {vcm+v3/2} {2n+3*tper+duty*tper+0.6n} {vcm+v4/2}
+ {2n+4*tper+duty*tper+0.5n} {vcm+v4/2} {2n+4*tper+duty*tper+0.6n} {vcm+v5/2}
+ {2n+5*tper+duty*tper+0.5n} {vcm+v5/2} {2n+5*tper+duty*tper+0.6n} {vcm+v6/2}
+ {2n+6*tper+duty*tper+0.5n} {vcm+v6/2} {2n+6*tper+duty*tper+0.6n} {vcm+v7/2}
+ {2n+7*tper+duty*tper+0.5n} {vcm+v7/2} {2n+7*tper+duty*tper+0.6n} {vcm+v8/2}
+ {2n+8*tper+duty*tper+0.5n} {vcm+v8/2} {2n+8*tper+duty*tper+0.6n} {vcm+v9/2}
+ {2n+9*tper+duty*tper+0.5n} {vcm+v9/2} {2n+9*tper+duty*tper+0.6n} {vcm+v10/2}
+ {2n+10*tper+duty*tper+0.5n} {vcm+v10/2} {2n+10*tper+duty*tper+0.6n} {vcm+v11/2}
+ {2n+11*tper+duty*tper+0.5n} {vcm+v11/2} {2n+11*tper+duty*tper+0.6n} {vcm+v12/2}
+ {2n+12*tper+duty*tper+0.5n} {vcm+v12/2} {2n+12*tper+duty*tper+0.6n} {vcm+v13/2}
+ {2n+13*tper+duty*tper+0.5n} {vcm+v13/2} {2n+13*tper+duty*tper+0.6n} {vcm+v14/2})
vinn lev_n 0 pwl(0 {vcm-v0/2}
+ {2n+0*tper+duty*tper+0.5n} {vcm-v0/2} {2n+0*tper+duty*tper+0.6n} {vcm-v1/2}
+ {2n+1*tper+duty*tper+0.5n} {vcm-v1/2} {2n+1*tper+duty*tper+0.6n} {vcm-v2/2}
+ {2n+2*tper+duty*tper+0.5n} {vcm-v2/2} {2n+2*tper+duty*tper+0.6n} {vcm-v3/2}
+ {2n+3*tper+duty*tper+0.5n} {vcm-v3/2} {2n+3*tper+duty*tper+0.6n} {vcm-v4/2}
+ {2n+4*tper+duty*tper+0.5n} {vcm-v4/2} {2n+4*tper+duty*tper+0.6n} {vcm-v5/2}
+ {2n+5*tper+duty*tper+0.5n} {vcm-v5/2} {2n+5*tper+duty*tper+0.6n} {vcm-v6/2}
+ {2n+6*tper+duty*tper+0.5n} {vcm-v6/2} {2n+6*tper+duty*tper+0.6n} {vcm-v7/2}
+ {2n+7*tper+duty*tper+0.5n} {vcm-v7/2} {2n+7*tper+duty*tper+0.6n} {vcm-v8/2}
+ {2n+8*tper+duty*tper+0.5n} {vcm-v8/2} {2n+8*tper+duty*tper+0.6n} {vcm-v9/2}
+ {2n+9*tper+duty*tper+0.5n} {vcm-v9/2} {2n+9*tper+duty*tper+0.6n} {vcm-v10/2}
+ {2n+10*tper+duty*tper+0.5n} {vcm-v10/2} {2n+10*tper+duty*tper+0.6n} {vcm-v11/2}
+ {2n+11*tper+duty*tper+0.5n} {vcm-v11/2} {2n+11*tper+duty*tper+0.6n} {vcm-v12/2}
+ {2n+12*tper+duty*tper+0.5n} {vcm-v12/2} {2n+12*tper+duty*tper+0.6n} {vcm-v13/2}
+ {2n+13*tper+duty*tper+0.5n} {vcm-v13/2} {2n+13*tper+duty*tper+0.6n} {vcm-v14/2})
rup lev_p up 50
run lev_n un 50
rx1p lev_p sx1p 50
rx1n lev_n sx1n 50
rx2p lev_p sx2p 50
rx2n lev_n sx2n 50

* loop path as the top level wires it: comparators decide c6..c0 at the rising edge, the dac
* retimes them into d6..d0 on the falling edge and steers its units into int1's virtual grounds
xquant up un sx1p sx1n sx2p sx2n d6 d5 d4 d3 d2 d1 d0 c6 c5 c4 c3 c2 c1 c0
+ vrefp vrefn vcm ph1 ph2 bp dh stbb stbd vbp vdd 0 quantizer
xdac c6 c5 c4 c3 c2 c1 c0 dacn dacp d6 d5 d4 d3 d2 d1 d0 vrefp vrefn ckr ckrb vdd 0 dac
vdacn dacn vg1n 0
vdacp dacp vg1p 0

* int1 with its input at vcm through the source resistance, and int2 behind it as its load
vin in_s 0 {vcm}
rinp in_s inp 50
rinn in_s inn 50
xint1 inp inn vg1p vg1n x1p x1n vcm ph1 ph2
+ gf3 gf2 gf1 gf0 tf3 tf2 tf1 tf0 gs3 gs2 gs1 gs0 ts3 ts2 ts1 ts0 gsf tsf 0 vbn vbp vbnc vbpc vdd 0 integ1
xint2 x1p x1n vg2p vg2n x2p x2n vcm ph1 ph2
+ gf3 gf2 gf1 gf0 tf3 tf2 tf1 tf0 gs3 gs2 gs1 gs0 ts3 ts2 ts1 ts0 gsf tsf 0 vbn vbp vbnc vbpc vdd 0 integ2

* second integrator on its own for the r2 delay: x1 steps by step2 every two periods, and the
* ammeters sit between rin2 and ota2, where the loop's current enters the virtual ground
vr2p r2p_s 0 pulse({vcm-step2/2} {vcm+step2/2} {2n+3*tper} 100p 100p {2*tper-100p} {4*tper})
vr2n r2n_s 0 pulse({vcm+step2/2} {vcm-step2/2} {2n+3*tper} 100p 100p {2*tper-100p} {4*tper})
rr2p r2p_s r2p 50
rr2n r2n_s r2n 50
xr2p r2p r2op 0 rin2
xr2n r2n r2on 0 rin2
vr2op r2op r2gp 0
vr2on r2on r2gn 0
xr2ota r2gp r2gn r2xp r2xn vcm ph1 ph2 vbn vbp vbnc vbpc vdd 0 ota2
xr2cp r2xn r2gp gf3 gf2 gf1 gf0 tf3 tf2 tf1 tf0 gs3 gs2 gs1 gs0 ts3 ts2 ts1 ts0 gsf tsf 0 0 cap_array_small
xr2cn r2xp r2gn gf3 gf2 gf1 gf0 tf3 tf2 tf1 tf0 gs3 gs2 gs1 gs0 ts3 ts2 ts1 ts0 gsf tsf 0 0 cap_array_small

.control
set num_threads=1
save v(vdd) v(clk) v(stb) v(xquant.yp) v(xquant.yn) v(xquant.t2) v(xquant.t4)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) i(vdacn) i(vdacp)
+ v(r2p) v(r2n) i(vr2op) i(vr2on) v(x1p) v(x1n) v(x2p) v(x2n)
let start = 2e-9
let big = 0.3
let small = 3e-3

* summer calibration in each mode at duty 50: y at the strobe = gain * v + direct * (previous code - 3.5) + y0,
* so that the small-overdrive cycles can put y exactly 3 mV either side of comparator 3's threshold
* (zero). With the fast-mode calibration alone, slow mode at ff_cold decided on the wrong side.
* Decisions: 7, then 0 drive after 7, 0, then 0 drive after 0, then +-20 mV. Three decisions of
* 7, 0 and 7 come first, since the first decisions after the supply ramp came out wrong at tt
* and ss_hot.
let calibration = vector(8) * 0
let calibration[0] = big
let calibration[1] = -big
let calibration[2] = big
let calibration[4] = -big
let calibration[6] = 0.02
let calibration[7] = -0.02

* run list: fast at 45, 50, 55 %, then slow. Results go into vectors made here, because a vector
* made after a transient belongs to its plot and is gone after the next one.
let calibrated = vector(3) * 0
let r2_results = vector(2) * 0
let count = 8
let results_small = vector(6) * 0
let results_small_half = vector(6) * 0
let results_large = vector(6) * 0
let results_large_half = vector(6) * 0
let overdrives = vector(6) * 0
let large_overdrives = vector(6) * 0

let run = 0
while run lt 6
  let period = 12.5e-9
  let isfast = 1
  if run ge 3
    let period = 50e-9
    let isfast = 0
  end
  let duty = 0.45 + 0.05 * (run - 3 * floor(run / 3))
  let step = period / 2500
  alterparam tper = $&period
  alterparam fast = $&isfast

* calibration
  if run eq 0 or run eq 3
    alterparam duty = 0.5
    let k = 0
    while k lt 15
      let level = 0
      if k lt 8
        let level = calibration[k]
      end
      alterparam v$&k = $&level
      let k = k + 1
    end
    reset
    let stop = start + 8 * period + 0.5 * period
    tran $&step $&stop 0 200p
    linearize v(vdd) v(clk) v(stb) v(xquant.yp) v(xquant.yn) v(xquant.t2) v(xquant.t4) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)
    let half = vecmax(v(vdd)) / 2
    let y = v(xquant.yp) - v(xquant.yn)
    let strobe = -1
    let index = floor((start + period) / step)
    let limit = index + floor(6e-9 / step)
    while index lt limit
      if v(stb)[index] gt half
        let strobe = index * step - start - period
        let index = limit
      end
      let index = index + 1
    end
    if strobe lt 0
      echo "loop_delay: no strobe within 6 ns of the clock edge"
      quit 1
    end
    let held = vector(8) * 0
    let decided = vector(8) * 0
    let k = 2
    while k lt 8
      let held[k] = y[floor((start + k * period + strobe) / step + 0.5)]
      let at = floor((start + (k + 1) * period - 0.2e-9) / step + 0.5)
      let decided[k] = (v(d0)[at] gt half) + (v(d1)[at] gt half) + (v(d2)[at] gt half) + (v(d3)[at] gt half) + (v(d4)[at] gt half) + (v(d5)[at] gt half) + (v(d6)[at] gt half)
      let k = k + 1
    end
    if decided[2] eq decided[4]
      echo "loop_delay: calibration decisions 2 and 4 are equal"
      quit 1
    end
    let direct = (held[3] - held[5]) / (decided[2] - decided[4])
    let offset = (held[3] + held[5]) / 2 - direct * ((decided[2] + decided[4]) / 2 - 3.5)
    let gain = (held[6] - held[7] - direct * (decided[5] - decided[6])) / 0.04
    if gain le 0 or direct ge 0
      echo "loop_delay: calibration gives gain $&gain and direct path $&direct"
      quit 1
    end
    let ladder = v(xquant.t2)[floor((start + 7 * period + strobe) / step)] - v(xquant.t4)[floor((start + 7 * period + strobe) / step)]
    let level_mid = (ladder / 2 - offset - direct * (0 - 3.5)) / gain
    let level_up = (small - offset - direct * (3 - 3.5)) / gain
    let level_down = (-small - offset - direct * (4 - 3.5)) / gain
    let calibrated[0] = level_mid
    let calibrated[1] = level_up
    let calibrated[2] = level_down
    echo "calibration: gain $&gain, direct path $&direct V a unit, offset $&offset V, ladder 2-4 $&ladder V"
  end

* decisions: 7, 0 and 7 to start, 0, 3, then 4, 3 and 4 with 3 mV of overdrive on comparator 3,
* then 0, 7 and 0 in the runs at 50 %. The integrators stay within 7 units of charge from their start.
  let count = 8
  if run eq 1 or run eq 4
    let count = 11
  end
  let levels = vector(15) * 0
  let levels[0] = big
  let levels[1] = -big
  let levels[2] = big
  let levels[3] = -big
  let levels[4] = calibrated[0]
  let levels[5] = calibrated[1]
  let levels[6] = calibrated[2]
  let levels[7] = calibrated[1]
  let levels[8] = -big
  let levels[9] = big
  let levels[10] = -big
  let k = 0
  while k lt 15
    let level = levels[k]
    alterparam v$&k = $&level
    let k = k + 1
  end
  alterparam duty = $&duty
  reset
  let stop = start + count * period + duty * period + 0.2e-9
  tran $&step $&stop 0 200p
  linearize v(vdd) v(clk) v(stb) v(xquant.yp) v(xquant.yn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) i(vdacn) i(vdacp) v(r2p) v(r2n) i(vr2op) i(vr2on)
  let half = vecmax(v(vdd)) / 2
  let y = v(xquant.yp) - v(xquant.yn)
  let current = i(vdacn) - i(vdacp)

* rising clock edges, from the clock pin of clkgen
  let edges = vector(12) * 0
  let k = 0
  while k le count
    let edges[k] = -1
    let index = floor((start + k * period - 1e-9) / step)
    let limit = index + floor(2e-9 / step)
    while index lt limit
      if v(clk)[index] gt half
        let edges[k] = index * step
        let index = limit
      end
      let index = index + 1
    end
    if edges[k] lt 0
      echo "loop_delay: no rising clock edge near edge $&k"
      quit 1
    end
    let k = k + 1
  end
  let strobe = -1
  let index = floor(edges[1] / step)
  let limit = index + floor(6e-9 / step)
  while index lt limit
    if v(stb)[index] gt half
      let strobe = index * step - edges[1]
      let index = limit
    end
    let index = index + 1
  end
  if strobe lt 0
    echo "loop_delay: no strobe within 6 ns of the clock edge"
    quit 1
  end

* decision k is the code on d6..d0 just before edge k + 1, after its retiming
  let wanted = vector(11) * 0
  let wanted[3] = 0
  let wanted[4] = 3
  let wanted[5] = 4
  let wanted[6] = 3
  let wanted[7] = 4
  let wanted[8] = 0
  let wanted[9] = 7
  let wanted[10] = 0
  let k = 3
  while k lt count
    let at = floor((edges[k + 1] - 0.2e-9) / step + 0.5)
    let got = (v(d0)[at] gt half) + (v(d1)[at] gt half) + (v(d2)[at] gt half) + (v(d3)[at] gt half) + (v(d4)[at] gt half) + (v(d5)[at] gt half) + (v(d6)[at] gt half)
    let want = wanted[k]
    if got ne want
      echo "loop_delay: run $&run, decision $&k is $&got, not $&want"
      quit 1
    end
    let k = k + 1
  end

* delay of edge k: centroid of the dac current step from the edge to the next falling edge,
* where the following step starts, as the area above the step normalised to one, and its 50 %
* crossing. Small overdrive on edges 6 and 7, large on edges 9 and 10.
  let centroids = vector(11) * 0
  let halves = vector(11) * 0
  let k = 6
  while k lt count
    if k ne 8
      let first = floor(edges[k] / step + 0.5)
      let last = floor((edges[k + 1] + duty * period) / step + 0.5)
      let before = current[first]
      let after = current[last]
      if abs(after - before) lt 1e-6
        echo "loop_delay: run $&run, the dac current did not step after edge $&k"
        quit 1
      end
      let fraction = (current[first,last] - before) / (after - before)
      let centroids[k] = mean(1 - fraction) * (last - first) * step / period
      let halves[k] = -1
      let index = 0
      while index le last - first
        if fraction[index] ge 0.5
          let halves[k] = index * step / period
          let index = last
        end
        let index = index + 1
      end
      if halves[k] lt 0
        echo "loop_delay: run $&run, the dac current did not reach half its step after edge $&k"
        quit 1
      end
    end
    let k = k + 1
  end
  let results_small[run] = mean(centroids[6,7])
  let results_small_half[run] = mean(halves[6,7])
  if count eq 11
    let results_large[run] = mean(centroids[9,10])
    let results_large_half[run] = mean(halves[9,10])
  end

* overdrive at the strobe, against comparator 3's threshold of zero
  let worst = 1
  let large_worst = 1
  let k = 6
  while k lt count
    let at = floor((edges[k] + strobe) / step + 0.5)
    if k lt 8 and abs(y[at]) lt worst
      let worst = abs(y[at])
    end
    if k gt 8 and abs(y[at]) lt large_worst
      let large_worst = abs(y[at])
    end
    let k = k + 1
  end
  let overdrives[run] = worst
  if count eq 11
    let large_overdrives[run] = large_worst
  end

* r2 delay in the fast run at 50 %: centroid of the current into ota2's virtual grounds less the
* centroid of the x1 step at rin2's input, on the steps at 3, 5 and 7 periods
  if run eq 1
    let x1 = v(r2p) - v(r2n)
    let i2 = i(vr2op) - i(vr2on)
    let r2_sum = 0
    let r2_half_sum = 0
    let n = 0
    while n lt 3
      let first = floor((start + (3 + 2 * n) * period) / step + 0.5)
      let last = floor((start + (5 + 2 * n) * period) / step + 0.5) - 1
      let x1_fraction = (x1[first,last] - x1[first]) / (x1[last] - x1[first])
      let i2_fraction = (i2[first,last] - i2[first]) / (i2[last] - i2[first])
      if abs(i2[last] - i2[first]) lt 1e-8
        echo "loop_delay: the r2 current did not step at step $&n"
        quit 1
      end
      let r2_sum = r2_sum + mean(x1_fraction - i2_fraction) * (last - first) * step
      let x1_cross = -1
      let i2_cross = -1
      let index = 0
      while index le last - first
        if x1_cross lt 0 and x1_fraction[index] ge 0.5
          let x1_cross = index * step
        end
        if i2_cross lt 0 and i2_fraction[index] ge 0.5
          let i2_cross = index * step
          let index = last
        end
        let index = index + 1
      end
      if x1_cross lt 0 or i2_cross lt 0
        echo "loop_delay: the r2 step did not reach half at step $&n"
        quit 1
      end
      let r2_half_sum = r2_half_sum + i2_cross - x1_cross
      let n = n + 1
    end
    let r2_results[0] = r2_sum / 3 * 1e9
    let r2_results[1] = r2_half_sum / 3 * 1e9
  end
  let run = run + 1
end

let loop_delay_fast_d45 = results_small[0]
let loop_delay_fast_d50 = results_small[1]
let loop_delay_fast_d55 = results_small[2]
let loop_delay_slow_d45 = results_small[3]
let loop_delay_slow_d50 = results_small[4]
let loop_delay_slow_d55 = results_small[5]
let loop_delay_half_fast_d45 = results_small_half[0]
let loop_delay_half_fast_d50 = results_small_half[1]
let loop_delay_half_fast_d55 = results_small_half[2]
let loop_delay_half_slow_d45 = results_small_half[3]
let loop_delay_half_slow_d50 = results_small_half[4]
let loop_delay_half_slow_d55 = results_small_half[5]
let loop_delay_large_fast_d50 = results_large[1]
let loop_delay_large_slow_d50 = results_large[4]
let loop_delay_half_large_fast_d50 = results_large_half[1]
let loop_delay_half_large_slow_d50 = results_large_half[4]
let loop_overdrive_small_mv = vecmin(overdrives) * 1e3
let loop_overdrive_small_max_mv = vecmax(overdrives) * 1e3
let loop_overdrive_large_mv = large_overdrives[1] * 1e3
if large_overdrives[4] lt large_overdrives[1]
  let loop_overdrive_large_mv = large_overdrives[4] * 1e3
end
let r2_delay_ns = r2_results[0]
let r2_delay_half_ns = r2_results[1]
echo "loop_delay_fast_d45 = $&loop_delay_fast_d45"
echo "loop_delay_fast_d50 = $&loop_delay_fast_d50"
echo "loop_delay_fast_d55 = $&loop_delay_fast_d55"
echo "loop_delay_slow_d45 = $&loop_delay_slow_d45"
echo "loop_delay_slow_d50 = $&loop_delay_slow_d50"
echo "loop_delay_slow_d55 = $&loop_delay_slow_d55"
echo "loop_delay_half_fast_d45 = $&loop_delay_half_fast_d45"
echo "loop_delay_half_fast_d50 = $&loop_delay_half_fast_d50"
echo "loop_delay_half_fast_d55 = $&loop_delay_half_fast_d55"
echo "loop_delay_half_slow_d45 = $&loop_delay_half_slow_d45"
echo "loop_delay_half_slow_d50 = $&loop_delay_half_slow_d50"
echo "loop_delay_half_slow_d55 = $&loop_delay_half_slow_d55"
echo "loop_delay_large_fast_d50 = $&loop_delay_large_fast_d50"
echo "loop_delay_large_slow_d50 = $&loop_delay_large_slow_d50"
echo "loop_delay_half_large_fast_d50 = $&loop_delay_half_large_fast_d50"
echo "loop_delay_half_large_slow_d50 = $&loop_delay_half_large_slow_d50"
echo "loop_overdrive_small_mv = $&loop_overdrive_small_mv"
echo "loop_overdrive_small_max_mv = $&loop_overdrive_small_max_mv"
echo "loop_overdrive_large_mv = $&loop_overdrive_large_mv"
echo "r2_delay_ns = $&r2_delay_ns"
echo "r2_delay_half_ns = $&r2_delay_half_ns"
.endc
.end

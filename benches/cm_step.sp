common-mode step of ota1 and ota2 after the 100 ns supply ramp, with the clock running

* 24 cycles after the ramp, the vcm pin of both otas steps by 10 mV; their output common mode,
* sampled at the end of every period for 40 periods, gives the overshoot (against the mean of
* the last six samples) and the settling (to 10 % of the step) of each common-mode loop.
* No row reads it; startup judges the start-up itself (simulation cost in the README)

.param tramp=100n
.param tclk=12.5n
.param tclk0=0.1n
.param tstep={tramp+24*tclk+tclk/4}
.include startup_circuit.spice

.control
set num_threads=1
save v(o1p) v(o1n) v(o2p) v(o2n) v(cm)
let tm = 100n + 24*12.5n
let tstop = tm + 40*12.5n + 1n
tran 0.5n $&tstop 0 0.5n uic
let cm1 = (v(o1p)+v(o1n))/2-v(cm)
let cm2 = (v(o2p)+v(o2n))/2-v(cm)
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
.endc
.end

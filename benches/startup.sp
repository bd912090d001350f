bias and common-mode start-up with the clock running

* the supply ramps from zero in 100 ns and then in 10 us, with the bench clock driving clkgen;
* 24 cycles after each ramp bias_ratio is a unit nmos mirror at vbn over its tt current
* (9.91 uA) and cm_error_mv the largest common-mode error of the three otas over the 24th cycle.
* Each run stops 1 ns after that cycle: the common-mode step that followed it here is the
* cm_step bench, which no row reads (simulation cost in the README)

.param tramp=100n
.param tclk=12.5n
.param tclk0=0.1n
* no common-mode step inside these runs
.param tstep=1
.include startup_circuit.spice

.control
set num_threads=1
save v(o1p) v(o1n) v(o2p) v(o2n) v(o3p) v(o3n) i(vmir) v(cm)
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
  let tstop = tm + 1n
  tran 0.5n $&tstop 0 $&tmax uic
  let cm1 = (v(o1p)+v(o1n))/2-v(cm)
  let cm2 = (v(o2p)+v(o2n))/2-v(cm)
  let cm3 = (v(o3p)+v(o3n))/2-v(cm)
  meas tran e1 avg cm1 from=$&ta to=$&tm
  meas tran e2 avg cm2 from=$&ta to=$&tm
  meas tran e3 avg cm3 from=$&ta to=$&tm
  meas tran imir find i(vmir) at=$&tm
  let ratio = imir/9.91u
  let err = 1000*max(max(abs(e1), abs(e2)), abs(e3))
  echo "bias_ratio = $&ratio"
  echo "cm_error_mv = $&err"
end
.endc
.end

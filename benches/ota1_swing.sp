ota1 open-loop gain at the output swings of the loop, 0.43 V differential being the largest
.include ota1_bench.spice

* copy b is offset to each swing in turn, largest first. Its output-stage gates start where the
* operating point at zero swing and the largest swing put them, because the two-stage cell's
* swing points fail to solve from a fixed start at some corners (OTA notes, known limits)
.control
set num_threads=1
save v(obp) v(obn) v(ibp) v(ibn) v(cm) v(xo1b.gp) v(xo1b.gn) v(xo2b.gp) v(xo2b.gn)
op
let mid1 = (v(xo1b.gp)+v(xo1b.gn))/2
let mid2 = (v(xo2b.gp)+v(xo2b.gn))/2
alterparam gate1=$&mid1
alterparam gate2=$&mid2
* gain at the output swings of the loop, 0.43 V differential being the largest
foreach swing 0.43 0.29 0.15 0
  alterparam swing=$swing
  reset
  let outd = 1e3
  let outc = 1e3
  op
  let outd = v(obp)-v(obn)
  let outc = (v(obp)+v(obn))/2-v(cm)
  if abs(outd-$swing) > 0.01
    echo "error: copy b did not reach $swing V differential"
    quit 1
  end
  if abs(outc) > 0.05
    echo "error: copy b output common mode is off vcm by more than 50 mV at $swing V"
    quit 1
  end
  ac dec 10 1e3 1e4
  let aolsw = (v(obp)-v(obn))/(v(ibp)-v(ibn))
  meas ac gsw find vdb(aolsw) at=1e3
  if $swing = 0
    echo "gain_0_db = $&gsw"
  end
  if $swing = 0.15
    echo "gain_15_db = $&gsw"
  end
  if $swing = 0.29
    echo "gain_29_db = $&gsw"
  end
  if $swing = 0.43
    echo "gain_43_db = $&gsw"
    echo "swing_gain_db = $&gsw"
  end
end
.endc
.end

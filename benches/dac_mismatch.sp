dac units into a 0.4 v virtual ground, unit currents and delay
.param tper=12.5n

* supplies ramp from zero, as in the quantizer bench
vdd vdd 0 pwl(0 0 1n {vdd})
vrefp vrefp 0 pwl(0 0 1n {vrefp})
vrefn vrefn 0 {vrefn}
vcm vcm 0 pwl(0 0 1n {vcm})

vclk clk_s 0 pulse(0 {vdd} 2n 100p 100p {0.5*tper-100p} {tper})
rclk clk_s clk 50
xclkgen clk ph1 ph2 bp dh stb stbb stbd ckr ckrb vdd 0 clkgen

* code high for the retiming edges at 20.8 ns and 33.3 ns; it changes 2 ns after a rising edge, as
* the comparators' outputs do, because the units' latches are open while the clock is low
vd d_s 0 pwl(0 0 16.5n 0 16.6n {vdd} 41.5n {vdd} 41.6n 0)
rd d_s d 50

* each unit into its own ammeter, and its code line into the direct-path gate of the summer

xunit0 d ckr ckrb vrefp vrefn outp0 outn0 q0 vdd 0 dac_unit
vp0 outp0 vcm 0
vn0 outn0 vcm 0
xload0p qb0 q0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xload0n qb0 q0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xunit1 d ckr ckrb vrefp vrefn outp1 outn1 q1 vdd 0 dac_unit
vp1 outp1 vcm 0
vn1 outn1 vcm 0
xload1p qb1 q1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xload1n qb1 q1 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xunit2 d ckr ckrb vrefp vrefn outp2 outn2 q2 vdd 0 dac_unit
vp2 outp2 vcm 0
vn2 outn2 vcm 0
xload2p qb2 q2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xload2n qb2 q2 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xunit3 d ckr ckrb vrefp vrefn outp3 outn3 q3 vdd 0 dac_unit
vp3 outp3 vcm 0
vn3 outn3 vcm 0
xload3p qb3 q3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xload3n qb3 q3 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xunit4 d ckr ckrb vrefp vrefn outp4 outn4 q4 vdd 0 dac_unit
vp4 outp4 vcm 0
vn4 outn4 vcm 0
xload4p qb4 q4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xload4n qb4 q4 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xunit5 d ckr ckrb vrefp vrefn outp5 outn5 q5 vdd 0 dac_unit
vp5 outp5 vcm 0
vn5 outn5 vcm 0
xload5p qb5 q5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xload5n qb5 q5 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xunit6 d ckr ckrb vrefp vrefn outp6 outn6 q6 vdd 0 dac_unit
vp6 outp6 vcm 0
vn6 outn6 vcm 0
xload6p qb6 q6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xload6n qb6 q6 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

.control
save v(vdd) v(vrefp) v(xunit0.np) v(clk) i(vp0) i(vn0) i(vp1) i(vn1) i(vp2) i(vn2) i(vp3) i(vn3) i(vp4) i(vn4) i(vp5) i(vn5) i(vp6) i(vn6)
tran 10p 60n 0 200p
linearize v(vdd) v(vrefp) v(xunit0.np) v(clk) i(vp0) i(vn0) i(vp1) i(vn1) i(vp2) i(vn2) i(vp3) i(vn3) i(vp4) i(vn4) i(vp5) i(vn5) i(vp6) i(vn6)
let step = 10e-12
let half = vecmax(v(vdd)) / 2

* high state read over 28 to 33 ns, low state over 53 to 58 ns
let high_from = 2800
let high_to = 3300
let low_from = 5300
let low_to = 5800

* retiming edges: clk falls at about 20.8 ns (code rises) and 45.8 ns (code falls)
let rise_edge = 0
let fall_edge = 0
let index = 2000
while index lt 2200
  if v(clk)[index] gt half
    if v(clk)[index + 1] le half
      let rise_edge = (index + 1) * step
    end
  end
  let index = index + 1
end
let index = 4500
while index lt 4700
  if v(clk)[index] gt half
    if v(clk)[index + 1] le half
      let fall_edge = (index + 1) * step
    end
  end
  let index = index + 1
end

let delay = 0
let missing = 0
if rise_edge eq 0
  let missing = missing + 1
end
if fall_edge eq 0
  let missing = missing + 1
end

let high_p = mean(i(vp0)[high_from, high_to])
let low_p = mean(i(vp0)[low_from, low_to])
let high_n = mean(i(vn0)[high_from, high_to])
let low_n = mean(i(vn0)[low_from, low_to])
let i_unit0 = (high_p - low_p - high_n + low_n) / 4 * 1e6
let switch_p_ohm = mean(v(vrefp)[high_from, high_to] - v(xunit0.np)[high_from, high_to]) / high_p
let switch_n_ohm = mean(v(xunit0.np)[low_from, low_to]) / (-low_p)
let middle = (high_p + low_p) / 2
let index = floor(rise_edge / step)
let stop = index + 300
let found = 0
while index lt stop
  if i(vp0)[index] ge middle
    let found = 1
    let late = index * step - rise_edge
    if late gt delay
      let delay = late
    end
    let index = stop
  end
  let index = index + 1
end
let missing = missing + 1 - found
let index = floor(fall_edge / step)
let stop = index + 300
let found = 0
while index lt stop
  if i(vp0)[index] le middle
    let found = 1
    let late = index * step - fall_edge
    if late gt delay
      let delay = late
    end
    let index = stop
  end
  let index = index + 1
end
let missing = missing + 1 - found

let high_p = mean(i(vp1)[high_from, high_to])
let low_p = mean(i(vp1)[low_from, low_to])
let high_n = mean(i(vn1)[high_from, high_to])
let low_n = mean(i(vn1)[low_from, low_to])
let i_unit1 = (high_p - low_p - high_n + low_n) / 4 * 1e6
let middle = (high_p + low_p) / 2
let index = floor(rise_edge / step)
let stop = index + 300
let found = 0
while index lt stop
  if i(vp1)[index] ge middle
    let found = 1
    let late = index * step - rise_edge
    if late gt delay
      let delay = late
    end
    let index = stop
  end
  let index = index + 1
end
let missing = missing + 1 - found
let index = floor(fall_edge / step)
let stop = index + 300
let found = 0
while index lt stop
  if i(vp1)[index] le middle
    let found = 1
    let late = index * step - fall_edge
    if late gt delay
      let delay = late
    end
    let index = stop
  end
  let index = index + 1
end
let missing = missing + 1 - found

let high_p = mean(i(vp2)[high_from, high_to])
let low_p = mean(i(vp2)[low_from, low_to])
let high_n = mean(i(vn2)[high_from, high_to])
let low_n = mean(i(vn2)[low_from, low_to])
let i_unit2 = (high_p - low_p - high_n + low_n) / 4 * 1e6
let middle = (high_p + low_p) / 2
let index = floor(rise_edge / step)
let stop = index + 300
let found = 0
while index lt stop
  if i(vp2)[index] ge middle
    let found = 1
    let late = index * step - rise_edge
    if late gt delay
      let delay = late
    end
    let index = stop
  end
  let index = index + 1
end
let missing = missing + 1 - found
let index = floor(fall_edge / step)
let stop = index + 300
let found = 0
while index lt stop
  if i(vp2)[index] le middle
    let found = 1
    let late = index * step - fall_edge
    if late gt delay
      let delay = late
    end
    let index = stop
  end
  let index = index + 1
end
let missing = missing + 1 - found

let high_p = mean(i(vp3)[high_from, high_to])
let low_p = mean(i(vp3)[low_from, low_to])
let high_n = mean(i(vn3)[high_from, high_to])
let low_n = mean(i(vn3)[low_from, low_to])
let i_unit3 = (high_p - low_p - high_n + low_n) / 4 * 1e6
let middle = (high_p + low_p) / 2
let index = floor(rise_edge / step)
let stop = index + 300
let found = 0
while index lt stop
  if i(vp3)[index] ge middle
    let found = 1
    let late = index * step - rise_edge
    if late gt delay
      let delay = late
    end
    let index = stop
  end
  let index = index + 1
end
let missing = missing + 1 - found
let index = floor(fall_edge / step)
let stop = index + 300
let found = 0
while index lt stop
  if i(vp3)[index] le middle
    let found = 1
    let late = index * step - fall_edge
    if late gt delay
      let delay = late
    end
    let index = stop
  end
  let index = index + 1
end
let missing = missing + 1 - found

let high_p = mean(i(vp4)[high_from, high_to])
let low_p = mean(i(vp4)[low_from, low_to])
let high_n = mean(i(vn4)[high_from, high_to])
let low_n = mean(i(vn4)[low_from, low_to])
let i_unit4 = (high_p - low_p - high_n + low_n) / 4 * 1e6
let middle = (high_p + low_p) / 2
let index = floor(rise_edge / step)
let stop = index + 300
let found = 0
while index lt stop
  if i(vp4)[index] ge middle
    let found = 1
    let late = index * step - rise_edge
    if late gt delay
      let delay = late
    end
    let index = stop
  end
  let index = index + 1
end
let missing = missing + 1 - found
let index = floor(fall_edge / step)
let stop = index + 300
let found = 0
while index lt stop
  if i(vp4)[index] le middle
    let found = 1
    let late = index * step - fall_edge
    if late gt delay
      let delay = late
    end
    let index = stop
  end
  let index = index + 1
end
let missing = missing + 1 - found

let high_p = mean(i(vp5)[high_from, high_to])
let low_p = mean(i(vp5)[low_from, low_to])
let high_n = mean(i(vn5)[high_from, high_to])
let low_n = mean(i(vn5)[low_from, low_to])
let i_unit5 = (high_p - low_p - high_n + low_n) / 4 * 1e6
let middle = (high_p + low_p) / 2
let index = floor(rise_edge / step)
let stop = index + 300
let found = 0
while index lt stop
  if i(vp5)[index] ge middle
    let found = 1
    let late = index * step - rise_edge
    if late gt delay
      let delay = late
    end
    let index = stop
  end
  let index = index + 1
end
let missing = missing + 1 - found
let index = floor(fall_edge / step)
let stop = index + 300
let found = 0
while index lt stop
  if i(vp5)[index] le middle
    let found = 1
    let late = index * step - fall_edge
    if late gt delay
      let delay = late
    end
    let index = stop
  end
  let index = index + 1
end
let missing = missing + 1 - found

let high_p = mean(i(vp6)[high_from, high_to])
let low_p = mean(i(vp6)[low_from, low_to])
let high_n = mean(i(vn6)[high_from, high_to])
let low_n = mean(i(vn6)[low_from, low_to])
let i_unit6 = (high_p - low_p - high_n + low_n) / 4 * 1e6
let middle = (high_p + low_p) / 2
let index = floor(rise_edge / step)
let stop = index + 300
let found = 0
while index lt stop
  if i(vp6)[index] ge middle
    let found = 1
    let late = index * step - rise_edge
    if late gt delay
      let delay = late
    end
    let index = stop
  end
  let index = index + 1
end
let missing = missing + 1 - found
let index = floor(fall_edge / step)
let stop = index + 300
let found = 0
while index lt stop
  if i(vp6)[index] le middle
    let found = 1
    let late = index * step - fall_edge
    if late gt delay
      let delay = late
    end
    let index = stop
  end
  let index = index + 1
end
let missing = missing + 1 - found

* a unit that never switches makes the delay a full period
if missing gt 0
  let delay = 12.5e-9
end
let dac_delay_ns = delay * 1e9
echo "i_unit0 = $&i_unit0"
echo "i_unit1 = $&i_unit1"
echo "i_unit2 = $&i_unit2"
echo "i_unit3 = $&i_unit3"
echo "i_unit4 = $&i_unit4"
echo "i_unit5 = $&i_unit5"
echo "i_unit6 = $&i_unit6"
echo "dac_delay_ns = $&dac_delay_ns"
echo "switch_p_ohm = $&switch_p_ohm"
echo "switch_n_ohm = $&switch_n_ohm"
.endc
.end

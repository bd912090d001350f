* bench surroundings of the whole modulator: supplies, references, clock, controls
* expects the parameters period, duty and fast (1 or 0); the deck drives inp_s and inn_s

* supply and references ramp up over 1 ns, since the quantizer and clkgen have no
* operating point of their own at ss_cold
vsup vdd 0 pwl(0 0 1n {vdd})

* references from the bench, through their source resistance and decoupling
vrefp_src vrefp_s 0 pwl(0 0 1n {vrefp})
rrefp vrefp_s vrefp 2
crefp vrefp 0 100p
vrefn_src vrefn_s 0 {vrefn}
rrefn vrefn_s vrefn 2
crefn vrefn 0 100p
vcm_src vcm_s 0 pwl(0 0 1n {vcm})
rcm vcm_s vcm 2
ccm vcm 0 100p

* clock, 100 ps edges through 50 ohm. It starts a period after the supply, because a first
* strobe just after the supply ramp stopped the tt run there with "timestep too small"
vclk clk_s 0 pulse(0 {vdd} {period} 100p 100p {duty*period-100p} {period})
rclk clk_s clk 50

* controls: rst_n released once supply and clock are valid
vrst rst_s 0 pwl(0 0 {2.25*period} 0 {2.25*period+100p} {vdd})
rrst rst_s rst_n 50
vmode mode_s 0 {fast*vdd}
rmode mode_s mode 50
vovr ovr 0 0
vovr3 ovr3 0 0
vovr2 ovr2 0 0
vovr1 ovr1 0 0
vovr0 ovr0 0 0

* signal source resistance
rinp inp_s inp 50
rinn inn_s inn 50

xdut inp inn vrefp vrefn vcm clk mode rst_n ovr ovr3 ovr2 ovr1 ovr0
+ d6 d5 d4 d3 d2 d1 d0 code3 code2 code1 code0 done range vdd 0 scribetune

* next-stage load on every digital output
cd6 d6 0 10f
cd5 d5 0 10f
cd4 d4 0 10f
cd3 d3 0 10f
cd2 d2 0 10f
cd1 d1 0 10f
cd0 d0 0 10f

switches: on-resistance of every switch class inside its cell, against its budget

* each switch is turned on through its cell's own control and carries a small test current
* at the voltages it sees in operation; on-resistance is the drop over the current

.param period=12.5n
.param itrack=1u iwindow=50u

* supplies ramp from zero, since the latches and flops have no operating point of their own at ss_cold
vdd vdd 0 pwl(0 0 1n {vdd})
vrefp vrefp 0 pwl(0 0 1n {vrefp})
vrefn vrefn 0 {vrefn}
vcm vcm 0 pwl(0 0 1n {vcm})
vclk clk 0 pulse(0 {vdd} 2n 100p 100p {period/2-100p} {period})

* summer tracking: ph2 and bp on, inputs at five levels over the swing of u, x1 and x2
.param level1=0.2 level2=0.3 level3=0.4 level4=0.5 level5=0.6
vlevel1 level1 0 pwl(0 0 1n {level1})
vlevel2 level2 0 pwl(0 0 1n {level2})
vlevel3 level3 0 pwl(0 0 1n {level3})
vlevel4 level4 0 pwl(0 0 1n {level4})
vlevel5 level5 0 pwl(0 0 1n {level5})
xtrack1 level1 level1 level1 level1 level1 level1 0 0 0 0 0 0 0 yp1 yn1
+ vrefp vrefn vcm 0 vdd vdd 0 vdd 0 summer
xtrack2 level2 level2 level2 level2 level2 level2 0 0 0 0 0 0 0 yp2 yn2
+ vrefp vrefn vcm 0 vdd vdd 0 vdd 0 summer
xtrack3 level3 level3 level3 level3 level3 level3 0 0 0 0 0 0 0 yp3 yn3
+ vrefp vrefn vcm 0 vdd vdd 0 vdd 0 summer
xtrack4 level4 level4 level4 level4 level4 level4 0 0 0 0 0 0 0 yp4 yn4
+ vrefp vrefn vcm 0 vdd vdd 0 vdd 0 summer
xtrack5 level5 level5 level5 level5 level5 level5 0 0 0 0 0 0 0 yp5 yn5
+ vrefp vrefn vcm 0 vdd vdd 0 vdd 0 summer
iu1 xtrack1.aun 0 {itrack}
ix11 xtrack1.ax1n 0 {itrack}
ix21 xtrack1.ax2n 0 {itrack}
iu2 xtrack2.aun 0 {itrack}
ix12 xtrack2.ax1n 0 {itrack}
ix22 xtrack2.ax2n 0 {itrack}
iu3 xtrack3.aun 0 {itrack}
ix13 xtrack3.ax1n 0 {itrack}
ix23 xtrack3.ax2n 0 {itrack}
iu4 xtrack4.aun 0 {itrack}
ix14 xtrack4.ax1n 0 {itrack}
ix24 xtrack4.ax2n 0 {itrack}
iu5 xtrack5.aun 0 {itrack}
ix15 xtrack5.ax1n 0 {itrack}
ix25 xtrack5.ax2n 0 {itrack}
* top plate to vcm
itop yn3 0 {itrack}

* summer hold: ph1 on, bottom plates to vcm
xhold vcm vcm vcm vcm vcm vcm 0 0 0 0 0 0 0 yph ynh
+ vrefp vrefn vcm vdd 0 0 0 vdd 0 summer
iuh xhold.aun 0 {itrack}
ix1h xhold.ax1n 0 {itrack}
ix2h xhold.ax2n 0 {itrack}

* master window: m_int held high opens the window at the second rising edge and keeps it open;
* the virtual grounds are held at vcm, so r_m carries its own current beside the test current
xwindow vgpw vgnw vcm vcm rstw vrefp vrefn vcm clk 0 vdd 0 cmpw vdd vdd 0 vdd 0 master_rc
vgpw vgpw 0 pwl(0 0 1n {vcm})
vgnw vgnw 0 pwl(0 0 1n {vcm})
iwp xwindow.farp 0 {iwindow}
iwn 0 xwindow.farn {iwindow}

* master clamp: m_int low, far ends at vcm
xclamp vgpc vgnc vcm vcm rstc vrefp vrefn vcm clk 0 0 0 cmpc vdd vdd 0 vdd 0 master_rc
vgpc vgpc 0 pwl(0 0 1n {vcm})
vgnc vgnc 0 pwl(0 0 1n {vcm})
icp xclamp.farp 0 {iwindow}

* dac unit: d high through the open latch (ckr low) puts the p side on vrefp and the n side on
* vrefn; the virtual grounds sit at vcm, so each switch carries its unit's own current
xunit vdd 0 vdd vrefp vrefn vgpd vgnd qd vdd 0 dac_unit
vgpd vgpd 0 pwl(0 0 1n {vcm})
vgnd vgnd 0 pwl(0 0 1n {vcm})

* comparator: comparators 6 and 0 share their threshold lines as in the quantizer, and each tap
* reaches them through a unity buffer, so a line settles through its switch alone. The hold pair
* stores its offset until 10 ns, then has ph1 on and its latches strobed from 12 ns, so comparators
* 6 and 0 decide opposite ways and each shorts its first stage through a different one of its two
* switches. The track pair has ph2 on and its latches idle. Test currents step at 40 ns
.param itest=1u vsum=0.35
* unit bias from one 10 uA diode through a buffer. bias_gen, or a diode loaded with the twelve
* mirror gates, is still settling at 60 ns at ss_cold
ibias vbpd 0 10u
xbias vbpd vbpd vdd vdd sg13_lv_pmos w=6u l=1u ng=1 m=1
ebias vbp 0 vbpd 0 1
xladder vrefp vrefn t6 t5 t4 t3 t2 t1 t0 0 ladder
etap6 tap6 0 t6 0 1
etap3 tap3 0 t3 0 1
etap0 tap0 0 t0 0 1
vsum ysum 0 pwl(0 0 1n {vsum})
vph1h ph1h 0 pwl(0 0 10.2n 0 10.3n {vdd})
vph2h ph2h 0 pwl(0 0 1n {vdd} 10n {vdd} 10.1n 0)
vstbbh stbbh 0 pwl(0 0 1n {vdd} 12n {vdd} 12.1n 0)
vstbdh stbdh 0 pwl(0 0 12.1n 0 12.2n {vdd})
xhold6 ysum ysum tap6 tap3 lh6 lh0 ph1h ph2h vcm stbbh stbdh vbp dh6 vdd 0 comparator
xhold0 ysum ysum tap0 tap3 lh0 lh6 ph1h ph2h vcm stbbh stbdh vbp dh0 vdd 0 comparator
xtrack6 vcm vcm tap6 tap3 lt6 lt0 0 vdd vcm vdd 0 vbp dt6 vdd 0 comparator
xtrack0 vcm vcm tap0 tap3 lt0 lt6 0 vdd vcm vdd 0 vbp dt0 vdd 0 comparator
itap6 lh6 0 pwl(0 0 40n 0 40.001n {itest})
itap0 lh0 0 pwl(0 0 40n 0 40.001n {itest})
icentre lt6 0 pwl(0 0 40n 0 40.001n {itest})
ibiasa xtrack6.la 0 pwl(0 0 40n 0 40.001n {itest})
ibiasb xtrack6.lb 0 pwl(0 0 40n 0 40.001n {itest})
ishort6 xhold6.oa xhold6.ob pwl(0 0 40n 0 40.001n {itest})
ishort0 xhold0.oa xhold0.ob pwl(0 0 40n 0 40.001n {itest})
iopen xtrack0.oa xtrack0.ob pwl(0 0 40n 0 40.001n {itest})

* arrays: every bit, the slow fixed part and the reset on, with the decoder's high level on their
* gates and the ties off; bot is the virtual ground at vcm, and each switch node takes its own current
.param iarray=10u
xarray toparray vcm vdd vdd vdd vdd 0 0 0 0 vdd vdd vdd vdd 0 0 0 0 vdd 0 vdd 0 cap_array
xsmall topsmall vcm vdd vdd vdd vdd 0 0 0 0 vdd vdd vdd vdd 0 0 0 0 vdd 0 vdd 0 cap_array_small
iarray_f0 xarray.f0 0 {iarray}
iarray_f1 xarray.f1 0 {iarray}
iarray_f2 xarray.f2 0 {iarray}
iarray_f3 xarray.f3 0 {iarray}
iarray_s0 xarray.s0 0 {iarray}
iarray_s1 xarray.s1 0 {iarray}
iarray_s2 xarray.s2 0 {iarray}
iarray_s3 xarray.s3 0 {iarray}
iarray_sf xarray.sf 0 {iarray}
ismall_f0 xsmall.f0 0 {iarray}
ismall_f1 xsmall.f1 0 {iarray}
ismall_f2 xsmall.f2 0 {iarray}
ismall_f3 xsmall.f3 0 {iarray}
ismall_s0 xsmall.s0 0 {iarray}
ismall_s1 xsmall.s1 0 {iarray}
ismall_s2 xsmall.s2 0 {iarray}
ismall_s3 xsmall.s3 0 {iarray}
ismall_sf xsmall.sf 0 {iarray}
* reset, from top to bot
itoparray toparray 0 {iarray}
itopsmall topsmall 0 {iarray}

* tight tolerances, since the drops are a few millivolts
.tran 10p 60n 0 50p uic
.option reltol=1e-6 vntol=1e-9 abstol=1e-14
.param at=55n

* summer: every capacitor must track within 5 % in half a period, so r_on < (t/2)/(3 c),
* with typical cmim units of 4.096 ff (1.6 um square) and 10 ff of wiring on each top plate
.param cunit=4.096f
.meas tran ron_summer_u_1 find par('(v(level1)-v(xtrack1.aun))/itrack') at=at
.meas tran ron_summer_u_2 find par('(v(level2)-v(xtrack2.aun))/itrack') at=at
.meas tran ron_summer_u_3 find par('(v(level3)-v(xtrack3.aun))/itrack') at=at
.meas tran ron_summer_u_4 find par('(v(level4)-v(xtrack4.aun))/itrack') at=at
.meas tran ron_summer_u_5 find par('(v(level5)-v(xtrack5.aun))/itrack') at=at
.meas tran ron_summer_u_ohm param='max(max(max(max(ron_summer_u_1, ron_summer_u_2), ron_summer_u_3), ron_summer_u_4), ron_summer_u_5)'
.meas tran ron_summer_u_budget_ohm param='period/2/(3*9*cunit)'
.meas tran ron_summer_x1_1 find par('(v(level1)-v(xtrack1.ax1n))/itrack') at=at
.meas tran ron_summer_x1_2 find par('(v(level2)-v(xtrack2.ax1n))/itrack') at=at
.meas tran ron_summer_x1_3 find par('(v(level3)-v(xtrack3.ax1n))/itrack') at=at
.meas tran ron_summer_x1_4 find par('(v(level4)-v(xtrack4.ax1n))/itrack') at=at
.meas tran ron_summer_x1_5 find par('(v(level5)-v(xtrack5.ax1n))/itrack') at=at
.meas tran ron_summer_x1_ohm param='max(max(max(max(ron_summer_x1_1, ron_summer_x1_2), ron_summer_x1_3), ron_summer_x1_4), ron_summer_x1_5)'
.meas tran ron_summer_x1_budget_ohm param='period/2/(3*17*cunit)'
.meas tran ron_summer_x2_1 find par('(v(level1)-v(xtrack1.ax2n))/itrack') at=at
.meas tran ron_summer_x2_2 find par('(v(level2)-v(xtrack2.ax2n))/itrack') at=at
.meas tran ron_summer_x2_3 find par('(v(level3)-v(xtrack3.ax2n))/itrack') at=at
.meas tran ron_summer_x2_4 find par('(v(level4)-v(xtrack4.ax2n))/itrack') at=at
.meas tran ron_summer_x2_5 find par('(v(level5)-v(xtrack5.ax2n))/itrack') at=at
.meas tran ron_summer_x2_ohm param='max(max(max(max(ron_summer_x2_1, ron_summer_x2_2), ron_summer_x2_3), ron_summer_x2_4), ron_summer_x2_5)'
.meas tran ron_summer_x2_budget_ohm param='period/2/(3*35*cunit)'
.meas tran ron_summer_top_ohm find par('(v(vcm)-v(yn3))/itrack') at=at
.meas tran ron_summer_top_budget_ohm param='period/2/(3*(68*cunit+10f))'
.meas tran ron_summer_hold_u_ohm find par('(v(vcm)-v(xhold.aun))/itrack') at=at
.meas tran ron_summer_hold_u_budget_ohm param='period/2/(3*9*cunit)'
.meas tran ron_summer_hold_x1_ohm find par('(v(vcm)-v(xhold.ax1n))/itrack') at=at
.meas tran ron_summer_hold_x1_budget_ohm param='period/2/(3*17*cunit)'
.meas tran ron_summer_hold_x2_ohm find par('(v(vcm)-v(xhold.ax2n))/itrack') at=at
.meas tran ron_summer_hold_x2_budget_ohm param='period/2/(3*35*cunit)'

* master: a window switch adds to r_m (3 x 10 kohm) as a dac switch adds to its unit, so it gets
* the same 0.5 %. The clamp ends the window, and the charge error is (r_clamp - r_window) c_far / t,
* so it is held to the same budget
.meas tran ron_window_p_ohm find par('(v(vrefp)-v(xwindow.farp))/(iwindow+i(vgpw))') at=at
.meas tran ron_window_n_ohm find par('(v(xwindow.farn)-v(vrefn))/(iwindow-i(vgnw))') at=at
.meas tran ron_clamp_ohm find par('(v(vcm)-v(xclamp.farp))/(iwindow+i(vgpc))') at=at
.meas tran ron_window_p_budget_ohm param='0.005*30k'
.meas tran ron_window_n_budget_ohm param='0.005*30k'
.meas tran ron_clamp_budget_ohm param='0.005*30k'

* arrays: a bit switch in series with its capacitors adds r_on c / t to the integrator's gain in
* each period, and the plan gives switch r_on c, array parasitics and finite gain together 0.5 % of
* rc error, so r_on c <= 0.005 t in the mode where the switch conducts (the slow bits and the slow
* fixed part only in slow mode, at four times the period). The reset must clear the array at code
* 15 to 0.1 % in one period, r_on c <= t/ln(1000). Typical cmim units: 46.26 ff for 5.5 um and
* 9.246 ff for 2.43 um
.param tswitch='0.005*period' tslow='0.005*4*period' treset='period/log(1000)'
.meas tran ron_array_bit0_ohm find par('(v(vcm)-v(xarray.f0))/iarray') at=at
.meas tran ron_array_bit0_budget_ohm param='tswitch/(1*46.26f)'
.meas tran ron_array_bit1_ohm find par('(v(vcm)-v(xarray.f1))/iarray') at=at
.meas tran ron_array_bit1_budget_ohm param='tswitch/(2*46.26f)'
.meas tran ron_array_bit2_ohm find par('(v(vcm)-v(xarray.f2))/iarray') at=at
.meas tran ron_array_bit2_budget_ohm param='tswitch/(4*46.26f)'
.meas tran ron_array_bit3_ohm find par('(v(vcm)-v(xarray.f3))/iarray') at=at
.meas tran ron_array_bit3_budget_ohm param='tswitch/(8*46.26f)'
.meas tran ron_array_slow_bit0_ohm find par('(v(vcm)-v(xarray.s0))/iarray') at=at
.meas tran ron_array_slow_bit0_budget_ohm param='tslow/(3*46.26f)'
.meas tran ron_array_slow_bit1_ohm find par('(v(vcm)-v(xarray.s1))/iarray') at=at
.meas tran ron_array_slow_bit1_budget_ohm param='tslow/(6*46.26f)'
.meas tran ron_array_slow_bit2_ohm find par('(v(vcm)-v(xarray.s2))/iarray') at=at
.meas tran ron_array_slow_bit2_budget_ohm param='tslow/(12*46.26f)'
.meas tran ron_array_slow_bit3_ohm find par('(v(vcm)-v(xarray.s3))/iarray') at=at
.meas tran ron_array_slow_bit3_budget_ohm param='tslow/(24*46.26f)'
.meas tran ron_array_mode_ohm find par('(v(vcm)-v(xarray.sf))/iarray') at=at
.meas tran ron_array_mode_budget_ohm param='tslow/(63*46.26f)'
.meas tran ron_array_reset_ohm find par('(v(vcm)-v(toparray))/iarray') at=at
.meas tran ron_array_reset_budget_ohm param='treset/(36*46.26f)'
.meas tran ron_array_small_bit0_ohm find par('(v(vcm)-v(xsmall.f0))/iarray') at=at
.meas tran ron_array_small_bit0_budget_ohm param='tswitch/(1*9.246f)'
.meas tran ron_array_small_bit1_ohm find par('(v(vcm)-v(xsmall.f1))/iarray') at=at
.meas tran ron_array_small_bit1_budget_ohm param='tswitch/(2*9.246f)'
.meas tran ron_array_small_bit2_ohm find par('(v(vcm)-v(xsmall.f2))/iarray') at=at
.meas tran ron_array_small_bit2_budget_ohm param='tswitch/(4*9.246f)'
.meas tran ron_array_small_bit3_ohm find par('(v(vcm)-v(xsmall.f3))/iarray') at=at
.meas tran ron_array_small_bit3_budget_ohm param='tswitch/(8*9.246f)'
.meas tran ron_array_small_slow_bit0_ohm find par('(v(vcm)-v(xsmall.s0))/iarray') at=at
.meas tran ron_array_small_slow_bit0_budget_ohm param='tslow/(3*9.246f)'
.meas tran ron_array_small_slow_bit1_ohm find par('(v(vcm)-v(xsmall.s1))/iarray') at=at
.meas tran ron_array_small_slow_bit1_budget_ohm param='tslow/(6*9.246f)'
.meas tran ron_array_small_slow_bit2_ohm find par('(v(vcm)-v(xsmall.s2))/iarray') at=at
.meas tran ron_array_small_slow_bit2_budget_ohm param='tslow/(12*9.246f)'
.meas tran ron_array_small_slow_bit3_ohm find par('(v(vcm)-v(xsmall.s3))/iarray') at=at
.meas tran ron_array_small_slow_bit3_budget_ohm param='tslow/(24*9.246f)'
.meas tran ron_array_small_mode_ohm find par('(v(vcm)-v(xsmall.sf))/iarray') at=at
.meas tran ron_array_small_mode_budget_ohm param='tslow/(63*9.246f)'
.meas tran ron_array_small_reset_ohm find par('(v(vcm)-v(topsmall))/iarray') at=at
.meas tran ron_array_small_reset_budget_ohm param='treset/(36*9.246f)'

* dac unit: 0.5 % of the 70 kohm unit
.meas tran ron_dac_p_ohm find par('(v(vrefp)-v(xunit.np))/i(vgpd)') at=at
.meas tran ron_dac_n_ohm find par('(v(xunit.nn)-v(vrefn))/(-i(vgnd))') at=at
.meas tran ron_dac_p_budget_ohm param='0.005*70k'
.meas tran ron_dac_n_budget_ohm param='0.005*70k'

* comparator: each node's capacitance is its time constant over the resistance into it, with the
* time constant taken from the step response 10 ps after the step (50 ps for the slower first
* stage). A threshold line moves by up to three taps (31.8 mV) when ph1 rises and must come within
* 0.53 mV of its tap (the two lines of a pair then move the threshold by 5 % of its 21 mV step),
* ln(60) time constants, within the first half of the 1.36 ns from ph1 to the strobe at ss_cold
* (quantizer_dc). The preamplifier settles in the other half
.param twindow=1.36n
.meas tran vtap6_base find par('v(tap6)-v(lh6)') at=39.9n
.meas tran vtap6_early find par('v(tap6)-v(lh6)') at=40.01n
.meas tran vtap6 find par('v(tap6)-v(lh6)') at=at
.meas tran ron_cmp_tap6 param='(vtap6-vtap6_base)/itest'
.meas tran vtap0_base find par('v(tap0)-v(lh0)') at=39.9n
.meas tran vtap0 find par('v(tap0)-v(lh0)') at=at
.meas tran ron_cmp_tap0 param='(vtap0-vtap0_base)/itest'
.meas tran cline_tap param='-10p/log(1-(vtap6_early-vtap6_base)/(vtap6-vtap6_base))/ron_cmp_tap6'
.meas tran ron_cmp_line_tap_ohm param='max(ron_cmp_tap6, ron_cmp_tap0)'
.meas tran ron_cmp_line_tap_budget_ohm param='twindow/2/(log(60)*cline_tap)'

* while tracking the line returns to t3 by the same 31.8 mV, within the first half of the track
* phase, and the offset storage settles in the second
.meas tran vcentre_base find par('v(tap3)-v(lt6)') at=39.9n
.meas tran vcentre_early find par('v(tap3)-v(lt6)') at=40.01n
.meas tran vcentre find par('v(tap3)-v(lt6)') at=at
.meas tran ron_cmp_line_centre_ohm param='(vcentre-vcentre_base)/itest'
.meas tran cline_centre param='-10p/log(1-(vcentre_early-vcentre_base)/(vcentre-vcentre_base))/ron_cmp_line_centre_ohm'
.meas tran ron_cmp_line_centre_budget_ohm param='period/4/(log(60)*cline_centre)'

* when the strobe ends the second stage can swing by its full 0.6 V (10 ua into 60 kohm), which
* reaches the latch inputs through the coupling capacitors. The bias switches must bring them
* within 0.45 mV of vcm in the first half of the track phase, which is 0.1 mV at the comparator
* input for the gain of 4.5 to the latch inputs, ln(1333) time constants
.meas tran vbiasa_base find par('v(vcm)-v(xtrack6.la)') at=39.9n
.meas tran vbiasa_early find par('v(vcm)-v(xtrack6.la)') at=40.01n
.meas tran vbiasa find par('v(vcm)-v(xtrack6.la)') at=at
.meas tran ron_cmp_bias_a param='(vbiasa-vbiasa_base)/itest'
.meas tran vbiasb_base find par('v(vcm)-v(xtrack6.lb)') at=39.9n
.meas tran vbiasb find par('v(vcm)-v(xtrack6.lb)') at=at
.meas tran ron_cmp_bias_b param='(vbiasb-vbiasb_base)/itest'
.meas tran clatch param='-10p/log(1-(vbiasa_early-vbiasa_base)/(vbiasa-vbiasa_base))/ron_cmp_bias_a'
.meas tran ron_cmp_bias_ohm param='max(ron_cmp_bias_a, ron_cmp_bias_b)'
.meas tran ron_cmp_bias_budget_ohm param='period/4/(log(1333)*clatch)'

* the first-stage short must take the last decision off its outputs to 1 % before the track
* phase. It is on from the decision until the strobe ends, at least a quarter period, so
* r_on c < (t/4)/ln(100). The open cell gives c and the load that the switch sits across
.meas tran vopen_base find par('v(xtrack0.ob)-v(xtrack0.oa)') at=39.9n
.meas tran vopen_early find par('v(xtrack0.ob)-v(xtrack0.oa)') at=40.05n
.meas tran vopen_step find par('v(xtrack0.ob)-v(xtrack0.oa)') at=at
.meas tran vopen param='vopen_step-vopen_base'
.meas tran cpreamp param='-50p/log(1-(vopen_early-vopen_base)/vopen)*itest/vopen'
.meas tran vshort6_base find par('v(xhold6.ob)-v(xhold6.oa)') at=39.9n
.meas tran vshort6_step find par('v(xhold6.ob)-v(xhold6.oa)') at=at
.meas tran ron_cmp_short6 param='1/(itest/(vshort6_step-vshort6_base)-itest/vopen)'
.meas tran vshort0_base find par('v(xhold0.ob)-v(xhold0.oa)') at=39.9n
.meas tran vshort0_step find par('v(xhold0.ob)-v(xhold0.oa)') at=at
.meas tran ron_cmp_short0 param='1/(itest/(vshort0_step-vshort0_base)-itest/vopen)'
.meas tran ron_cmp_short_ohm param='max(ron_cmp_short6, ron_cmp_short0)'
.meas tran ron_cmp_short_budget_ohm param='period/4/log(100)/cpreamp'
.meas tran dhold6 find v(dh6) at=at
.meas tran dhold0 find v(dh0) at=at
.end

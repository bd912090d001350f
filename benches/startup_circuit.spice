* start-up surroundings shared by startup and cm_step: supply ramp, bench clock into clkgen,
* bias_gen with a unit mirror, both integrators and the master integrator with their real cells
* and loads
* expects the parameters tramp, tclk, tclk0 and tstep; cmo is the OTAs' vcm pin, stepped at tstep
*
* the integrators carry rin, rin2 and the real arrays at code 6 in fast mode; the DAC units are
* their rppd resistors and 0.2 pF a side stands in for the summer inputs

vsup vdd 0 pwl(0 0 {tramp} {vdd})
vcm cm 0 {vcm}
vcmo cmo 0 pwl(0 {vcm} {tstep} {vcm} {tstep+0.1n} {vcm+0.01})

* bench clock, 50 ohm and 50 ps edges
* on the 10 us ramp the clock starts 1 us before the supply settles, because clkgen running
* through the whole ramp costs over 20 CPU-minutes; the 100 ns ramp has it from zero supply
vclk clks 0 pulse(0 {vdd} {tclk0} 50p 50p {tclk/2-50p} {tclk})
rclk clks clk 50
xclk clk ph1 ph2 bp dh stb stbb stbd ckr ckrb vdd 0 clkgen

xbias vdd 0 vbn vbp vbnc vbpc bias_gen
vmir cm dmir 0
xmir dmir vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* first integrator, input and dac resistors to vcm
xr1p cm g1p 0 rin
xr1n cm g1n 0 rin
xdp g1p cm 0 rppd w=1.4u l=377u b=0 m=7
xdn g1n cm 0 rppd w=1.4u l=377u b=0 m=7
xc1p o1p g1n 0 vdd vdd 0 vdd 0 0 vdd 0 0 0 0 vdd vdd vdd vdd 0 vdd 0 0 cap_array
xc1n o1n g1p 0 vdd vdd 0 vdd 0 0 vdd 0 0 0 0 vdd vdd vdd vdd 0 vdd 0 0 cap_array
xs1p o1p 0 cap_cmim w=11.5u l=11.5u m=1
xs1n o1n 0 cap_cmim w=11.5u l=11.5u m=1
xo1 g1p g1n o1p o1n cmo ph1 ph2 vbn vbp vbnc vbpc vdd 0 ota1

* second integrator
xr2p o1p g2p 0 rin2
xr2n o1n g2n 0 rin2
xc2p o2p g2n 0 vdd vdd 0 vdd 0 0 vdd 0 0 0 0 vdd vdd vdd vdd 0 vdd 0 0 cap_array_small
xc2n o2n g2p 0 vdd vdd 0 vdd 0 0 vdd 0 0 0 0 vdd vdd vdd vdd 0 vdd 0 0 cap_array_small
xs2p o2p 0 cap_cmim w=11.5u l=11.5u m=1
xs2n o2n 0 cap_cmim w=11.5u l=11.5u m=1
xo2 g2p g2n o2p o2n cmo ph1 ph2 vbn vbp vbnc vbpc vdd 0 ota2


* master integrator, r_m as three rin a side to vcm, its array at code 6; the comparator's
* sampling units are stood in for by the same 0.13 pF a side
xrm1p cm m1p 0 rin
xrm2p m1p m2p 0 rin
xrm3p m2p g3p 0 rin
xrm1n cm m1n 0 rin
xrm2n m1n m2n 0 rin
xrm3n m2n g3n 0 rin
xc3p o3p g3n 0 vdd vdd 0 vdd 0 0 vdd 0 0 0 0 vdd vdd vdd vdd 0 vdd 0 0 cap_array_master
xc3n o3n g3p 0 vdd vdd 0 vdd 0 0 vdd 0 0 0 0 vdd vdd vdd vdd 0 vdd 0 0 cap_array_master
xs3p o3p 0 cap_cmim w=11.5u l=11.5u m=1
xs3n o3n 0 cap_cmim w=11.5u l=11.5u m=1
xo3 g3p g3n o3p o3n cmo ph1 ph2 vbn vbp vbnc vbpc vdd 0 ota_master

* scribetune: second-order CT delta-sigma modulator with master-slave RC tuning
*
* vlnggen builds tune_sar into build/verilator; XSPICE stands only at its pins

.include integ1.spice
.include integ2.spice
.include quantizer.spice
.include dac.spice
.include master.spice

.subckt scribetune inp inn vrefp vrefn vcm clk mode rst_n ovr ovr3 ovr2 ovr1 ovr0
+ d6 d5 d4 d3 d2 d1 d0 code3 code2 code1 code0 done range vdd vss

xbias vdd vss vbn vbp vbnc vbpc bias_gen
xclk clk ph1 ph2 bp dh stb stbb stbd ckr ckrb vdd vss clkgen

* gate lines of every capacitor array, one decoder for all six
xdec code3 code2 code1 code0 mode gf3 gf2 gf1 gf0 tf3 tf2 tf1 tf0 gs3 gs2 gs1 gs0 ts3 ts2 ts1 ts0 gsf tsf vdd vss code_decoder

* loop filter; hold keeps both integrators reset until the search is done
xint1 inp inn vg1p vg1n x1p x1n vcm ph1 ph2
+ gf3 gf2 gf1 gf0 tf3 tf2 tf1 tf0 gs3 gs2 gs1 gs0 ts3 ts2 ts1 ts0 gsf tsf hold vbn vbp vbnc vbpc vdd vss integ1
xint2 x1p x1n vg2p vg2n x2p x2n vcm ph1 ph2
+ gf3 gf2 gf1 gf0 tf3 tf2 tf1 tf0 gs3 gs2 gs1 gs0 ts3 ts2 ts1 ts0 gsf tsf hold vbn vbp vbnc vbpc vdd vss integ2

* quantizer decides c6..c0 at the rising edge; the DAC retimes them into d6..d0 on the falling edge
xquant inp inn x1p x1n x2p x2n d6 d5 d4 d3 d2 d1 d0 c6 c5 c4 c3 c2 c1 c0
+ vrefp vrefn vcm ph1 ph2 bp dh stbb stbd vbp vdd vss quantizer
* a high unit pulls current out of vg1p, so the feedback subtracts
xdac c6 c5 c4 c3 c2 c1 c0 vg1n vg1p d6 d5 d4 d3 d2 d1 d0 vrefp vrefn ckr ckrb vdd vss dac

xmaster clk gf3 gf2 gf1 gf0 tf3 tf2 tf1 tf0 gs3 gs2 gs1 gs0 ts3 ts2 ts1 ts0 gsf tsf
+ m_reset m_int m_cmp cmp ph1 ph2 vrefp vrefn vcm vbn vbp vbnc vbpc vdd vss master

* tuning logic: in = {cmp, ovr_code, ovr, mode, rst_n, clk}, out = {range, done, hold, m_cmp, m_int, m_reset, code}
asarin [cmp ovr3 ovr2 ovr1 ovr0 ovr mode rst_n clk] [dcmp dovr3 dovr2 dovr1 dovr0 dovr dmode drstn dclk] sar_in
asar [dcmp dovr3 dovr2 dovr1 dovr0 dovr dmode drstn dclk]
+ [drange ddone dhold dmcmp dmint dmreset dcode3 dcode2 dcode1 dcode0] sar_logic
asarout [drange ddone dhold dmcmp dmint dmreset dcode3 dcode2 dcode1 dcode0]
+ [range done hold m_cmp m_int m_reset code3 code2 code1 code0] sar_out
.model sar_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model sar_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p input_load=1e-15)
.model sar_logic d_cosim simulation="$ROOT/build/verilator/tune_sar.so"
.ends scribetune

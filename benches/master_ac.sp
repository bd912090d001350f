master integrator phase margin in its window, with master_rc and cap_array_master

* loop gain by Tian's double injection at the ota1 inputs, differential mode: one AC run with
* the voltage probes and one with the current probes, all four copies at once
* each copy is the master as master.spice draws it: master_rc (r_m in three pieces a side, the
* window switches to the references, the far-end clamps and the comparator's coupling
* capacitors and input pair on the outputs), ota1, and cap_array_master at code 6 from
* code_decoder, its reset line driven by master_rc
* copies: fast mode (mode high) and slow mode (mode low), each with ota1's CMFB switches in the
* two phases that clkgen gives for clk low and for clk high, since the window runs from one
* rising edge to the next; the row takes the worst of the four
* master_rc is held in the window (master_window below). In the window every switch of master_rc
* follows win alone (window and clamp gates, az, sel, rst), so its own clk input is held low in
* all four copies, and the bench fails unless win is high, rst low and r_m's far end at vrefp in
* every copy
* DC: each loop is closed through 1 GH from an ideal mirror of its outputs, which takes the
* window current that the array integrates in a trial

vdd vdd 0 {vdd}
vcm cm 0 {vcm}
vrp rp 0 {vrefp}
vrn rn 0 {vrefn}
xbias vdd 0 vbn vbp vbnc vbpc bias_gen
.nodeset v(vbn)=0.45 v(vbp)={vdd-0.6}

* ph1 and ph2 of the OTA's CMFB switches from clkgen, as in the modulator
vclo clo 0 0
vchi chi 0 {vdd}
xckl clo ph1l ph2l bpl dhl stbl stbbl stbdl ckrl ckrbl vdd 0 clkgen
xckh chi ph1h ph2h bph dhh stbh stbbh stbdh ckrh ckrbh vdd 0 clkgen

* levels for the code bits and the mode pin
vhi hi 0 {vdd}
vlo lo 0 0

* gate lines at code 6 (0110) for each mode
xdecf lo hi hi lo hi gf3 gf2 gf1 gf0 tf3 tf2 tf1 tf0 gs3 gs2 gs1 gs0 ts3 ts2 ts1 ts0 gsf tsf vdd 0 code_decoder
xdecs lo hi hi lo lo hs3 hs2 hs1 hs0 us3 us2 us1 us0 ks3 ks2 ks1 ks0 ws3 ws2 ws1 ws0 ksf wsf vdd 0 code_decoder

* master_rc in its window: m_int high, m_reset and m_cmp low, clk low. The nodesets give its flops
* and gates the window's state as a starting point; the bench checks the state it converged to.
* During the window the comparator's inputs xp and xn keep the level that the offset storage left
* on them, their drain levels dp and dn, and nothing holds them at DC but leakage; 100 Mohm to dp
* and dn gives them that level at DC and is above 1000 times their impedance near the loop
* crossover (about 100 fF at 100 MHz), so it does not load the loop
.subckt master_window vgp vgn outp outn rst vrefp vrefn vcm vbp vdd vss
xrc vgp vgn outp outn rst vrefp vrefn vcm vss vss vdd vss cmp vbp vdd vss master_rc
rhp xrc.xp xrc.dp 100meg
rhn xrc.xn xrc.dn 100meg
.nodeset v(xrc.ckb)={vdd} v(xrc.ck)=0
.nodeset v(xrc.fa_m1)={vdd} v(xrc.fa_m2)=0 v(xrc.fa_m1f)={vdd} v(xrc.fa_s1)=0 v(xrc.fa_s1f)=0 v(xrc.req)={vdd}
.nodeset v(xrc.fb_m1)={vdd} v(xrc.fb_m2)=0 v(xrc.fb_m1f)={vdd} v(xrc.fb_s1)=0 v(xrc.fb_s1f)=0 v(xrc.win)={vdd}
.nodeset v(xrc.fc_m1)=0 v(xrc.fc_m2)={vdd} v(xrc.fc_m1f)=0 v(xrc.fc_s1)={vdd} v(xrc.fc_s1f)={vdd}
.nodeset v(xrc.rq)=0 v(xrc.rqb)={vdd} v(xrc.rs1)=0 v(xrc.rsb)={vdd} v(rst)=0
.nodeset v(xrc.wn1)=0 v(xrc.wn2)={vdd} v(xrc.wn3)=0 v(xrc.gwn)={vdd}
.nodeset v(xrc.wp1)=0 v(xrc.wp2)={vdd} v(xrc.wp3)=0 v(xrc.wp4)={vdd} v(xrc.gwp)=0 v(xrc.gcl)=0
.nodeset v(xrc.rcb)={vdd} v(xrc.rc)=0 v(xrc.az)=0 v(xrc.selb)={vdd} v(xrc.sel)=0 v(xrc.stbb)={vdd}
.nodeset v(xrc.op)=0 v(xrc.on)=0 v(xrc.lp)=0 v(xrc.ln)=0 v(xrc.q)=0 v(xrc.qb)={vdd}
.nodeset v(xrc.cmpb)={vdd} v(cmp)=0
.ends master_window

* fast mode, clk low (copy fl)
xrcfl vgflp vgfln oflp ofln rstfl rp rn cm vbp vdd 0 master_window
xo1fl iflp ifln oflp ofln cm ph1l ph2l vbn vbp vbnc vbpc vdd 0 ota1
xcfl_p ofln vgflp gf3 gf2 gf1 gf0 tf3 tf2 tf1 tf0 gs3 gs2 gs1 gs0 ts3 ts2 ts1 ts0 gsf tsf rstfl 0 cap_array_master
xcfl_n oflp vgfln gf3 gf2 gf1 gf0 tf3 tf2 tf1 tf0 gs3 gs2 gs1 gs0 ts3 ts2 ts1 ts0 gsf tsf rstfl 0 cap_array_master
efl_p efl_p 0 value={v(cm)+(v(ofln)-v(oflp))/2}
efl_n efl_n 0 value={v(cm)+(v(oflp)-v(ofln))/2}
lflp efl_p vgflp 1e9
lfln efl_n vgfln 1e9
viflp iflp vgflp dc 0 ac 0
vifln ifln vgfln dc 0 ac 0 180
iiflp 0 iflp dc 0 ac 0
iifln 0 ifln dc 0 ac 0 180

* fast mode, clk high (copy fh)
xrcfh vgfhp vgfhn ofhp ofhn rstfh rp rn cm vbp vdd 0 master_window
xo1fh ifhp ifhn ofhp ofhn cm ph1h ph2h vbn vbp vbnc vbpc vdd 0 ota1
xcfh_p ofhn vgfhp gf3 gf2 gf1 gf0 tf3 tf2 tf1 tf0 gs3 gs2 gs1 gs0 ts3 ts2 ts1 ts0 gsf tsf rstfh 0 cap_array_master
xcfh_n ofhp vgfhn gf3 gf2 gf1 gf0 tf3 tf2 tf1 tf0 gs3 gs2 gs1 gs0 ts3 ts2 ts1 ts0 gsf tsf rstfh 0 cap_array_master
efh_p efh_p 0 value={v(cm)+(v(ofhn)-v(ofhp))/2}
efh_n efh_n 0 value={v(cm)+(v(ofhp)-v(ofhn))/2}
lfhp efh_p vgfhp 1e9
lfhn efh_n vgfhn 1e9
vifhp ifhp vgfhp dc 0 ac 0
vifhn ifhn vgfhn dc 0 ac 0 180
iifhp 0 ifhp dc 0 ac 0
iifhn 0 ifhn dc 0 ac 0 180

* slow mode, clk low (copy sl)
xrcsl vgslp vgsln oslp osln rstsl rp rn cm vbp vdd 0 master_window
xo1sl islp isln oslp osln cm ph1l ph2l vbn vbp vbnc vbpc vdd 0 ota1
xcsl_p osln vgslp hs3 hs2 hs1 hs0 us3 us2 us1 us0 ks3 ks2 ks1 ks0 ws3 ws2 ws1 ws0 ksf wsf rstsl 0 cap_array_master
xcsl_n oslp vgsln hs3 hs2 hs1 hs0 us3 us2 us1 us0 ks3 ks2 ks1 ks0 ws3 ws2 ws1 ws0 ksf wsf rstsl 0 cap_array_master
esl_p esl_p 0 value={v(cm)+(v(osln)-v(oslp))/2}
esl_n esl_n 0 value={v(cm)+(v(oslp)-v(osln))/2}
lslp esl_p vgslp 1e9
lsln esl_n vgsln 1e9
vislp islp vgslp dc 0 ac 0
visln isln vgsln dc 0 ac 0 180
iislp 0 islp dc 0 ac 0
iisln 0 isln dc 0 ac 0 180

* slow mode, clk high (copy sh)
xrcsh vgshp vgshn oshp oshn rstsh rp rn cm vbp vdd 0 master_window
xo1sh ishp ishn oshp oshn cm ph1h ph2h vbn vbp vbnc vbpc vdd 0 ota1
xcsh_p oshn vgshp hs3 hs2 hs1 hs0 us3 us2 us1 us0 ks3 ks2 ks1 ks0 ws3 ws2 ws1 ws0 ksf wsf rstsh 0 cap_array_master
xcsh_n oshp vgshn hs3 hs2 hs1 hs0 us3 us2 us1 us0 ks3 ks2 ks1 ks0 ws3 ws2 ws1 ws0 ksf wsf rstsh 0 cap_array_master
esh_p esh_p 0 value={v(cm)+(v(oshn)-v(oshp))/2}
esh_n esh_n 0 value={v(cm)+(v(oshp)-v(oshn))/2}
lshp esh_p vgshp 1e9
lshn esh_n vgshn 1e9
vishp ishp vgshp dc 0 ac 0
vishn ishn vgshn dc 0 ac 0 180
iishp 0 ishp dc 0 ac 0
iishn 0 ishn dc 0 ac 0 180

.control
set num_threads=1
save v(iflp) v(ifln) i(viflp) i(vifln) v(ifhp) v(ifhn) i(vifhp) i(vifhn)
+ v(islp) v(isln) i(vislp) i(visln) v(ishp) v(ishn) i(vishp) i(vishn)
+ v(oflp) v(ofln) v(ofhp) v(ofhn) v(oslp) v(osln) v(oshp) v(oshn) v(cm)
+ v(xrcfl.xrc.win) v(xrcfh.xrc.win) v(xrcsl.xrc.win) v(xrcsh.xrc.win) v(rstfl) v(rstfh) v(rstsl) v(rstsh)
+ v(xrcfl.xrc.farp) v(xrcfh.xrc.farp) v(xrcsl.xrc.farp) v(xrcsh.xrc.farp)
+ v(xrcfl.xrc.xp) v(xrcfl.xrc.dp)
op
* each figure starts at a value that fails, so a vector that cannot be read fails the check
foreach c fl fh sl sh
  let win = -1
  let rst = 9
  let farp = -1
  let cmerr = 9
  let win = v(xrc{$c}.xrc.win)
  let rst = v(rst{$c})
  let farp = v(xrc{$c}.xrc.farp)
  let cmerr = abs((v(o{$c}p)+v(o{$c}n))/2-v(cm))
  if win < 0.6
    echo "error: copy $c: master_rc is not in its window at the operating point (win low)"
    quit 1
  end
  if rst > 0.6
    echo "error: copy $c: master_rc holds the arrays in reset at the operating point"
    quit 1
  end
  if farp < 0.7
    echo "error: copy $c: the window switch does not hold r_m's far end at vrefp"
    quit 1
  end
  if cmerr > 0.05
    echo "error: copy $c output common mode is off vcm by more than 50 mV at the operating point"
    quit 1
  end
end
alter @viflp[acmag]=1
alter @vifln[acmag]=1
alter @vifhp[acmag]=1
alter @vifhn[acmag]=1
alter @vislp[acmag]=1
alter @visln[acmag]=1
alter @vishp[acmag]=1
alter @vishn[acmag]=1
ac dec 40 1e3 1e10
let v1fl = (v(iflp)-v(ifln))/2
let i1fl = (i(viflp)-i(vifln))/2
let v1fh = (v(ifhp)-v(ifhn))/2
let i1fh = (i(vifhp)-i(vifhn))/2
let v1sl = (v(islp)-v(isln))/2
let i1sl = (i(vislp)-i(visln))/2
let v1sh = (v(ishp)-v(ishn))/2
let i1sh = (i(vishp)-i(vishn))/2
alter @viflp[acmag]=0
alter @vifln[acmag]=0
alter @vifhp[acmag]=0
alter @vifhn[acmag]=0
alter @vislp[acmag]=0
alter @visln[acmag]=0
alter @vishp[acmag]=0
alter @vishn[acmag]=0
alter @iiflp[acmag]=1
alter @iifln[acmag]=1
alter @iifhp[acmag]=1
alter @iifhn[acmag]=1
alter @iislp[acmag]=1
alter @iisln[acmag]=1
alter @iishp[acmag]=1
alter @iishn[acmag]=1
ac dec 40 1e3 1e10
foreach c fl fh sl sh
  let v2 = (v(i{$c}p)-v(i{$c}n))/2
  let i2 = (i(vi{$c}p)-i(vi{$c}n))/2
  let d = 2*(ac1.i1{$c}*v2-ac1.v1{$c}*i2)+ac1.v1{$c}+i2
  let t = -1/(1-1/d)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fc when tdb=0 fall=last
  meas ac ph find tph at=fc
  let pm = 180+ph
  let fcm = fc/1e6
  echo "copy $c: loop crossover $&fcm MHz"
  echo "phase_margin_deg = $&pm"
end
.endc
.end

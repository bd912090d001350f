OTA and bias design notes
=========================

ota1 and ota2 are recycling folded cascodes. The PMOS input pair is split into halves, and
one half of each side drives a cascoded NMOS diode whose 1:2 mirror sinks current at the
opposite fold, so the transconductance is three times that of one half while the fold carries
twice the half current. The output branches have NMOS cascodes at vbnc and PMOS loads at
vbp with cascodes at vbpc. The common-mode loop senses the outputs with small capacitors
refreshed by switched capacitors on ph1 and ph2, and an error pair compares the sense node
with vcm and steers the reference current of the tail. NMOS pseudo-resistors from the
outputs to the sense node set its DC level when the switches stand still, as in the AC
benches. bias_gen is a constant-gm cell with an rppd resistor, two self-cascode branches for
vbnc and vbpc, and a start-up branch.

.. list-table:: Ports
   :header-rows: 1

   * - Cell
     - Ports
   * - bias_gen
     - vdd vss vbn vbp vbnc vbpc
   * - ota1, ota2
     - inp inn outp outn vcm ph1 ph2 vbn vbp vbnc vbpc vdd vss

vbn is not used inside the OTAs. The unit mirrors of bias_gen carry 9.9 uA at tt, and the
constant-gm current falls to 0.65 of that at ss_cold.

.. list-table:: Schematic results, signoff sim at each corner
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - ota1_ac dc_gain_db
     - 50.0
     - 47.7
     - 49.7
     - 51.4
   * - ota1_ac swing_gain_db, 0.43 V differential
     - 38.3
     - 33.0
     - 45.2
     - 43.1
   * - ota1_ac gain at 0.29 V differential
     - 45.7
     - 38.9
     - 49.5
     - 50.2
   * - ota1_ac ugbw_mhz
     - 195
     - 155
     - 155
     - 248
   * - ota1_ac phase_margin_deg
     - 84.3
     - 84.7
     - 85.5
     - 83.4
   * - ota2_ac phase_margin_deg, worse mode
     - 61.4
     - 62.3
     - 63.2
     - 59.9
   * - master_ac phase_margin_deg, worst of four copies
     - 66.7
     - 67.1
     - 68.0
     - 65.4
   * - startup bias_ratio
     - 1.00
     - 1.04
     - 0.65
     - 1.07
   * - startup cm_error_mv, worse ramp
     - 2.0
     - 7.4
     - 8.7
     - 9.6

The ota1_ac and startup figures come from the benches with the real cells and loads described
below, and the master_ac figures from ``signoff sim`` on the bench that carries the master's cells
(Bench defects), equal to the clean-clone CI run of commit 4ca5858. The ota2_ac figures are
from earlier runs of the same cells on its stand-in bench. dc_gain_db
misses the specification's 50 dB at ss_hot and ss_cold (see Known limits).

In an operating point at tt, ota1 draws 0.59 mW, ota2 0.18 mW and bias_gen 0.049 mW. The
input offset of ota1 is 0.82 mV sigma over 100 mismatch samples at tt, and that of ota2
1.6 mV over 50, run in ngspice with the kit's mismatch libraries outside signoff.

ugbw_mhz is the unity crossing of the open-loop gain with the full integrator load. The
loop gain of the first integrator crosses unity lower, and ota1_ac prints that crossing as
fca_mhz: 80.5 MHz at ss_hot, 80.4 at ss_cold, 95.2 at tt and 112.8 at ff_cold in the CI run of
commit a2551de. It is lower because the input capacitance of ota1 (0.8 pF a side) and the DAC resistors load the
summing nodes. The real arrays cost about 10 % of ugbw_mhz against the cmim stand-ins they
replaced, which leaves 155 MHz at ss_hot and ss_cold.

The AC benches hold the switches static, so ota1_ac puts back what the switching does at DC.
The summer resets its x1 tracking capacitors (17 units a side, 73 to 80 fF of input capacitance
in quantizer_dc) to vcm every period. A clocked run of the quantizer outside signoff, with x1
held 0.1 V apart, drew a mean current equal to 166 kOhm a side to vcm at tt and 159 kOhm at
ss_hot in fast mode. ota1_ac loads each output with 160 kOhm to vcm for it, in parallel with
R2, so the load at DC is about 85 kOhm a side instead of 200 kOhm. The switched sense
capacitors of the CMFB act like 2.43 Mohm from each output to the sense node, and ota1_ac
connects them there (xo1b.cms) rather than to vcm. That also holds the output common mode
within 16 mV of vcm when the bench offsets copy b to 0.43 V differential, where the
pseudo-resistors alone let it rise by 180 mV.

The startup bench drives clkgen from a 50 Ohm bench clock with 50 ps edges, and the
integrators carry rin, rin2 and the arrays at code 6 in fast mode. On the 10 us ramp the clock
starts 1 us before the supply settles, because clkgen running through the whole ramp cost over
20 CPU-minutes a corner. The ``cm_step`` bench, on the same circuit after the 100 ns ramp,
steps the vcm pin of both OTAs by 10 mV and samples their output common mode at the end of every
period for 40 periods. Overshoot is taken against the mean of the last six samples, and settling
is the time after which every sample stays within 10 % of the step. Until commit fb6b428 the
startup bench ran that step itself after each ramp; it moved to ``cm_step``, which no row reads
and ``signoff sim`` runs, because it was about a third of startup's CPU (``signoff sim`` at tt:
bias_ratio and cm_error_mv equal to the digits printed without it). ``cm_step`` at tt gave 18.5 %,
22.0 %, 87.5 ns and 25 ns on the circuit of this landing (``signoff sim``).

.. list-table:: Common-mode step of 10 mV after the 100 ns ramp, nominal, from the startup bench before the step moved to cm_step
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - cm_overshoot_ota1_pct
     - 18.6
     - 18.1
     - 26.1
     - 20.6
   * - cm_overshoot_ota2_pct
     - 22.1
     - 23.2
     - 9.9
     - 14.7
   * - cm_settling_ota1_ns
     - 87.5
     - 87.5
     - 112.5
     - 75
   * - cm_settling_ota2_ns
     - 25
     - 37.5
     - 12.5
     - 25

Both loops settle without ringing. The overshoot of ota1 is mostly a slow tail that decays
over about 20 periods. After the 10 us ramp the common mode is still settling from the late
clock when the step comes, so the same figures read higher there (up to 64 % for ota1 and
80 % for ota2 at ff_cold, settling in 112.5 and 100 ns), with no ringing in the samples.

Reset
-----

While an array is in reset, its reset switch (cap_array, about 500 Ohm at ss_cold) ties each
output to the opposite input, with the shorted array across it. The OTA then runs in unity
feedback into the capacitance of its own virtual-ground node (the input gates, rin, the DAC
units and the array's bottom plate), and the input common mode follows the output common mode.
Two benches without rows cover this state.

``reset_loop`` gives the differential loop gain of ota1 in int1, of ota1 in rc_tune's slave at
code 2 and of ota2 in int2 in that configuration, by Tian's double injection at the OTA inputs,
and the gain of the common-mode path through the input pair at 1 kHz.

``reset_hold`` holds int1, int2, rc_tune's slave and the master in reset from a 5 ns supply
ramp, as rc_tune ramps, with clkgen running. After 10 cycles every output is pulled to vdd
through a PMOS switch for 10 ns, after 25 cycles to vss through an NMOS switch, and the hold ends
after 40 cycles. int1 has rin, the DAC units' resistors to vcm and the real arrays at code 6 in
fast mode, and it drives int2 through rin2. The slave is built as rc_tune builds it (rin from a
50 Ohm source at vcm, its arrays at code 2 and rin2 into vcm) with a 2 mV source in series with
one input, so that the nominal corners excite the differential mode. The master is the master
cell with m_reset held high. ``reset_peak_diff_mv`` is the largest differential output of the
four OTAs over the hold, from two cycles after the ramp and two cycles after each pull, and the
bench fails above 20 mV. ``reset_cm_mv`` and ``reset_diff_mv`` are averages over the cycle before
each pull and before release, and ``release_cm_mv`` is the common-mode error over the fifth cycle
after release.

On the single-stage cells of this landing (``signoff sim signoff/scribetune.toml reset_hold
reset_loop --corner tt,ss_hot,ss_cold,ff_cold -j 8 --samples 0``, with the benches of commit ffc0401
and the cells of commit 02c5d81) the differential output stays within 20 mV through the hold at
every corner. The common mode settles slowly from the ramp and from each pull at the slow corners,
and the bench stops there on its own check that every held common mode lies within 100 mV of vcm.

=====================================  ========  ============  ============  ========
Figure                                 tt        ss_hot        ss_cold       ff_cold
=====================================  ========  ============  ============  ========
largest differential in the hold (mV)  6.7       16.6          19.7          2.0
worst cell                             master    master        slave         slave
held common mode, 10th cycle (mV)      -64.8     -77.5         +585.9        -68.1
held common mode, end of hold (mV)     +2.6      +6.8          +8.7          -4.7
released common mode (mV)              +2.1      +7.5          +9.3          -6.6
reset_loop phase margin, ota1 (deg)    no figure no figure     no figure     61.4
reset_loop phase margin, slave (deg)   no figure no figure     no figure     56.9
reset_loop phase margin, ota2 (deg)    no figure no figure     no figure     55.9
bench result                           passes    stops (CM)    stops (CM)    passes
=====================================  ========  ============  ============  ========

The common-mode figures are the worst of the four cells. At ss_cold the master and ota2 sat 586
and 572 mV above vcm at the end of the 10th cycle, because the bias wakes late after the 5 ns
ramp, and at ss_hot ota2 sat 354 mV above vcm at the end of the cycle before the pull to vss.
Every cell was within 9 mV of vcm at the end of the hold. ``reset_loop`` stopped at tt, ss_hot
and ss_cold on its own check that the held output common mode lies within 50 mV of vcm at the
operating point, so it has figures at ff_cold only. Its nodesets are those of the two-stage cell,
and the single-stage cell's operating point in that deck was not examined. Neither check has been widened for the
single-stage cell. The AC loop gain in reset on the two-stage cells is under design failures.

Known limits
------------

ota1 does not reach the specification's 50 dB of DC gain at ss_hot (47.7 dB) or ss_cold
(49.7 dB) with the summer load, and it loses gain with swing, most at ss_hot (38.9 dB at
0.29 V and 33.0 dB at 0.43 V differential). The NMOS side of the output limits both. At ss_hot
the fold sink and its cascode need about 0.36 V between them, while the low output sits at
0.255 V at 0.29 V differential and 0.185 V at 0.43 V. With vcm at 0.4 V neither the fold voltage
nor the cascode sizes can cure this, so the remedies lie outside the cell: a smaller summer
load on x1, a larger R2, a lower k1 (C1 raised) that keeps x1 near 0.3 V differential, or a
second gain stage in ota1.

The pseudo-resistors conduct more as an output falls below vcm, up to 7 nA at 0.15 V below
at ff_cold, and the output switches sample a high output less well at ss. Both move the
output common mode with the differential swing. With a 2.5 MHz input that swings the first
integrator by up to 0.5 V differential, its output common mode rose by 10 mV at ss_cold and
11 mV at ff_cold over its static value, in transient runs outside signoff.

Each output carries 1.94 pF of compensation plus its loads, and its branch carries 72.5 uA,
so the slew rate is about 34 V/us. Output slopes steeper than that slew.

The start-up bench leaves both integrators integrating with their inputs at vcm. With
mismatch their outputs drift to a rail within the 10 us ramp, so that bench is meant for
nominal runs.

Design failures
---------------

Folded cascode short of gain at ss_hot
   A plain folded cascode gave 39 to 45 dB into 200 kOhm at ss_hot. Below a 0.4 V output the
   NMOS sink and cascode get about 0.2 V each, and at 105 C the sg13_lv_nmos intrinsic gain at
   that drain voltage is 10 to 20, so the output resistance was near 100 kOhm. The recycling
   fold doubles the transconductance for the same sink current, the NMOS cascodes are 0.8 um
   long, and the fold voltage comes from a self-cascode replica in bias_gen that rises with
   the saturation voltage at high temperature.

Floating sense node in the AC operating point
   With the switches static the sense node of the CMFB sees only capacitors and leakage, so
   the operating point left the output common mode at a rail. Back-to-back PMOS diodes as
   pseudo-resistors were above 1e12 Ohm at ss_cold, where leakage held the node 0.4 V from
   the outputs, and wider ones kept the operating point from converging. NMOS
   pseudo-resistors now take their gate from a long replica diode at vcm biased at about
   20 nA, so they sit between 0.2 and 2.5 Gohm at zero bias over the corners. That is well
   below the leakage and far above the 200 kOhm load.

Common-mode error from a weak error amplifier
   An error pair injecting into the folds could steer only its own tail current, and the
   5 to 10 percent mismatch of bias ratios between tail and loads left up to 50 mV of error.
   The pair now steers the tail reference, so it acts on the whole tail. A pair replica gives
   the reference the drain voltage of the tail, and cascoded diodes on the error mirror and a
   2 um error-pair tail remove the supply dependence. The error after start-up is below
   10 mV at every corner.

Common-mode ringing
   With a 10 uA reference and a 30x tail, the pole of the reference node (near 20 MHz) sat at
   the common-mode crossover and the output common mode rang at 8 MHz for 500 ns. A 20 uA
   reference with a 14.5x tail moved the pole out.

Late start-up at ss_cold
   The kick released once vbn rose, while the vbp line, about 1.5 pF of mirror gates, was
   still near the supply, and vbnc charged from 6.6 uA. The OTAs woke 100 ns after the end of
   a 100 ns ramp. The kick now pulls vbp towards vss until MP1 lifts vbn, and the start-up node
   precharges vbnc and holds vbpc low.

Operating-point latch in the benches
   Inductors from the outputs to the inputs closed the common mode as well as the
   differential mode, and the operating point found both outputs at vdd with the input pair
   off. The benches now drive the inputs through the inductors from a source that feeds back
   the differential mode only and holds the input common mode at vcm.

Master loop margin in slow mode
   With 4.9 pF of feedback the master loop has a feedback factor near 0.85, and its phase
   margin was 50 deg at ff_cold with 0.87 pF of compensation. The compensation grew to
   1.94 pF a side, which is why the first integrator loop now crosses near 100 MHz.

Output switches of the CMFB
   The output side of each sense capacitor needs a PMOS for outputs above 0.5 V at ss, and
   the cells have no inverted phase, so that PMOS is driven by ph1 and stays on through both
   non-overlap gaps. At 0.6 um it held the output common mode 12 mV low at ff_cold. An NMOS
   alone removed the shift, but after a 0.5 V differential excursion at ss_cold the high
   output was no longer sampled and the common mode stayed 115 mV high. A 0.3 um PMOS keeps
   the common mode within 8 mV when static and within 15 mV after that excursion.

Offset
   Mirrors of 12u/0.4u, chosen for phase margin, gave 1.15 mV sigma. Mirrors of 20u/0.6u give
   0.82 mV, and the compensation recovers the margin.

Open-loop gain read without the summer load
   ota1_ac gave 52.5 dB at ss_hot, above the bound of gm times R2, while a clocked closed-loop
   run gave 48 dB. The bench loaded copy b with R2 and the CMFB alone, but the summer resets
   its x1 tracking capacitors to vcm every period, which draws the charge of 160 kOhm a side
   to vcm at 80 MHz. With that resistor in both copies ota1_ac gives 47.7 dB at ss_hot, in
   line with the clocked run, so the clocked figure was the right one.

Output common mode rising in the static bench at swing
   With the switches static, the pseudo-resistors are the only DC path to the sense node, and
   their conduction grows as an output falls. When copy b was offset to 0.43 V differential
   the output common mode rose to 0.58 V at ss_hot, so the gain at swing was read in the wrong
   operating point. The CMFB stand-in now goes from each output to the sense node, as the
   switched capacitors do on average, and the common mode stays within 16 mV of vcm.

No fold or cascode size holds 50 dB at ss_hot
   A sweep of the NMOS mirror length (0.6 to 1.5 um) and density (1.5 to 4 uA/um), of the
   NMOS cascode width (32 to 96 um) and length (0.8 to 1.5 um), at the present current and at
   1.3 times it, gave at most 48.9 dB at ss_hot at the present current and 49.4 dB at 1.3
   times it, and no more than 40.2 dB at 0.29 V differential. Below 0.25 V of drain voltage
   the sg13_lv_nmos intrinsic gain at ss_hot is only 13 to 23, so the fold sink and cascode
   set an output resistance near the 85 kOhm load, and more current lowers it as fast as it
   raises gm. The cell was left as it was, and the limit is recorded under Known limits.

Railed operating point at swing
   At ff_cold the operating point of copy b, offset to 0.43 V differential, converged with
   both outputs near the rails (1.25 V differential) and the bench stopped. The offset is now
   a deck parameter changed with alterparam, and a nodeset puts each output at its expected
   value, so every corner finds the intended point.

Start-up bench too slow with clkgen
   With clkgen running through the whole 10 us ramp the startup bench took over 20 CPU-minutes
   at tt, against about 1 minute with the former bench phases. The clock now starts 1 us before
   the supply settles on that ramp and the largest step there is 2 ns, which brings a corner to
   about 8 minutes beside other runs. The 100 ns ramp keeps the clock from zero supply.

Two-stage cell latched by the array reset
   A two-stage ota1 and ota2 were drawn: the recycling folded cascode driving a common-source
   NMOS stage, with 2.9 pF (ota1) and 0.85 pF (ota2) cmim Miller capacitors and rppd nulling
   resistors, the common-mode error pair's inputs swapped for the inverting second stage. In
   the AC benches at every corner ota1 gave 74.4 to 82.7 dB, 186 to 379 MHz and at least 87.6 deg,
   73.3 dB at 0.43 V differential at ss_hot and 58.7 dB at the worst crossing, ota2 and the master
   kept at least 60 deg, and startup met its rows (``signoff sim``). In rc_tune's slave at tt,
   though, both outputs and both virtual grounds sat near 5 mV through the hold, and the
   integrator had not recovered one period after release, so the tuned error read +1,400 %. The
   array's reset switch ties each output to an input while it is on, which closes a second
   common-mode path through the input pair, and with the inverting second stage that path is
   positive feedback. None of the AC benches or startup holds the arrays in reset, so none saw
   it. The cell was not taken. Its common-mode loop must hold with the outputs tied to the
   inputs, which a transient bench with the reset on at every corner has to show, before the
   cell is tried in the modulator again.

Two-stage cell with a start-up, rang and oscillated in reset
   The cause of the latch above was found with ``reset_hold`` (no row), which holds int1 and the
   master in reset from the supply ramp at every corner. With the outputs tied to the inputs the
   ramp reaches a second operating point: at tt the inputs sat at 9 mV, the tail at 0.48 V and
   the recycling diodes at 0.43 V, so the recycling halves of the input pair were out of
   saturation, the 1:2 mirrors starved, each fold took the current of its own input half with
   nothing to sink it, gp sat at 1.09 V and the output NMOS held the outputs at vss. The error
   pair then raised the tail current, which only fed the folds. A start-up was added (commit
   f82ac20): the reference side of the error pair drains into a diode whose 2x mirror pulls a
   line st against a unit PMOS source, and when the reference side carries under an eighth of
   the pair tail, st rises and two NMOS devices pull gp and gn down. With it, ``signoff sim`` at
   every corner gave ota1_ac 74.4 to 82.7 dB (73.4 dB at 0.43 V differential at ss_hot), 186 to
   379 MHz and at least 87.6 deg, fca_mhz 84.2 to 133.7, ota2_ac at least 71.7 deg, master_ac at
   least 60.0 deg, startup at most 8.6 mV and a bias ratio of 0.65 to 1.08, and reset_hold held
   every output common mode within 43 mV of vcm. At tt ota1 drew 0.95 mW and ota2 0.30 mW.

   It still failed in the tuning runs (``signoff sim`` of rc_tune at commits ecd60c5 and
   a0d1800, beside other runs). In the master, whose array is reset every trial, the output rang
   between about -150 and +100 mV through each reset cycle and had not settled when the next
   window opened, so at tt the readings at the strobe grew from trial to trial (247, 307, 367
   and 411 mV for codes 8, 4, 6 and 5, against 248, 288, 267 and 257 mV for codes 8, 4, 6 and 7
   on the single-stage cell) and the search ended on 4 or 5 instead of 6. With the
   single-stage cell in the master alone, rc_tune's slave on the two-stage ota1 broke into a
   differential oscillation of about 250 mV peak from 90 to 135 ns at ss_cold while its array
   was held in reset, the integrator was released into it, and the tuned error read -6.5 %
   (sample 1). The reset switch closes a unity-gain loop through its own resistance, where the
   Miller-compensated cell has less margin than in the integrator, and the start-up can act
   within that loop. reset_hold averages the differential output over one cycle before each
   pull and before release, after a 100 ns ramp where rc_tune ramps in 5 ns, and missed both.
   The two-stage cells were not taken. A next cell must be shown stable in unity feedback
   through the reset switch, with the differential output checked over the whole hold at every
   corner.

Two-stage cell latched by a fast supply ramp in reset
   The two-stage cells of the entry above, with the master on its own single-stage cell
   (``ota_master``), were tried again on branch ota4 (commits e250e22 and ffc0401). In the AC
   benches at every corner (``signoff sim signoff/scribetune.toml ota1_ac ota2_ac master_ac
   reset_loop --corner tt,ss_hot,ss_cold,ff_cold -j 3`` at ffc0401) ota1 gave 74.4 to 82.7 dB,
   73.4 dB at 0.43 V differential, 186 to 379 MHz and at least 87.6 deg, ota2 at least 71.7 deg
   and the master at least 58.1 deg. ``reset_loop`` gave 47.0 to 56.8 deg in ota1's reset loop
   (47.0 at ff_cold) and a common-mode path through the input pair 30 to 47 dB below unity, so
   the small-signal loops in reset are stable.

   ``reset_hold`` at ffc0401 (``signoff sim ... reset_hold --corner ss_cold,tt,ss_hot,ff_cold -j
   2``) failed at three corners, each time in rc_tune's slave: 89.9 mV at tt, 233.5 mV at ss_cold
   and 76.7 mV at ff_cold (16.6 mV at ss_hot, the master settling from the ramp). rc_tune at
   ss_cold with both samples (``signoff sim ... rc_tune --corner ss_cold --samples 2 -j 1``) showed
   each slave swinging by up to 254 and 238 mV differential while held, and released while still
   swinging. Its tuned errors (+3.85 and -3.31 % fast, +1.81 and -2.63 % slow) stayed inside the
   5 % rows because they are read from the slope after the step, so the rows alone do not show
   the failure.

   The slave's nodes at ss_cold show the sequence. The bias wakes about 30 ns after the ramp and
   leaves the outputs about 90 mV above vcm with the sense node at 0.6 V. The common-mode loop then
   cuts the tail current and drives the outputs through vcm to vss within 25 ns. The inputs follow
   through the reset switch, the recycling halves of the input pair leave saturation and the cell
   latches as in the first two-stage attempt. The sense node follows the outputs only through the
   switched capacitors (about five periods), so the start-up acts about 30 ns late, and it pulls
   the cell out of the latch unevenly. With mismatch sample 1 the slave then swung by up to 230
   mV at about 60 MHz.

   A start-up that senses the input common mode directly (two NMOS detectors on the inputs with
   their gates at vbnc, feeding a PMOS mirror into the start-up line) acted about 35 ns earlier
   in a 160 ns cut of reset_hold at ss_cold, run in ngspice outside signoff, but the first kick out
   of the latch was still differential: 188 mV in the slave with sample 1 and 56 mV without
   mismatch. With softer pull-downs the slave read 181 mV and ota1_ac's operating point failed at
   ss_cold and ff_cold. It was not taken, and the single-stage cells stay.

   The common-mode loop must not undershoot into the latch after a fast ramp, for example through
   a sense node that follows the outputs within a period or a loop with less overshoot. A reset
   that shorts the two outputs together and the two inputs together, instead of tying each output
   to an input, would clear the arrays' differential charge without closing a unity-gain loop, and
   was not tried. reset_hold must pass at every corner and with mismatch before rc_tune is run on
   a two-stage cell again.

Bench defects
-------------

ota2_ac and master_ac measured their OTAs on stand-ins
   Both benches loaded the OTA with parts that the circuit does not have, which the design review
   lists (Review of the corners work, C4). ota2_ac gave int2 cmim stand-ins for cap_array_small
   and 0.2 pF a side for the summer. master_ac gave ota1 one rppd a side for r_m (w = 1 um
   against the cell's three pieces of w = 2 um), cmim stand-ins for cap_array_master and, for
   the master comparator, a PMOS pair on a bench tail directly on the outputs, where master_rc
   couples its comparator through two 7 um cmim a side beside an offset-storage capacitor.

   master_ac now carries the master as ``master.spice`` draws it: master_rc, ota1 and
   cap_array_master at code 6 through code_decoder, in four copies (both modes, and ota1's CMFB
   switches in the phases that clkgen gives for clk low and for clk high). master_rc is held in
   its window (m_int high, m_reset and m_cmp low). Every switch of master_rc in the window
   follows win alone, so its own clk is held low; nodesets start its flops in the window's
   state, and the bench fails unless win is high, rst low and r_m's far end at vrefp in every
   copy. The comparator's inputs xp and xn float in the window, and their operating point sat
   at 0.72 V, set by leakage, which nearly turns the comparator's input pair off; in the circuit
   the offset storage leaves them at the pair's drain levels dp and dn. 100 Mohm from each to its
   drain holds them there at DC (0.289 V against 0.288 V on dp at tt). ``signoff sim`` at each
   corner gave a worst margin of 66.7, 67.1, 68.0 and 65.4 deg at tt, ss_hot, ss_cold and
   ff_cold (slow mode; the two clock phases agree within 0.07 deg), against 60.1 deg at tt on the stand-in bench (``signoff sim`` on commit cb24094) and 58.1 deg
   at ff_cold in the clean-clone CI run of e070669. The comparator's coupling path loads each
   output more than the bench pair's gates did, which lowers the loop's crossover (112 to 150 MHz
   at tt against 150 to 195). The bench takes 35 s to 106 s a corner in ``signoff sim``, against
   2 s. Its operating point is sensitive to the order of the netlist: the same copies written as
   one bench subcircuit each, with nothing else changed, gave equal figures at ff_cold and failed
   to converge at tt (win low in one copy), so the deck stays as it is, which converges at the
   four corners and the four crossings.

   ota2_ac was built the same way, with rin2, cap_array_small at code 6 through code_decoder and
   the whole quantizer (summer, ladder and seven comparators) on x2, and it was not taken: the
   operating point of the four copies did not converge at every corner under any one setting.
   Each run below is ``signoff sim`` at one corner:

   - as first built, ff_cold failed (gmin and source stepping, then the transient operating
     point);
   - with 100 Mohm to vcm on the nodes that float in a phase (the summer's yp and yn while bp is
     low, each comparator's la and lb while ph2 is low), tt, ss_hot and ff_cold converged and
     ss_cold was stopped after six minutes;
   - nodesets on the comparators' latches then made ss_cold converge (97 s) and tt fail (498 s);
   - with a 1 TOhm shunt on every node and the strobe on in the clk-high copies, tt, ss_hot and
     ff_cold converged and ss_cold failed (550 s); with the strobe held off in every copy, tt,
     ss_hot and ss_cold converged, and at ff_cold gmin and source stepping both failed within
     eight minutes (ngspice on the deck that signoff wrote, stopped there);
   - with a 1 Gohm shunt and 10 Mohm holds, ff_cold and ss_cold converged, but the shunt pulled
     ota2's common-mode sense node and the bench's 50 mV check of the output common mode failed.

   In the runs that converged, the worst copy (slow mode, clk high, where the summer holds its
   x2 capacitors at vcm and x2 sees only the switches) read 59.85 deg at tt, 59.72 at ss_hot,
   60.35 at ss_cold and 59.27 at ff_cold, each from one of the variants above, against 61.4 deg
   at tt and 59.9 deg at ff_cold on the stand-in bench. The strobe on or off moved the worst
   margin by under 0.002 deg at tt and at ss_cold (the ss_cold pair with and without the 1 TOhm
   shunt). The row is met either way, but the stand-in bench reads up to 1.5 deg above the cells,
   so ota2_ac stays on its stand-ins as an open item (``ota2_ac_loads`` in signoff/pending). The
   decks of these variants are not kept in the project. Copies that each run in their own
   ngspice, or a held quantizer with fewer bistable nodes, were not tried.

OTA and bias design notes
=========================

ota1 and ota2 are two-stage amplifiers. The first stage is a recycling folded cascode. Its
PMOS input pair works at the 0.4 V common mode and is split into halves, and one half of each
side drives a cascoded NMOS diode whose 1:2 mirror sinks current at the opposite fold, so the
transconductance is three times that of one half while the fold carries twice the half
current. The fold outputs (gp, gn) have NMOS cascodes at vbnc and PMOS loads at vbp with
cascodes at vbpc, and they see only the gates of the second stage, so the integrator load no
longer sets the gain. The second stage is a common-source NMOS (mo1, mo2) with a PMOS load at
vbp, and its output swings to within a saturation voltage of either rail. Each side is
compensated by a cap_cmim Miller capacitor from the output to gp in series with an rppd nulling
resistor, and no capacitor loads the output.

The common-mode loop senses the outputs with small capacitors refreshed by switched capacitors
on ph1 and ph2, and an error pair compares the sense node (cms) with vcm and steers the
reference current of the tail. More tail current lowers gp through the recycled sinks and so
raises the outputs, which is why the sense node drives the pair side that the reference drove
in the former single-stage cell. NMOS pseudo-resistors from the outputs to the sense node set
its DC level when the switches stand still, as in the AC benches.

A start-up keeps that loop at its one operating point. The reference side of the error pair
drains into a diode (msd) whose 2x mirror (msm) pulls the start-up line st against a unit PMOS
source (msp). While the pair splits less than about 1:7 the mirror wins and st sits near vss
(31 mV in ota1 and 26 mV in ota2 at the tt operating point). When the output common mode sits
far enough below vcm that the reference side carries under an eighth of the pair tail, st rises
and msu1 and msu2 pull gp and gn down, the output devices turn off and the PMOS loads lift the
outputs. At the operating point the start-up neither loads the signal path nor moves the
offset, and ota1_ac gives the figures of the cell without it at tt and ss_hot.

The start-up is needed because of the array reset. The reset switch ties each output to an
input, so in reset the input common mode follows the output common mode. With the inputs near
vss the recycling halves of the input pair leave saturation (their drains sit on the NMOS
diodes at about 0.43 V, and the tail at about 0.48 V), the 1:2 mirrors starve, and each fold
receives the current of its own input half with no recycled sink. gp then rises towards vdd
whatever the tail current is, so the outputs stay at vss, and the error pair, which raises the
tail current to lift the outputs, only adds current to the folds. Moving the CMFB to the
second-stage load would not remove this point, because with gp near vdd the output NMOS
outdrives the load (that variant was not simulated). A device on gp that acts only while the
output common mode is low removes it and leaves the tuned cell as it was. bias_gen is
unchanged.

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

.. list-table:: Sizes and currents at tt
   :header-rows: 1

   * - Device
     - ota1
     - ota2
   * - input quarters m1a to m2b
     - 140u/0.3u, 72.5 uA
     - 24u/0.3u
   * - tail mt
     - 232u/0.5u, 290 uA
     - 64u/0.5u
   * - recycling mirrors m3a, m4a (1:2 to m3b, m4b)
     - 20u/0.6u
     - 8u/0.5u
   * - fold loads ml1, ml2
     - 43.5u/1u, 72.5 uA
     - 12u/1u
   * - output NMOS mo1, mo2
     - 48u/0.3u, 145 uA
     - 16u/0.3u, 50 uA
   * - output load mlo1, mlo2
     - 87u/1u
     - 30u/1u
   * - Miller capacitor cm1, cm2
     - 44u x 44u, 2.9 pF
     - 24u x 24u, 0.85 pF
   * - nulling resistor rz1, rz2
     - rppd 1u/2.5u
     - rppd 1u/9u
   * - error pair tail mct
     - 48u/2u, 40 uA
     - 24u/2u, 20 uA
   * - start-up msd, msm, msp
     - 2u/1u, 4u/1u, 6u/1u (10 uA)
     - 2u/1u, 4u/1u, 6u/2u
   * - start-up pull-downs msu1, msu2
     - 2u/0.13u
     - 1u/0.13u

The first stages keep the sizes of the single-stage cells, including the 140 um input quarters
and 20u/0.6u mirrors of ota1 that gave 0.82 mV sigma offset. The offset was not run again on
the two-stage cells. ota1's Miller capacitor was set by the master loop in slow mode, whose
feedback factor is near 0.85, while the two-stage cell served both. The phase margin there
depends on the nulling resistor in both directions (at tt, 2 um gave 56 deg and 3 um 48 deg in
slow mode with 2.4 pF), because the zero moves the crossover along a flat part of the loop gain.

The master has its own cell, ota_master, which is the single-stage recycling folded cascode that
served both integrators before, with its 1.94 pF of output compensation a side. The master
resets its array every trial, and the two-stage cell did not settle inside that cycle (design
failures below). The single-stage cell settles there, and the master's trim was measured on it,
so the master keeps it while int1 and int2 take the two-stage cells. master_ac and startup run
ota_master.

In an operating point at tt with the inputs at vcm, ota1 draws 0.95 mW, ota2 0.30 mW and
bias_gen 0.049 mW (ngspice outside signoff on the netlists of commit f82ac20).

Results
-------

.. list-table:: Schematic results of the two-stage cells with the start-up
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - reset_hold reset_cm_mv
     - -15.8
     - -42.9
     - -37.6
     - 9.9
   * - reset_hold reset_diff_mv
     - below 0.001
     - below 0.001
     - below 0.001
     - below 0.001
   * - reset_hold release_cm_mv
     - 7.7
     - 3.8
     - 4.8
     - 8.8
   * - ota1_ac dc_gain_db
     - 80.2
     - 74.4
     - 82.7
     - 82.5
   * - ota1_ac gain_0_db
     - 80.2
     - 74.4
     - 82.7
     - 82.5
   * - ota1_ac gain_15_db
     - 80.2
     - 74.3
     - 82.7
     - 82.5
   * - ota1_ac gain_29_db
     - 80.1
     - 74.1
     - 82.6
     - 82.5
   * - ota1_ac gain_43_db (swing_gain_db)
     - 79.9
     - 73.4
     - 82.6
     - 82.5
   * - ota1_ac ugbw_mhz
     - 269
     - 193
     - 186
     - 379
   * - ota1_ac fca_mhz
     - 105.8
     - 84.7
     - 84.2
     - 133.7
   * - ota1_ac phase_margin_deg
     - 88.7
     - 88.3
     - 87.6
     - 88.0
   * - ota2_ac phase_margin_deg, worse mode
     - 76.7
     - 79.2
     - 78.6
     - 71.7
   * - master_ac phase_margin_deg, worse mode
     - 69.3
     - 74.3
     - 75.0
     - 60.0
   * - startup bias_ratio, worse ramp
     - 1.01
     - 1.04
     - 0.65
     - 1.08
   * - startup cm_error_mv, worse ramp
     - 7.9
     - 3.8
     - 7.7
     - 8.6
   * - rc_tune tuned_error_fast_pct
     - -2.88
     - not run
     - not run
     - not run
   * - rc_tune tuned_error_slow_pct
     - 3.40
     - not run
     - not run
     - not run

Every figure comes from ``signoff sim`` of the bench at that corner on the cells of commit
f82ac20, whose netlists the later commits keep. ota1_ac at tt and ss_hot, ota2_ac at every
corner, and master_ac at tt, ss_hot and ff_cold ran on the benches of 4e85599, before the
start-up nodesets. reset_hold and ota1_ac at ff_cold ran on those of 22db93e, and the rest on
those of 27e8bf8. A figure printed for both startup ramps or both rc_tune mismatch samples is
given at its worse value.

ugbw_mhz is the unity crossing of the open-loop gain with the full integrator load. The loop
gain of the first integrator crosses unity lower, at fca_mhz, because the input capacitance of
ota1 and the DAC resistors load the summing nodes. The gain falls by at most 1.0 dB at 0.43 V
differential (ss_hot).

rc_tune ran its two mismatch samples at tt only. The tuned errors were -2.88 and -2.50 % in
fast mode and -0.31 and +3.40 % in slow mode, inside the 5 % rows and inside 3.5 %, so the
master's threshold trim was left where it was. The slow-mode sample at +3.40 % misses the 3 %
stretch row.

reset_hold is a transient bench with no row. The first and second integrators and the master are
held in reset from a 100 ns supply ramp with clkgen running, so every output starts the hold at
0 V. After 10 cycles every output is pulled to vdd through a PMOS switch for 10 ns, after 25
cycles to vss through an NMOS switch, and the hold ends after 40 cycles. int1 has rin, the DAC
units' resistors to vcm and the real arrays at code 6 in fast mode, and it drives int2 through
rin2, and 0.2 pF a side stands in for the summer inputs. The master is the master cell with
m_reset held high and m_int low. reset_cm_mv and reset_diff_mv are the worst output common-mode
error and differential output of the three OTAs over the cycle before each pull and before
release, and release_cm_mv is the worst common-mode error over the fifth cycle after release.
The bench fails when a common mode sits more than 100 mV from vcm, when the pulls leave int1's
output below 0.9 V or above 0.3 V, or when the master's reset is not on. The worst held figure
is the cycle before the first pull, where ota1 is still settling from the ramp at ss (-42.9 mV
at ss_hot). After each pull every common mode is back within 10 mV of vcm at every corner.

The AC benches hold the switches static, so ota1_ac puts back what the switching does at DC. The
summer resets its x1 tracking capacitors (17 units a side, 73 to 80 fF of input capacitance in
quantizer_dc) to vcm every period. A clocked run of the quantizer outside signoff, with x1 held
0.1 V apart, drew a mean current equal to 166 kOhm a side to vcm at tt and 159 kOhm at ss_hot in
fast mode. ota1_ac loads each output with 160 kOhm to vcm for it, in parallel with R2, so the
load at DC is about 85 kOhm a side instead of 200 kOhm. The switched sense capacitors of the
CMFB act like 2.43 Mohm from each output to the sense node, and ota1_ac connects them there
(xo1b.cms) rather than to vcm. That also held the output common mode of the single-stage cell
within 16 mV of vcm when the bench offsets copy b to 0.43 V differential, where the
pseudo-resistors alone let it rise by 180 mV.

The startup bench drives clkgen from a 50 Ohm bench clock with 50 ps edges, and the integrators
carry rin, rin2 and the arrays at code 6 in fast mode. On the 10 us ramp the clock starts 1 us
before the supply settles, because clkgen running through the whole ramp cost over 20
CPU-minutes a corner. The bench then steps the vcm pin of both OTAs by 10 mV and samples their
output common mode at the end of every period for 40 periods. Overshoot is taken against the
mean of the last six samples, and settling is the time after which every sample stays
within 10 % of the step.

.. list-table:: Common-mode step of 10 mV after the 100 ns ramp, startup bench, nominal
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - cm_overshoot_ota1_pct
     - 43.0
     - 23.2
     - 90.4
     - 49.5
   * - cm_overshoot_ota2_pct
     - 18.3
     - 12.9
     - 28.9
     - 19.7
   * - cm_settling_ota1_ns
     - 112.5
     - 87.5
     - 200
     - 112.5
   * - cm_settling_ota2_ns
     - 75
     - 62.5
     - 112.5
     - 62.5

The two-stage cells overshoot more than the single-stage cells did (18.6 % for ota1 at tt), with
the common-mode loop now running through the second stage as well. After the 10 us ramp the
common mode is still settling from the late clock when the step comes.

Known limits
------------

ugbw_mhz falls short of the 200 MHz design aim at ss_hot (193 MHz) and ss_cold (186 MHz), and
it meets the 150 MHz row. The Miller capacitor is sized for the master loop in slow mode,
whose margin is the smallest at ff_cold (60.0 deg). A master with its own, more heavily
compensated cell would let ota1's capacitor shrink for int1, and it was not drawn.

The common-mode loop of ota1 overshoots a 10 mV step by up to 90 % (ss_cold, after the
100 ns ramp) and settles to 10 % within 200 ns, against 26 % and 112.5 ns for the single-stage
cell. The rows judge only the error after start-up, and the loop was not retuned.

The power of the whole modulator with the two-stage cells was not run.

The start-up acts only while the sense node sits well below vcm, and the threshold was not
measured apart from its design ratio (the reference side of the error pair under an eighth of
its tail). A fast common-mode excursion below vcm larger than that turns it on for a while.
It then pulls in the same direction as the CMFB.

The pseudo-resistors conduct more as an output falls below vcm, up to 7 nA at 0.15 V below
at ff_cold, and the output switches sample a high output less well at ss. Both move the
output common mode with the differential swing. On the former single-stage cell, with a
2.5 MHz input that swung the first integrator by up to 0.5 V differential, the output common
mode rose by 10 mV at ss_cold and 11 mV at ff_cold over its static value, in transient runs
outside signoff. The two-stage cells keep the same CMFB and were not run for it.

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
   ota2 and the master kept at least 60 deg, and startup met its rows. In rc_tune's slave at tt,
   though, both outputs and both virtual grounds sat near 5 mV through the hold, and the
   tuned error read +1,400 %. None of the AC benches or startup holds the arrays in reset, so
   none saw it.

   reset_hold at tt on that cell (``signoff sim`` on the benches of 27e8bf8 with the netlists of
   branch ota) held the outputs of ota1 and of the master at 6 mV through all 40 cycles
   (reset_cm_mv -396.0), and neither recovered from the pull to vdd, which took int1's output
   only to 0.89 V against the latched output stage. After release the master's common mode was
   still 235 mV low, and the bench failed. ota2 recovered. Node voltages of ota1 from the same
   deck run in ngspice outside signoff showed the cause: the inputs at 9 mV, the tail at 0.48 V
   and the recycling diodes at 0.43 V, so the recycling halves of the input pair had 47 mV
   across them and the 1:2 mirrors starved. Each fold then took the current of its own input
   half with nothing to sink it, gp sat at 1.09 V and the output NMOS held the outputs at vss,
   while the error pair, at full current on the low sense node, drove the tail harder and only
   added to it. The latch is a second operating point with the recycling halves out of
   saturation, which the supply ramp reaches from 0 V, rather than an unstable small-signal
   loop. The start-up on gp removes it. On the same bench the new cells hold every output common
   mode within 43 mV of vcm at every corner, and within 10 mV after each pull.

Operating points at ss_cold with the start-up
   With the start-up added, the operating point of master_ac and those of ota1_ac at 0.15 and
   0 V differential did not converge at ss_cold. A nodeset holds st at 0 V in the three AC
   benches. With it master_ac converged at ss_cold, but ota1_ac then failed at 0.43 V
   differential, and a nodeset of ota1's sense node at vcm was needed as well. Both benches
   now run at every corner.

Pull-up too weak in reset_hold
   The first pull-up switches (40u/0.13u PMOS) took the first integrator's output only to
   0.80 V at tt, because the output stage sinks hard while the CMFB sees a high output. They
   are 160 um wide now, and the output reaches 0.91 to 1.16 V over the corners.

Two-stage cell in the master
   With the two-stage ota1 in the master as well, rc_tune at tt (``signoff sim`` at commit
   ecd60c5, beside seven other runs) found code 4 and 5 in fast mode where the single-stage cell
   had found 6. The master's output at the strobe read 247, 307, 367 and 411 mV over the four
   trials (codes 8, 4, 6 and 5), against 248, 288, 267 and 257 mV for codes 8, 4, 6 and 7 in the
   CI run of a2551de, so it grew from trial to trial instead of falling with the code. Through
   each reset cycle the output rang between about -150 and +100 mV and had not settled when the
   next window opened. The reset switch puts the cell in unity feedback through its own
   resistance, where the Miller cell's margin is lower than in the integrator. At ss_hot the
   readings matched the single-stage cell within 4 mV, and at ss_cold they were erratic. The
   master now keeps the single-stage cell as ota_master.


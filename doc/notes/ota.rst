OTA and bias design notes
=========================

ota1 and ota2 are two-stage amplifiers, and the master has its own single-stage cell,
ota_master. The first stage of ota1 and ota2, and the whole of ota_master, is a recycling
folded cascode. The PMOS input pair is split into halves, and one half of each side drives a
cascoded NMOS diode whose 1:2 mirror sinks current at the opposite fold, so the
transconductance is three times that of one half while the fold carries twice the half
current. The folds have NMOS cascodes at vbnc and PMOS loads at vbp with cascodes at vbpc.

In ota1 and ota2 the fold outputs (gp, gn) drive only the gates of a common-source NMOS stage
(mo1, mo2) with a PMOS load at vbp, so the integrator load no longer sets the gain. Each side
is compensated by a cmim Miller capacitor from the output to gp in series with an rppd nulling
resistor. ota_master has no second stage and carries 1.94 pF of output compensation a side.

The common-mode loop senses the outputs with small capacitors refreshed by switched capacitors
on ph1 and ph2, and an error pair compares the sense node (cms) with vcm and steers the
reference current of the tail. NMOS pseudo-resistors from the outputs to the sense node set
its DC level when the switches stand still, as in the AC benches. In the two-stage cells more
tail current lowers gp through the recycled sinks and so raises the outputs, so the sense node
drives the other side of the error pair than in ota_master.

The two-stage cells also carry a start-up. The reference side of the error pair drains into
a diode (msd) whose 2x mirror (msm) pulls the line st against a unit PMOS source (msp). When
the output common mode sits so far below vcm that the reference side carries under an eighth
of the pair tail, st rises and msu1 and msu2 pull gp and gn down, which turns the output
devices off. It exists because of the array reset, which ties each output to an input (see
Reset loop). bias_gen is a constant-gm cell with an rppd resistor, two self-cascode branches for
vbnc and vbpc, and a start-up branch.

.. list-table:: Ports
   :header-rows: 1

   * - Cell
     - Ports
   * - bias_gen
     - vdd vss vbn vbp vbnc vbpc
   * - ota1, ota2, ota_master
     - inp inn outp outn vcm ph1 ph2 vbn vbp vbnc vbpc vdd vss

vbn is not used inside the OTAs. The unit mirrors of bias_gen carry 9.9 uA at tt, and the
constant-gm current falls to 0.65 of that at ss_cold.

.. list-table:: Sizes of the two-stage cells
   :header-rows: 1

   * - Device
     - ota1
     - ota2
   * - input quarters m1a to m2b
     - 140u/0.3u, 72.5 uA at tt
     - 24u/0.3u
   * - tail mt
     - 232u/0.5u, 290 uA at tt
     - 64u/0.5u
   * - recycling mirrors m3a, m4a (1:2 to m3b, m4b)
     - 20u/0.6u
     - 8u/0.5u
   * - output NMOS mo1, mo2
     - 48u/0.3u, 145 uA at tt
     - 16u/0.3u
   * - output load mlo1, mlo2
     - 87u/1u
     - 30u/1u
   * - Miller capacitor cm1, cm2
     - 44u x 44u, 2.9 pF
     - 24u x 24u, 0.85 pF
   * - nulling resistor rz1, rz2
     - rppd 1u/2.5u
     - rppd 1u/9u
   * - start-up msd, msm, msp
     - 2u/1u, 4u/1u, 6u/1u
     - 2u/1u, 4u/1u, 6u/2u
   * - start-up pull-downs msu1, msu2
     - 2u/0.13u
     - 1u/0.13u

ota1's Miller capacitor was sized for the master loop in slow mode, when one cell served both.
The master now has ota_master, whose trim was measured on it, so that capacitor could shrink for
int1. It was left as it was, because the reset loop below has the least margin of any loop of
the cell. In an operating point at tt, ota1 drew 0.95 mW and ota2 0.30 mW (ngspice outside
signoff on the netlists of commit f82ac20, the same cells as here).

.. list-table:: Schematic results of the two-stage cells, signoff sim at each corner
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - ota1_ac dc_gain_db
     - 80.2
     - 74.4
     - 82.7
     - 82.5
   * - ota1_ac swing_gain_db, 0.43 V differential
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
     - 105.9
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
   * - master_ac phase_margin_deg (ota_master), worse mode
     - 60.1
     - 61.2
     - 62.5
     - 58.1
   * - reset_loop reset_pm_ota1_deg
     - 53.2
     - 56.6
     - 56.8
     - 47.0
   * - reset_loop reset_pm_slave_deg
     - 54.7
     - 58.9
     - 59.3
     - 47.0
   * - reset_loop reset_pm_ota2_deg
     - 60.1
     - 62.7
     - 61.7
     - 54.6
   * - reset_loop reset_fc_ota1_mhz
     - 186.8
     - 134.4
     - 128.1
     - 252.2

Every figure in that table comes from ``signoff sim signoff/scribetune.toml ota1_ac ota2_ac
master_ac reset_loop --corner tt,ss_hot,ss_cold,ff_cold -j 3`` on commit ffc0401. ota1 meets
the 53 dB and 45 dB gain aims at every corner and the 250 MHz bandwidth aim at tt, and it
misses the 200 MHz aim at ss_hot and ss_cold. ugbw_mhz is the unity crossing of the open-loop
gain with the full integrator load. The loop gain of the first integrator crosses unity lower,
at fca_mhz, because the input capacitance of ota1 (0.8 pF a side) and the DAC resistors load
the summing nodes.

The input offset of the single-stage cell (now ota_master) is 0.82 mV sigma over 100 mismatch
samples at tt, and that of the former single-stage ota2 1.6 mV over 50, run in ngspice with the
kit's mismatch libraries outside signoff. The offset of the two-stage cells was not run.

Reset loop
----------

While an array is in reset, its reset switch (cap_array, about 500 Ohm at ss_cold) ties each
output to the opposite input, with the shorted array across it. The OTA then runs in unity
feedback into the capacitance of its own virtual-ground node (the input gates, rin, the DAC
units and the array's bottom plate), and the input common mode follows the output common mode.
``reset_loop`` gives the differential loop gain of ota1 in int1, of ota1 in rc_tune's slave at
code 2 and of ota2 in int2 in that configuration, by Tian's double injection at the OTA inputs.
It crosses higher than in the integrator, where the array's capacitance divides the feedback,
and the margin falls to 47 deg at ff_cold. The same bench injects a common-mode signal at the
inputs, where the path through the input pair is 30 to 47 dB below unity at every corner at the
operating point. The small-signal loops in reset are therefore stable, with less margin than the
integrator.

``reset_hold`` (no row) holds int1, int2, rc_tune's slave and the master in reset from a 5 ns
supply ramp, as rc_tune ramps, with clkgen running. After 10 cycles every output is pulled to
vdd through a PMOS switch for 10 ns, after 25 cycles to vss through an NMOS switch, and the hold
ends after 40 cycles. int1 has rin, the DAC units' resistors to vcm and the real arrays at code
6 in fast mode, and it drives int2 through rin2. The slave is built as rc_tune builds it (rin
from a 50 Ohm source at vcm, its arrays at code 2 and rin2 into vcm) with a 2 mV source in
series with one input, so that the nominal corners excite the differential mode. The master is
the master cell with m_reset held high. ``reset_peak_diff_mv`` is the largest differential output
of the four OTAs over the hold, from two cycles after the ramp and two cycles after each pull,
and the bench fails above 20 mV. ``reset_cm_mv`` and ``reset_diff_mv`` are averages over the
cycle before each pull and before release, and ``release_cm_mv`` the common-mode error over the
fifth cycle after release. The bench saves the differential and common-mode outputs of the four
OTAs in reset_hold.txt.

.. list-table:: reset_hold on the two-stage cells, nominal corners
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - reset_peak_diff_mv, worst cell
     - 89.9 (slave)
     - 16.6 (master)
     - 233.5 (slave)
     - 76.7 (slave)
   * - reset_cm_mv
     - -69.6
     - -91.8
     - 99.9
     - -71.8
   * - reset_diff_mv
     - -2.0
     - -2.0
     - -32.4
     - -2.0
   * - release_cm_mv
     - 7.9
     - 3.1
     - 7.2
     - 9.5
   * - result
     - fails
     - passes
     - fails
     - fails

These figures come from ``signoff sim signoff/scribetune.toml reset_hold --corner
ss_cold,tt,ss_hot,ff_cold -j 2`` on commit ffc0401, whose cells are those of commit f82ac20.
Every failure is rc_tune's slave with its 2 mV offset, while int1's ota1 and ota2 stay below
0.001 mV without mismatch. The master on ota_master reads up to 16.6 mV, while it settles from
the ramp. rc_tune's slave itself (``signoff sim signoff/scribetune.toml rc_tune --corner ss_cold
--samples 2 -j 1``, same commit) swung by up to 254 mV differential in fast mode from 90 ns
while its array was held with mismatch sample 1, and by up to 238 mV with sample 2, and it was
released at 128 ns while still swinging (175 mV three nanoseconds before, sample 1). The tuned
errors still read +3.85 % (fast) and +1.81 % (slow) at code 2 with sample 1, and -3.31 % and
-2.63 % at code 1 with sample 2, inside the 5 % rows, because they are taken from the output
slope after the step. The rows alone therefore do not show the failure. The fast-mode errors
miss the 3 % stretch row with both samples. rc_tune was not run at tt on these cells.

The AC benches hold the switches static, so ota1_ac puts back what the switching does at DC.
The summer resets its x1 tracking capacitors (17 units a side, 73 to 80 fF of input capacitance
in quantizer_dc) to vcm every period. A clocked run of the quantizer outside signoff, with x1
held 0.1 V apart, drew a mean current equal to 166 kOhm a side to vcm at tt and 159 kOhm at
ss_hot in fast mode. ota1_ac loads each output with 160 kOhm to vcm for it, in parallel with
R2, so the load at DC is about 85 kOhm a side instead of 200 kOhm. The switched sense
capacitors of the CMFB act like 2.43 Mohm from each output to the sense node, and ota1_ac
connects them there (xo1b.cms) rather than to vcm. That also held the output common mode of
the single-stage cell within 16 mV of vcm when the bench offsets copy b to 0.43 V differential, where the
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
22.0 %, 87.5 ns and 25 ns on the single-stage cells of commit 6f20b00 (``signoff sim``). The
startup bench now holds the master integrator on ota_master as well, and cm_error_mv is the worst
of the three cells.

.. list-table:: Common-mode step of 10 mV after the 100 ns ramp, nominal, single-stage cells, from the startup bench before the step moved to cm_step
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

On the single-stage cells both loops settle without ringing. The overshoot of ota1 is mostly a slow tail that decays
over about 20 periods. After the 10 us ramp the common mode is still settling from the late
clock when the step comes, so the same figures read higher there (up to 64 % for ota1 and
80 % for ota2 at ff_cold, settling in 112.5 and 100 ns), with no ringing in the samples.

Known limits
------------

The two-stage cells are not stable in reset. After rc_tune's 5 ns supply ramp at ss_cold the
common-mode loop drives the outputs of every held cell to vss, where the reset latch described
under design failures holds them until the start-up acts about 30 ns later. The recovery from
that point breaks into a differential excursion of up to about 240 mV with mismatch (reset_hold
above), which rc_tune's slave carries into its measurement. Until that is cured the two-stage
cells must not be taken into the modulator, and rc_tune's rows cannot be trusted on them.

ugbw_mhz falls short of the 200 MHz aim at ss_hot (193 MHz) and ss_cold (186 MHz). It meets the
150 MHz row. The Miller capacitor could shrink now that the master has its own cell, but the
reset loop's margin (47 deg at ff_cold) would shrink with it.

The common-mode loop of the two-stage ota1 overshot a 10 mV step by 43 % at tt and 90 % at
ss_cold and settled to 10 % within 112.5 and 200 ns, against 18.6 % and 26.1 % for the
single-stage cell (``signoff sim`` of the startup bench on the cells of commit f82ac20, when it
still ran the step). cm_step was not run on the cells of this branch.

The whole-modulator power with the two-stage cells was not run. startup on these cells, with
the master integrator on ota_master (``signoff sim signoff/scribetune.toml startup --corner
tt,ss_hot,ss_cold,ff_cold -j 2`` on the cells of commit ffc0401), met both rows: bias_ratio 0.65
(ss_cold) to 1.08 (ff_cold) and cm_error_mv at most 9.4 (ff_cold), over both ramps.

The pseudo-resistors conduct more as an output falls below vcm, up to 7 nA at 0.15 V below
at ff_cold, and the output switches sample a high output less well at ss. Both move the
output common mode with the differential swing. On the single-stage cell, with a 2.5 MHz input
that swung the first integrator by up to 0.5 V differential, the output common mode rose by
10 mV at ss_cold and 11 mV at ff_cold over its static value, in transient runs outside signoff.

ota_master carries 1.94 pF of compensation a side plus its loads, and its branch carries
72.5 uA, so its slew rate is about 34 V/us.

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
   ``reset_hold`` now ramps the supply in 5 ns and reads the differential output over the whole
   hold. On the cells of the entry above at ss_cold with mismatch sample 1 it read 236.8 mV in
   rc_tune's slave, 62.2 mV in int1's ota1 and 26.7 mV in ota2, and 11.4 mV in the master on
   ota_master (ngspice outside signoff on the deck that ``signoff sim`` wrote at ss_cold, with the
   kit's mismatch libraries and seed 1, before the slave got its offset). Without mismatch the differential mode of a symmetric cell is not excited, which is
   why the slave now carries a 2 mV input offset. ``reset_loop`` showed that the small-signal
   loops in reset are stable (47 to 59 deg, common-mode path through the input pair 30 to 47 dB
   below unity), so the cause lies in the large signal.

   The nodes of the slave at ss_cold, nominal and with sample 1, show the sequence. The bias
   wakes about 30 ns after the ramp, and the start-up kick leaves the outputs about 90 mV above
   vcm and the sense node at 0.6 V. The common-mode loop then cuts the tail current and drives
   the outputs through vcm to vss within 25 ns. The inputs follow through the reset switch, the
   recycling halves of the input pair leave saturation and the cell latches as before. The sense
   node follows the outputs only through the switched capacitors (CS to CC about 1 to 4, so about
   five periods), so the start-up sees its reference side starve only about 30 ns later. It then
   pulls gp and gn to near vss, and the cell leaves the latch asymmetrically (at 100 ns the folds
   sat at 0.51 and 0.04 V). With sample 1 the slave then swung by up to 230 mV at about 60 MHz
   until the pull at 130 ns. This is the oscillation that rc_tune's slave showed at ss_cold.

   A start-up that senses the input common mode directly was tried and not taken. Two NMOS
   detectors with sources at inp and inn drove a PMOS mirror that set st against a sink at vbn,
   so st no longer waited for the sense node. With their gates at vpr they never acted, because
   vpr settles over microseconds from its 20 nA. With their gates at vbnc, 0.6u/2u detectors and a
   1:10 mirror, st set at an input common mode of 0.21 V (ss_cold) to 0.33 V (ss_hot) in a DC
   sweep, and each detector drew 0.13 nA (ss_cold) to 60 nA (ss_hot) from its input at vcm.
   0.3u/4u detectors brought ss_hot to 0.27 V and 24 nA. In a 160 ns cut of reset_hold at ss_cold, run in ngspice outside signoff, st rose
   about 35 ns earlier, and once the cell was out of the latch the detectors held the input common
   mode near 0.22 V. The first kick out of the latch was still differential, though: up to 188 mV
   in the slave and 36 mV in ota1 with sample 1, and 56 mV in the slave without mismatch, with
   a 1:4 mirror and msu1 and msu2 as drawn. With them softened to 2u/0.5u the slave read 181 mV without mismatch
   and ota1_ac's operating point failed at ss_cold and ff_cold. The common mode was still 115 to
   130 mV low at the end of the first held window, because the sense node kept pulling down.

   The cell is therefore still not stable in reset. Its common-mode loop must not undershoot into
   the latch after a fast ramp, for example through a sense node that follows the outputs within
   a period or a loop with less overshoot, and reset_hold must pass at every corner and with
   mismatch before rc_tune is run on it again.

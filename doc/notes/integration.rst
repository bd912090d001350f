Integration
===========

Netlists lost every kit device
------------------------------

The first netlist of ``rin`` read ``rppd IS MISSING``. The shell's ``PDK`` pointed at another kit,
and xschem's rc file takes the symbol path from it. The Makefile now sets ``PDK`` to ihp-sg13g2
itself and checks that each netlist is not empty.

Floating resistor body
----------------------

The kit's rppd has a third terminal for its substrate capacitance. ``rin`` and ``rin2`` first had
only ``in`` and ``out``, which left that node floating inside the cell. Both now carry ``vss``.

Whole-modulator runs too slow for CI
------------------------------------

The first whole-modulator run at tt took about 27 s a clock period at reltol 1e-4, so one DC run of
216 periods would take over an hour and the 632-period sine several. Device evaluation of the PSP
transistors is nearly all of it (about 1,250 MOS), and the clock edges set the step. The
whole-modulator decks now use reltol 2e-3 with vntol 10 uV and abstol 0.1 nA, which halves the
time points, while the block benches keep the configuration's 1e-4. A 48-period run at tt with the
code held at 6 (``ovr``) and +0.5 FS in was made at both settings: 4 of the 48 codes differ, by
one period's shift of the same pattern, the mean of the last 32 codes is 0.5 FS in both, and the
relaxed run took 442 s against 1160 s.

Simulation cost of the whole modulator
--------------------------------------

Device evaluation of the PSP transistors through OSDI is 80 to 90 % of the CPU of a
whole-modulator run, so the cost of a clock period is the MOS count times the Newton iterations
of the period. Three changes to the circuit removed 312 of the 1,311 MOS: one ``code_decoder`` at
the top level in place of a decoder in each of the six arrays (366 to 168 MOS), a single
clocked-inverter latch in each DAC unit in place of a transmission-gate flop with its own clock
inverters (30 to 18 MOS a unit), and the strobe and preamplifier reset lines made once in
``clkgen`` for all seven comparators. The shared strobe drivers make sharper edges, and a period
now takes about 16 % more Newton iterations (1,180 against 1,019 with the code held at 6), so
the net saving is smaller than the device count suggests.

Three more changes were tried on a 56-period run of the sine_tt deck at tt with the code held at
6, where the circuit of that time took 480 s. Only the first is in the circuit.

- The comparator strobe falls 1.9 ns after the falling clock edge, which costs a burst of short
  steps of its own. With the last strobe stage made a NAND with the buffered clock, the strobe
  falls with the rest of the falling-edge switching, and the run took 415 s (12,765 accepted time
  points against 13,993) with the same 48 codes.
- Drawing each group of cap array units as one symbol with its unit count as m removed 816 nodes
  (the kit's cmim has a series resistor) and 4 % of the time. It is wrong for this kit, which
  draws the mismatch of a cmim once an instance, scaled by the instance's own area, so one symbol
  of m units carries the mismatch of a single unit, sqrt(m) times too large. rc_tune at ss_cold,
  sample 2, read +4.71 % with it and the strobe change, and +4.31 % with the strobe change alone,
  against +4.35 % in CI.
- Trapezoidal integration at trtol 1 took a fifth off (see the table), and the full dc_fast deck
  at tt gave the same search and DC mean as gear. The full sine_tt deck at tt, however, stopped at
  4.34 us with "timestep too small" and "trouble with node vrefn", the bench's reference node
  (2 ohm and 100 pF), so the decks keep gear.

Start-up stop and shorter records
---------------------------------

With the strobe change, the full dc_fast deck at tt stopped at 1.94 ns, just after the supply ramp,
with "timestep too small" at vrefp. The same deck ran through with the earlier clock generator, and
also when cut to 6 ns, which lowers its largest step. The first strobe came 0.9 ns after the supply
ramp, while the bias was still rising. The bench clock in ``modulator.spice`` (and in
``mode_change``) now starts one period after the supply, and the deck then ran through. The release
of rst_n stays at 2.25 periods, so the logic sees the same edges.

A settle wait of 16 cycles in ``tune_sar`` in place of 32 was tried. In ``startup`` after the
100 ns ramp (the earlier bench with stand-in loads), the larger common-mode error of the two OTAs
was 376 mV after 8 cycles at ss_cold, 39 mV after 12 and 10.6 mV after 16, against 8.5 mV after
24, and 20 mV, 9.9 mV and 8.6 mV at ff_cold. With 16 cycles, the full dc_fast deck (before the
comparator's offset storage) found code 6 at tt, done at 426 ns against 626 ns, and code 1 at
ss_cold, where the 32-cycle wait had found 2. rc_tune at every corner with both samples found the
same codes with 16 and with 32 cycles. The wait stays at 32 cycles in this circuit, because at 16
the common mode is still settling at ss_cold, and the saving is 16 periods of a 208-period DC deck.

A wait of 24 cycles, the point at which the startup rows judge the bias and the common mode after
the 100 ns ramp, was tried for CI time (commit 93f2b20): eight periods at trtol 1 in each of the 14
DC runs and each of rc_tune's 16 searches, about 50 CPU-minutes of a CI run, with the DC decks at
194 periods. ``signoff sim`` of rc_tune with it gave the tuned errors of the CI run of a2551de at
ss_cold sample 1 (+4.138 % fast and +2.273 % slow), and code 1 in both modes at ss_cold sample 2
and ss_hot sample 1, as that run found there. In the clean-clone CI run of commit 6ce5254 every
rc_tune figure equalled that run's, and the DC decks found the same codes with means within
0.67 % FS, but dc_slow at ff_cold stopped with "timestep too small" at 2.901 us, 1.4 ns after a
rising edge and 16 periods after done, in the loop at trtol 7. The 32-cycle decks had run through
at ff_cold. The shorter wait only moved the loop's start by eight periods, so the stop most likely
belongs to the raised trtol on a different trajectory, not to the wait. It falls between the
comb's first two points (1.25 and 1.5 ns after the edge), where the comparators switch early at
ff_cold (their SR latches change 1.6 ns after the edge, quantizer notes). The wait went back to
32 cycles, on which every DC deck has run through in CI.

The DC benches read their codes from done + 16 rather than done + 32. On the two 16-cycle records
above, the mean error read the same within one code in 128 (0.0000 or 0.2232 % FS) for every start
from done + 8 to done + 48. With the code-0 trial a search can end 54 cycles after the release, so
the DC decks are 208 periods long (216 before) and the sine 592 (632 before).

A larger charge tolerance was tried again once the clock started late. With chgtol 1e-13, a
48-period run with the search took 120 accepted time points and 696 Newton iterations a period at
tt, against 232 and 1,186 with the default in a 24-period run with the code held, and it ran through
at tt and ss_hot, where it had stopped in the first period before. The full runs still stopped: the
sine_tt deck at tt at 264 ns and the dc_slow deck at tt at 9.2 us, both with "timestep too small".
The decks keep the default.

The solver settings were tried on the dc_fast deck that ``signoff sim`` writes, run directly in
ngspice at tt with the code held at 6 (``ovr``), 16 to 48 periods, beside other runs. The trtol
rows were run on the 1,311-MOS circuit and the chgtol, reltol and itl4 rows on the 999-MOS one.
None of the looser truncation settings holds at every corner, so the decks keep the defaults with
trtol at 1.

.. list-table:: Solver settings tried with the code held
   :header-rows: 1

   * - Setting
     - Result
   * - trtol 1 (forced by the XSPICE pins of tune_sar), gear, KLU
     - runs at tt and ss_cold; 1,019 Newton iterations a period before the device cuts
   * - ``set xtrtol=7``, trap, time points forced every 0.25 ns from 1.25 to 4.25 ns after each
       clock edge by isolated sources
     - 3.5 s a period against 6.6 s, but the code pattern at tt spreads over five levels where
       every gear run keeps three, so trap was dropped
   * - ``set xtrtol=7``, gear, the same forced time points
     - 5.1 s a period at tt; stops at ss_cold during start-up (15.9 ns)
   * - ``set xtrtol=7``, gear, no forced points
     - 94 time points a period against 204, but stops at 152 ns at tt, 1.75 ns after an edge
       while the strobe delay chain switches
   * - ``set xtrtol=7``, backward Euler (maxord 1)
     - stops at 77 ns at tt
   * - ``set xtrtol=7``, forced points every 0.5 ns
     - stops at 252 ns at tt
   * - ``set xtrtol=4``, gear
     - 1,144 rejected time points in 32 periods, slower than trtol 1
   * - chgtol 1e-13, trtol 1
     - 4,690 time points against 11,282 and 220 s against 395 s; runs at tt, ss_cold and ff_cold
       with the code held, but stops at ss_hot in the first period, and on the full sine_tt and
       dc_fast decks at tt after 83 and 33 ns
   * - chgtol 1e-12
     - stops at 20 ns at tt
   * - reltol 5e-3
     - 266 s against 395 s, same codes for 32 periods; not tried at other corners
   * - trtol 1 with the forced points
     - no saving (15,271 time points against 11,282)
   * - itl4 6 or 25
     - identical iteration counts, so no step is rejected for want of Newton iterations
   * - trap, trtol 1, with the two changes above (sine_tt deck, code held, 56 periods)
     - 324 s against 399 s with gear, 9,337 time points against 12,787; the full dc_fast deck at tt
       finds code 6 at the same time and gives the same mean (0.2232 % FS, 11, 73 and 44 codes
       at levels 4 to 6 against 10, 75 and 43), in 1,142 s, but the full sine_tt deck stops at
       4.34 us
   * - largest step period/25 or period/12.5, gear, with the two changes above (same 56 periods)
     - 451 and 437 s against 399 s at period/50: fewer accepted points, more iterations

Every stop reads "timestep too small" with the step cut to 4e-21 s, and none comes from the XSPICE
devices: with tune_sar replaced by fixed levels the default trtol of 7 stops the same way, 1.9 ns
after an edge. Since a larger Newton iteration limit changes nothing, the steps are cut by the
truncation test, which a large step across the strobe chain leaves with divided differences
that no smaller step can satisfy. Replacing the kit's cmim or rppd by a plain element moved the
ss_hot stop of chgtol 1e-13 out of the first 1.2 periods, which points at a trajectory this
sensitive rather than at one model.

Loop from done at trtol 7
-------------------------

The sine_tt deck runs the search at trtol 1 and the loop from done at trtol 7, both with gear.
``benches/record_resume.spice`` stops the transient when done rises (``stop when v(done) > 0.5``,
``run``), raises trtol (``set xtrtol=7``) and resumes (``resume``). Three pulse sources that drive
only their own resistors force time points every 0.25 ns from 1.25 to 4 ns after each clock edge,
where the strobe chain switches and the comparators latch. Without them a large step at trtol 7
lands in the strobe edge and the run stops with "timestep too small", and a single window from
1.5 to 2.25 ns did not cover ss_cold. The DC decks keep trtol 1 through ``benches/record.spice``,
and both files take the solver options and saved vectors from ``benches/solver.spice``.

Two ngspice behaviours shape the deck. A netlist ``.meas`` is evaluated at the stop on done, over a
window that has not been simulated yet, and its param line is then lost, so sine_tt measures the
supply and reference currents with ``meas`` in ``.control`` after the resume, over the same window
and with the same power formula. Batch mode also runs a resumed transient a second time from the
start, so a deck with this control ends with ``quit``. On a 14-period held-code run at tt with
this control and the sine's power lines over the last 8 periods, the printed 2.3213 mW equals the
trapezoidal mean of the saved currents over that window, and the same run at trtol 1 with the
netlist ``.meas`` lines gave 2.3244 mW.

The setting was checked on the full dc_fast deck at tt against trtol 1. The dc_fast_resume bench
is dc_fast with this control, run by ``signoff sim``. The trtol 1 run is the deck that
``signoff sim`` wrote for it, with the control of ``record.spice`` and the comb removed, run in
ngspice. Both ran side by side with the sine and 4 to 7 other runs on the 8-core machine, and both
records were read by ``benches/post_codes.py``.

.. list-table:: dc_fast at tt, search at trtol 1, loop at trtol 1 or 7
   :header-rows: 1

   * - Figure
     - trtol 1
     - trtol 7 from done
   * - Search code
     - 6
     - 6
   * - Done
     - 626.113 ns
     - 626.128 ns
   * - Mean error of 128 codes
     - 0.2232 % FS
     - 0.2232 % FS
   * - Codes at levels 4, 5 and 6
     - 7, 81 and 40
     - 5, 85 and 38
   * - Newton iterations, whole run
     - 207,749 (999 a period)
     - 165,128 (794 a period)
   * - Newton iterations up to done
     - not recorded
     - 58,873 (operating point included)
   * - Newton iterations a period after done
     - about 940
     - 672
   * - Analysis time reported by ngspice
     - 2,809 s
     - 2,278 s

The trtol 1 figure after done takes its iterations up to done as equal to those of the other run.
The codes differ sample by sample, as a chaotic loop's do, with the same mean. The iterations a
period after done are the figure that carries over to the sine, and at 672 against about 940 the
loop costs about 30 % less.

The integrator states were compared on a held-code run at tt, made from the same written deck
with ovr at vdd and ovr_code at 6 through the bench's vovr sources, +0.5 FS in and 48 periods. It
ran once at trtol 1 without the comb and once with this control, which raised trtol when done rose
4 periods in (51.1 ns in both). The states are the differential outputs of int1 (x1p less x1n) and
int2 (x2p less x2n), against the 0.8 V full scale.

.. list-table:: Held code 6 at tt, trtol 7 from done against trtol 1
   :header-rows: 1

   * - Figure
     - int1
     - int2
   * - Largest difference over the 13 periods before the codes first differ
     - 0.75 mV
     - 2.5 mV
   * - Largest difference over the 40 periods from done
     - 200 mV
     - 47 mV
   * - Largest difference once the states meet again (periods 22 and 29 to 32)
     - 1.0 mV
     - 4.9 mV

From the 13th period after done, single decisions near a threshold go the other way, and each
moves the states by about one feedback step until the two runs meet again. 20 of the 40 codes
after done differ, each by one level, and their mean is 5.275 at trtol 1 and 5.300 with the raised
setting (5.25 is ideal). The trtol 1 run took 50,415 Newton iterations (about 970 a period after
done, with its iterations up to done taken as those of the other run) and 666 s, the raised one
37,767 (679 a period after done) and 505 s, both as analysis time reported by ngspice beside
other runs.

The full sine_tt deck with this control was started at tt by ``signoff sim``, with its cap raised
to 120 minutes in the working copy, beside the two dc_fast runs. It reached done after 885 s of
analysis time (58,056 Newton iterations) and was stopped after 40 CPU-minutes, before its end,
because the work had to be handed back, so it gave no code, SNDR or power. Batch ngspice prints
nothing during a transient, so how far it had run is not known. With 672 iterations a period after
done, the whole sine comes to about 422,000 iterations, 71 % of the 591,000 of 592 periods at
trtol 1. A full sine at trtol 1 takes about 90 to 98 CPU-minutes (README, simulation cost), so
the raised setting should need about 65 to 70 on an equally loaded machine. At the 13.8 ms an iteration of the
loaded machine of these runs it would need about 97. conversion_tt and power_fast stay pending.

Not run with this setting before it was taken: the full sine_tt at any corner, dc_fast at ss_hot,
ss_cold and ff_cold, slow mode (dc_slow), the mismatch samples and other supplies.

The setting was then taken into dc_fast and dc_slow, ahead of that comparison, because on this
machine a whole-modulator run costs about 1.7 times what the README's earlier figures give
(13.8 ms a Newton iteration against about 8.3), and at trtol 1 the DC runs alone would have
pushed a CI run past its 120 minutes. The first CI run with the setting is also the first run at
ss_hot, ss_cold, ff_cold, in slow mode and with the mismatch samples. dc_fast_trtol1 and
dc_slow_trtol1 keep the whole run at trtol 1, as the references for the comparison of code, done
time and mean at every corner and sample that the setting still owes. signoff starts sine_tt
39th, after 31 other runs, in the order of the locked rows, so it can't end inside CI's wall
time however fast it runs, and it is stopped at 2 minutes rather than holding a core for 30.

In the clean-clone CI run of commit a2551de the fast-mode DC decks with this setting found the
same codes as the trtol-1 decks of the last landing's CI run (commit 492f113, the same circuit but
for the summer's weight units drawn separately), and at tt and ss_cold means one code in 128
apart:

.. list-table:: dc_fast, loop from done at trtol 7 against the last landing's trtol 1
   :header-rows: 1

   * - Corner
     - Code, trtol 7 / trtol 1
     - Done (ns)
     - Mean error (% FS), trtol 7 / trtol 1
     - Analysis time (s)
   * - tt
     - 6 / 6
     - 626.13
     - 0.00 / +0.22
     - 2,075
   * - ss_hot
     - 1 / 1
     - 626.11
     - 0.00 / not recorded
     - 2,038
   * - ss_cold
     - 1 / 1
     - 626.12
     - 0.00 / +0.22
     - 2,173
   * - ff_cold
     - 12 / 12
     - 626.12
     - -0.22 / not recorded
     - 2,109

The slow-mode decks found codes 6, 1, 2 and 13 at tt, ss_hot, ss_cold and ff_cold, done at
2,501.1 ns, with means of +0.22, +0.22, 0.00 and 0.00 % FS and about 2,300 s of analysis time,
where the last landing's trtol-1 decks found the same codes with a worst mean of +0.22 % FS at tt
and ss_hot. The last landing recorded its worst mean and each corner's code, but not each
corner's mean. That comparison is across two commits and two machines. A same-commit comparison against
dc_fast_trtol1 and dc_slow_trtol1 at every corner and sample is not yet run.

About half of the time points a period after done are the comb's. Each forced point cuts the next
step to a tenth of the 0.25 ns spacing, so the windows after both clock edges hold about 105 of
the 190 accepted points a period (dc_fast at tt in the CI run of a2551de). A comb after the rising
edge alone was tried on the decks that ``signoff sim`` wrote at commit 93f2b20, run in ngspice
beside four to six other runs:

.. list-table:: Comb after the rising edge alone against both edges
   :header-rows: 1

   * - Deck
     - Both edges
     - Rising edge alone
   * - dc_fast at ss_cold
     - code 1, done 526.12 ns, 0.00 % FS, 160,408 iterations, 40,442 points
     - code 1, done 526.12 ns, +0.22 % FS, 143,457 iterations, 32,671 points
   * - dc_slow at ff_cold
     - code 13, 0.00 % FS in the CI run of a2551de (208 periods, 32-cycle wait)
     - code 13, done 2,101.1 ns, 0.00 % FS, 151,218 iterations

It ran through both decks and saved about 11 % of the iterations. It was not taken, because two
runs are too few to show that no corner or sample stops in the strobe after the falling edge, and
a stop fails the CI run.

CI time: the landing that timed out, and the cuts
--------------------------------------------------

The submission of commit fb6b428 did not land: CI stopped it at its 7,200 s limit during the
sign-off run. Its rows, cells and row benches were those of commit 9b2d1fe, which CI had passed in
5,931 s, so the same work takes at least a fifth longer on some of CI's machines than on others.
The clean-clone run of the nearly equal commit 6ce5254 took 109 minutes and 719 CPU-minutes on
this machine.

Three cuts were kept. None of them changes a DC or rc_tune trajectory before the point where a
figure is read:

* ``startup`` ran a 10 mV common-mode step for 40 periods after each ramp, after the point where
  its rows are read. It now stops 1 ns after the 24th cycle, and the step after the 100 ns ramp is
  the ``cm_step`` bench, which no row reads (OTA notes). ``signoff sim`` of startup at tt gave
  bias_ratio 1.0016 and 1.00034 and cm_error_mv 2.00412 and 2.04229, the figures of the CI run of
  6ce5254 to the digits printed. In direct ngspice runs of the deck that run wrote at tt, beside
  seven other runs, the 100 ns ramp took 97,297 Newton iterations and 370 s with the step and
  41,109 and 190 s without it, and the 10 us ramp 215,845 and 605 s against 159,087 and 475 s.
  In the CI run of commit 6c9e31e a startup run took 553 to 583 s, against about 14 minutes.
* ``rc_tune``'s search deck stops when done passes 95 % of vdd instead of running 55 cycles
  (tuning notes). ``signoff sim`` of rc_tune at tt with both samples, at the 24-cycle wait, gave
  exactly the figures of the CI run of 6ce5254 (tuned errors +0.9494 and +0.8409 % fast, +0.1366
  and +0.0767 % slow; untuned +0.7848, +1.099, +0.09544 and +0.3576 %; codes 6), and so did every
  rc_tune run of the CI run of 6c9e31e, at all four corners with both samples. KLU in the search
  deck was tried at tt in fast mode: 132,036 Newton iterations and 647 s against 132,128 and
  656 s, so the deck keeps the default solver.
* The DC decks read their 128 codes from done + 8 instead of done + 16, and are 192 periods long
  instead of 202. Cutting the end of a transient leaves every earlier time point as it was. On
  the 13 records of the CI run of 6ce5254 that reached their end, the mean over 128 codes from
  done + 8 was within one code in 128 (0.2232 % FS) of the mean from done + 16 in every record,
  while from done + 4 it was two codes apart in one (dc_fast at tt, sample 1: 0.000 against
  +0.446 % FS).

Tried in CI and reverted: the 24-cycle wait again, with the forced time points after rising
edges only, where every stop recorded since the strobe change had fallen. Decks of 184 periods
were first run with the comb starting at 40 periods, so that the search ran with ngspice's own
steps, by ``signoff sim`` at commit 9f413a2:

.. list-table:: DC decks at 184 periods, 24-cycle wait, comb after rising edges from 40 periods
   :header-rows: 1

   * - Deck and corner
     - Code, done
     - Mean error (% FS)
     - Newton iterations up to done and in all
     - Analysis time (s)
   * - dc_fast tt
     - 6, 526.130 ns
     - +0.2232
     - 46,457 and 129,751
     - 1,605
   * - dc_fast ss_hot
     - 1, 526.115 ns
     - +0.2232
     - 42,471 and 123,823
     - 1,564
   * - dc_fast ss_cold
     - 1, 526.117 ns
     - +0.2232
     - 50,190 and 134,627
     - 1,719
   * - dc_fast ff_cold
     - 12, 526.117 ns
     - 0.0000
     - 46,787 and 132,025
     - 1,693
   * - dc_slow tt
     - 6, 2,101.124 ns
     - 0.0000
     - 48,774 and 139,413
     - 1,760
   * - dc_slow ff_cold
     - 13, 2,101.109 ns
     - +0.2232
     - 47,967 and 140,775
     - 1,809

The codes were those of the CI run of 6ce5254, and for dc_slow at ff_cold, where that run stopped,
that of the CI run of a2551de; the means lay within one code in 128 of those runs' means. A run
took about a fifth less analysis time than the 202-period decks with the comb after both edges
(2,034 s at tt in the CI run of 6ce5254, at 194 periods). The same ``signoff sim`` run also
started the mismatch samples at each corner, which CI does not run, and dc_fast at ss_hot, sample
1, stopped with "timestep too small" (vrefp) at 15.9 ns, 3.4 ns after the first rising clock edge
and at trtol 1, before the comb had started. With the comb from the start (commit 6c9e31e),
16-period cuts of the written decks, run in ngspice, ran through at ss_hot sample 1 and the three
tt samples.

The clean-clone CI run of 6c9e31e gave every rc_tune and startup figure of the CI run of 6ce5254,
and dc_fast found codes 6, 1 and 1 at tt, ss_hot and ss_cold with means of +0.2232 % FS each, in
1,701, 1,654 and 1,776 s of analysis time. dc_fast at ff_cold stopped with "timestep too small"
(cause unrecorded) at 1.81391 us, 1.39 ns after a rising edge and 103 periods after done, in the
loop at trtol 7. The CI run was stopped there. Both stops at ff_cold in CI, this one and dc_slow's
in the run of 6ce5254 (2.901 us, with the comb after both edges and the 24-cycle wait), fell about
1.4 ns after a rising edge, between the comb's points at 1.25 and 1.5 ns, where the step is
already at most about 100 ps. So a denser comb there is not known to help, and the cause stays
open.

The decks therefore went back to the 32-cycle wait and the comb after both edges from the start
(commit 02c5d81). Up to 192 periods their trajectories are those of the 202-period decks that ran
through at every corner and sample in the clean-clone run of a2551de on this machine and in CI's
run of 9b2d1fe, as long as the machine computes them alike.

Tried and not taken:

* KLU as the cause of the stops. The deck of the CI run of 6ce5254 that stopped (dc_slow at
  ff_cold, 2.901 us) stopped again at the same time step when run in ngspice, and with itl4 40
  too. Without KLU, and with KLU and rshunt 1e12, it ran past that point to 3 us; but both runs
  had left the first one's trajectory during the search (14,376 or 14,382 accepted points up to
  done, 18,362 or 18,364 at 3 us), so they show nothing about the cause. Up to done, KLU was 7 %
  faster than the default solver on equal iterations (999 s against 1,075 s).
* No comb, without KLU, with the loop at trtol 7 from done, on the full decks of that run: dc_slow
  at tt stopped 1.75 ns after the rising edge at 4.5 us (cause unrecorded) and at ff_cold 1.3 ns
  after the edge at 6.3 us (vrefp). Before they stopped, the loop at tt took about 826 Newton
  iterations a period, more than the roughly 670 with the comb, because the large steps fail and
  are retried. Up to done the same decks took 44,420 to 49,743 iterations against 52,861 to
  56,228 with the comb after both edges.
* No comb with the whole run at trtol 7 (dc_fast at ss_cold): stopped in the search at 402 ns,
  2.4 ns after a rising edge (vrefp).

dc_slow stopped on a clock edge with a large maximum step
----------------------------------------------------------

With the largest step at period/4, dc_slow at tt stopped at exactly 8.1 us, on the 162nd rising
edge, after six "singular matrix" warnings at an internal node of a ladder resistor, with the
step cut to 1.6e-20 s and the cause unrecorded. ngspice makes its smallest step 1e-11 of the
largest, 1.25e-19 s at period/4 in slow mode, and a minimum breakpoint spacing of 1 ps did not
help. The same deck at period/50 ran to its end (code 6, done at 2,501 ns, mean error 0.00 % FS)
with KLU in 2,008 s, and with the default sparse solver in 2,137 s. Every whole-modulator deck
uses period/50.

Sine SNDR read through a rectangular window
-------------------------------------------

The first full sine_tt run at tt (largest step period/4, outside CI) found code 6 and read 41.4 dB
against the specification's 50 dB, with an in-band floor flat at -53 dBc in every bin. The floor
came from the measurement. The post script took the FFT of the 512 codes without a window because
the tone is coherent, but a modulator's quantization noise is not periodic in the record, so the
jump of the loop state from the last code back to the first acts as an impulse whose spectrum is
flat. With the same record start, the ideal loop of the loop design script read 41 dB through the
rectangular window and 60 dB with a window, and other starts moved the rectangular figure by
20 dB.

The first integrator and the DAC were also replayed open loop at tt with the codes of that run
and the same input, at reltol 2e-3 with gear (largest step period/50 and period/4) and with trap
(period/50). After a fit to the input, the codes and the integrator state, the per-cycle residual
of the integrator was 88 dB below the signal in band in all three, so neither block nor the
solver's tolerance on them made the floor.

The SNDR is now taken through a Hann window, whose main lobe of two bins a side is the signal, as
in section 5 of "A hybrid CT/DT double-sampled SMASH sigma-delta modulator for broadband
applications in 90 nm CMOS technology". The same 41.4 dB record reads 55.4 dB, and a full run of
the committed deck (largest step period/50) reads 57.5 dB. A test of the
measurement holds second-order shaped noise of known in-band power to 1 dB through the Hann
window and shows the rectangular window reading it at least 6 dB worse.

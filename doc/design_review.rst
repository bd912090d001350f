Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and again later by
reading the plan against the specification. Each row gives the failing case, its severity, the fix
taken into the plan, and the bench or run that covers it. A row marked open has no run yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss, 1.08 V and -20 C a switch at mid-rail (0.6 V) is off, so tuning, mode switching and
       the direct path fail there.
     - high
     - One common mode of 0.4 V for the input, virtual grounds and OTA outputs, references 0.8 V
       and 0 V. Every switch inside an integrator is NMOS at 0.4 V, DAC and direct-path switches
       sit at the reference rails, summer signal switches are bottom-plate sampled.
     - ``switches`` at ss_cold: every switch class measured inside its cell at its operating
       voltages against its budget (README, switches).
   * - 2
     - The fixed loop delay is a shorter fraction of the period in slow mode, and too little
       delay is the steep direction (peak NTF gain 10.3).
     - high
     - Coefficients are designed for the smallest delay over both modes, corners and duty
       cycles. The model takes each mode's measured delay.
     - ``make loop`` prints the coefficients, peak NTF gain and stable amplitude of each mode
   * - 3
     - The search truncates, so the tuned RC product sits up to 1.5 steps low.
     - high
     - The master's array is half a step smaller than the slaves' (corrected in the second review,
       case 2).
     - ``rc_tune`` at every corner with two mismatch samples
   * - 4
     - A search run at the wrong clock keeps code 0 or 15.
     - high
     - Codes 0 and 15 count as a failed search and are retried three times, then done rises with
       range set. The datasheet gives the start-up and mode-change sequence.
     - ``mode_change`` at tt: with the mode pin set to fast while the clock is still 20 MHz,
       the search ends on 15, is retried at 80 MHz and finds code 6. The logic bench is not
       built.
   * - 5
     - The master OTA's offset is integrated through the hold cycle.
     - medium
     - The master comparator stores the output offset during reset. R_m's far end is returned
       to vcm outside the window, not left open, because the charge of the open switch junctions
       (about 100 fF) was a 20 % error in fast mode. The OTA offset then costs 0.125 % of the
       threshold for each mV.
     - ``rc_tune`` with mismatch samples
   * - 6
     - The whole-modulator benches were too short for 128 codes after the search.
     - medium
     - The DC benches run 208 cycles and average 128 codes from done + 32; ``sine_tt`` runs 624
       cycles and takes 512 codes from done + 64. The post script refuses a shorter record.
     - ``dc_fast``, ``dc_slow``, ``sine_tt`` and the record tests.
   * - 7
     - A 140 kOhm DAC unit misses 0.1 % sigma, and a larger one adds 1.8 ns inside the loop.
     - high
     - R1 = 10 kOhm and 70 kOhm units of about 1.4 um by 377 um (0.075 %, 0.8 ns).
     - ``dac_mismatch``
   * - 8
     - The model-agreement row had no budget against the residue of 128 codes and block mismatch.
     - medium
     - Agreement rows compare nominal runs at each corner; mismatch on the DC mean is judged on
       transistors at typical.
     - ``model_agreement_fast`` and ``model_agreement_slow`` (open: the model is not built)
   * - 9
     - The CPU budget was low for about 1,200 transistors.
     - medium
     - The cost of one clock period is measured and each bench's time is given in the README.
       One shared code decoder, leaner DAC latches and strobe lines, and the removal of the unused
       preamplifier phases took the circuit from 1,311 to 995 MOS, and the strobe now ends with
       the falling clock edge. No looser solver setting held on every full run, and the DC decks
       and the sine were shortened to 208 and 592 periods (integration notes).
     - Partly open. A fast period costs 1,111 Newton iterations (about 8 to 9 s of CPU). The
       clean-clone CI run of 02c5d81 took 91 minutes and 627 CPU-minutes on an 8-core machine,
       inside the 100 minutes aimed at there but not the 200 CPU-minutes, and the sine does not
       fit (``sim_cost`` in the pending list; integration notes, CI time).
   * - 10
     - OTA1 cannot hold 50 dB into R2 = 20 kOhm, and the first integrator leaks inside the band.
     - high
     - R2 = 200 kOhm with a small array (k2 = 0.25) and gm1 of about 2 mS.
     - ``ota1_ac`` (the ``ota1_dc_gain`` row). Open again: with the summer's load the gain is
       47.7 dB at ss_hot (review of the first circuit, case 3).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A master OTA of 0.6 mS lets its virtual ground move 22 mV while R_m carries 13 uA, so the
       master reads its RC product 5.6 % large.
     - high
     - The master uses ota1 (about 2 mS, 1.7 %), and its threshold is lowered by the nominal
       1/(gm R_m).
     - ``rc_tune`` at every corner
   * - 2
     - The master's extra half step has the wrong sign and leaves the slaves 0.5 to 1.5 steps low.
     - high
     - The master's array is half a step smaller than the slaves' at every code, in both modes.
     - ``rc_tune`` at every corner
   * - 3
     - A 45 % clock duty makes the loop delay 0.05 T shorter than the coefficients allow.
     - high
     - The design delay is 0.46 T, the smallest over both modes and corners at 45 % duty.
     - ``make loop``; ``quantizer_dc`` at 45 % duty (ss_hot) and 55 % (tt) decided every code.
       The 45 % run of ``dc_slow`` and the 55 % model run are open.

Review of the first circuit
---------------------------

The first whole circuit was reviewed against the specification with its measured figures. Each
row names the run that covers it; "open" means that the fix is not yet in the circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Every tuned RC error was positive (+0.4 to +5.9 %), because the master's threshold trim
       (2.15 %) was larger than its measured loss.
     - high
     - The loss measured from the rc_tune records was about 1.1 % in both modes at every corner,
       so one trim serves both modes and the divider tap is lowered by 1.22 %. The replica
       conductance for int1's larger loss was not added, because rc_tune measures the slave across
       R1, where that loss does not show, and because it would make the master six times more
       sensitive to the OTA's offset. int1's loss of k1 is left to the loop design and the model.
     - ``rc_tune`` at every corner with two samples, in the sign-off run of this change: fast
       mode +0.5 to +4.1 % (code 2 at ss_cold, sample 1), slow mode -2.2 to +2.3 %. The fast-mode
       errors are still all positive, about 1.4 % above the slow-mode errors at the same code, so
       the stretch bound of 3 % is missed at ss_cold and the case stays partly open.
   * - 2
     - A legal code 0 (an RC product 25.6 to 31.7 % high, as at ss_hot) counted as a failed
       search and was retried until range rose.
     - high
     - A final 0 is confirmed by one more trial at code 0. Only a master that is still too slow
       there, or a result of 15, is retried.
     - ``tests/cases/tune_sar_ends.sv`` in Icarus (``make test``): legal 0 after 36 cycles, an
       out-of-range 0 and a 15 retried four times with range set. On transistors, a copy of the
       rc_tune decks with the clock period scaled (not kept) ended on a confirmed 0 at ss_hot after
       51.6 cycles, and with a target beyond code 0 on range after four attempts. No sign-off
       search ends on 0 (ss_hot finds code 1).
   * - 3
     - The first OTA's DC gain: ota1_ac read 52.5 dB at ss_hot, a clocked run 48 dB.
     - high
     - The clocked figure is right. The summer resets its x1 capacitors to vcm every period,
       which loads each output with about 160 kOhm at 80 MHz, and ota1_ac lacked that load. With
       it, ota1_ac reads 47.7 dB at ss_hot and 49.7 dB at ss_cold. Resizing the fold alone
       reached 48.9 dB (144 sizings swept), so the fix lies outside the cell (R2 raised with C2
       scaled, a lighter summer load on x1, k1 lowered or a second stage). Open.
     - ``ota1_ac`` at every corner (``ota1_dc_gain`` in the pending list) and its new
       ``swing_gain_db`` at 0.43 V differential (33.0 dB at ss_hot)
   * - 4
     - The loop delay spans more than one set of coefficients can hold (0.52 to 0.68 T in fast
       mode with 45 to 55 % duty).
     - high
     - Open: long resistors split into pieces and coefficients set by the mode pin.
     - ``dc_slow_duty45`` at tt, run to its end outside signoff: code 6, 0.00 % FS; ``make loop``
       at each mode's range is not run
   * - 5
     - The comparator offset (about 5 mV sigma, 0.25 LSB) miscoded one quantizer_dc sample and
       gave bubbles in the whole modulator with mismatch.
     - high
     - The offset of both stages is stored on two 9 fF capacitors at the latch input while the
       summer tracks, with the threshold lines switched to the middle tap then. About 2.3 mV
       sigma (0.11 LSB) at tt, against 1 mV aimed at: the latch's own offset, divided by a gain
       of about 4.5 at the strobe, is what is left. Same 39 MOS.
     - ``quantizer_dc`` at tt, ss_cold, ss_hot and ff_cold (every code decided); a sweep of three
       comparators in five mismatch draws, run outside the project; dc_fast and dc_slow with three
       mismatch samples each in the sign-off run, with no bubble and a mean error of at most
       +0.45 % FS, where the earlier comparator gave bubbles in sample 1
   * - 6
     - ota1_ac and startup loaded their blocks with stand-ins and bench phases.
     - medium
     - Both use the cells (arrays, input resistors, and clkgen in startup), ota1_ac adds the
       summer's load, and startup prints the overshoot and settling of a 10 mV common-mode step
       for both OTAs (at most 26 % and 112 ns). master_ac took its cells later, and ota2_ac
       still uses stand-ins (C4).
     - ``ota1_ac`` and ``startup`` at every corner

Review of the corners work
--------------------------

The corners work was reviewed against the specification and the plan with short block runs and
probes at ss_hot and ss_cold. Each row names the run of this change that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - rc_tune took the slave's RC product across R1, where int1's loss of k1 does not show. A
       probe at ss_hot read +24.9 % across R1 and +34.1 % from the input, and more with int1's
       loads, so the loop's time constant was about 13.5 % longer than the row judged.
     - high
     - The rows keep R1·C1 across R1, the product that the tuning sets. rc_tune_loaded (no row,
       ``rc_tune --loaded``) also runs a slave loaded like int1 (seven DAC unit resistors a side to vcm, rin2 and the clocked
       quantizer on x1) and prints its time constant from the input step as
       ``loop_tau_error_fast_pct`` and ``loop_tau_error_slow_pct``. The loop script takes that
       figure (``--tau-error-fast``, ``--tau-error-slow``) in place of its bandwidth estimate.
     - ``rc_tune`` with ``signoff sim`` at tt (two samples) and ss_hot: the loop's time constant
       reads +12.7 to +14.7 % in fast mode at tt and +21.5 % at ss_hot, against +0.8 to +1.0 % and
       +2.3 % across R1, and +5.3 to +6.8 % and +9.2 % in slow mode. In the clean-clone CI run of
       commit a2551de, at every corner with both samples: +11.6 to +21.0 % in fast mode (ss_hot,
       sample 1) and +3.7 to +9.9 % in slow mode, while the rows' R1·C1 reads +0.5 to +4.1 % and
       -2.2 to +2.3 %.
   * - C2
     - Every long resistor was one rppd instance, which hides its distributed delay (0.66 ns for
       a DAC unit, 3.0 ns for R2 at tt), and one coefficient set served both modes, so fast mode
       at 55 % duty was left with about 0.48 FS of stable amplitude.
     - high
     - Partly done. ``make loop`` designs each mode over its own delay range with int1's loss of
       k1 and R2's delay in the time-stepped loop, and prints the stable amplitude at both ends
       for the summer's present weights and for each mode's own design. ``loop_delay`` (no row)
       measures the delay from the sampling edge to the DAC current in int1's virtual grounds,
       which ota1 holds. On the resistors drawn in pieces it gave 0.547 to 0.684 T in fast mode
       and 0.456 to 0.583 T in slow mode over 45 to 55 % duty, and R2's delay 2.8 to 3.6 ns, at
       tt, ss_hot and ss_cold, and at ff_cold 0.525 to 0.623 T in fast mode once the bench
       calibrated slow mode on its own and carried a 1 TOhm shunt. With the pieces in the cells
       and the master's trim measured again on them, a tap for each mode still left fast mode at
       +5.42 % at ss_cold after a wrong decision of the master comparator, so the pieces are not
       in the cells, and the summer has no mode-set weights. Open.
     - ``loop_delay`` with ``signoff sim`` at commit ed1b1ca, and at every corner at commit
       bf50586; rc_tune with ``signoff sim`` at every corner with both samples on the pieces at
       commits 2d0ed9d and 5b159a9 (tuning notes); ``make loop`` with the ranges of ed1b1ca:
       the present weights keep 0.83 to 0.85 FS in fast mode and 0.79 to 0.80 FS in slow mode
       (loop notes). ``dc_fast_duty55`` (no row) at ss_cold with ``signoff sim`` on the cells of
       commit 6f20b00: code 1 and +0.22 % FS, where dc_fast at 50 % duty gave code 1 and 0.00 % FS
   * - C3
     - ota1's gain rested on its load: 47.7 dB at ss_hot with the summer's load, 33 dB at 0.43 V
       differential, and no resizing of the single stage reached 50 dB.
     - high
     - Open. A two-stage cell (folded cascode and a common-source stage with Miller
       compensation) gave 74.4 to 82.7 dB over the corners in ota1_ac. Its latch in reset was
       traced to a second operating point and removed by a start-up, but the cell then rang
       through the master's reset cycle and oscillated in rc_tune's slave during the hold at
       ss_cold, so it was not taken (OTA notes, design failures). Tried again with the master on
       its own single-stage cell, it met every AC row, but ``reset_hold``, now with rc_tune's 5 ns
       ramp and the whole hold read, showed rc_tune's slave swinging by up to 234 mV at ss_cold:
       after the ramp the common-mode loop drives the held cell into the latch, and the start-up
       pulls it out unevenly. The single-stage cell stays, and ota1_dc_gain stays pending.
     - ``ota1_ac`` at every corner in the sign-off run; ``reset_hold``, ``reset_loop`` and the AC
       benches with ``signoff sim`` on the two-stage cell at every corner (commit ffc0401), and
       rc_tune at tt and ss_cold, recorded in the OTA notes
   * - C4
     - Figures that no bench made: the comparator offset came from a deck outside the project,
       ota2_ac and master_ac figures from earlier runs, and the integrator's loop crossover was
       only echoed.
     - medium
     - ``comparator_offset`` bisects each comparator's threshold from the summer's inputs with
       mismatch samples. ota2_ac and master_ac run in the sign-off run on the present cells, and
       ota1_ac prints ``fca_mhz``. master_ac now carries the master's cells in place of its
       stand-ins (master_rc held in its window, cap_array_master through code_decoder, both modes
       and both clock phases). ota2_ac still uses cmim stand-ins for cap_array_small and the
       summer: with the cells and the whole quantizer on x2 its operating point did not converge
       at every corner (OTA notes, bench defects), so that part is open.
     - ``comparator_offset`` with five samples at tt (``signoff sim``): 2.7 mV sigma about each
       comparator's mean, largest 8.7 mV, each to about 2 mV because the bisection's first
       bracket was set for the wrong summer gain, and a systematic +4.9 to -4.4 mV across the
       taps that is not traced; ``ota2_ac`` and ``master_ac`` at every corner in the
       sign-off run, master_ac on its cells since the change that gave them to it

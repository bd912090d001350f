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
       One shared code decoder and leaner DAC latches and strobe lines took the circuit from
       1,311 to 999 MOS. No looser solver setting held at every corner, and trapezoidal
       integration stopped the sine. A strobe that ends on the falling clock edge saves 14 % and
       waits for its mismatch samples (integration notes).
     - Partly open. A whole-modulator period costs about 7.6 s of CPU at tt, and the clean-clone
       CI run took 593 CPU-minutes (89 minutes on 8 cores), so the 200 CPU-minutes aimed at is not
       reached and the sine does not fit (``sim_cost`` in the pending list).
   * - 10
     - OTA1 cannot hold 50 dB into R2 = 20 kOhm, and the first integrator leaks inside the band.
     - high
     - R2 = 200 kOhm with a small array (k2 = 0.25) and gm1 of about 2 mS.
     - ``ota1_ac`` (the ``ota1_dc_gain`` row)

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

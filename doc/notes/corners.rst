Crossed corners
===============

The locked corners pair slow transistors with the low supply and fast transistors with the
high supply. The specification allows 1.08 to 1.32 V and -20 to 105 C at any process, so each
block's shortest bench was also run once at the crossings below. They are outside CI, on the
schematics, nominal (no mismatch samples), in fast mode where a bench takes one mode; ota2_ac
gives the worse of both modes, master_ac the worst of both modes in both clock phases, and
rc_tune gives each. Between them the eight
benches hold every leaf cell: bias_gen in startup, ota1, ota2 and the master's OTA in the three
AC benches, the summer, comparators, ladder and clkgen in quantizer_dc, the DAC units in
dac_mismatch, every switch class (cap_array_small's included) in switches, and master_rc,
code_decoder, cap_array, cap_array_master, rin, rin2 and tune_sar in rc_tune.

.. list-table:: Crossings
   :header-rows: 1

   * - Name
     - MOS
     - Supply
     - Temperature
     - rppd and cmim
     - How it was run
   * - ss_hi_v
     - ss
     - 1.32 V
     - -20 C
     - wcs
     - ``signoff sim ... --corner ss_cold --at vdd=1.32``
   * - ff_lo_v
     - ff
     - 1.08 V
     - 105 C
     - bcs
     - ``signoff sim ... --corner ff_cold --at vdd=1.08 --at temp=105``
   * - ff_rc_wcs
     - ff
     - 1.32 V
     - -20 C
     - wcs
     - plain ngspice, deck of ss_hi_v with the MOS and diode sections set to ff
   * - ss_rc_bcs
     - ss
     - 1.08 V
     - 105 C
     - bcs
     - plain ngspice, deck of ss_hi_v with rppd, cmim and HBT set to bcs, 1.08 V and 105 C

signoff sim sets only vdd, temp and the deck parameters (``--at``), and the corners with
their res and cap sections are locked, so the two crossings of passives against transistors
are run by editing the section names in the deck that signoff wrote for ss_hi_v and running
ngspice on it with the same cells and the kit's start-up file. ``make crossings``
(``benches/crossings.py``) does all four for the short block benches. Its ota1_ac figures on
the single-stage cell equal the table below to the last digit printed.

.. list-table:: Results
   :header-rows: 1

   * - Bench and figure
     - ss_hi_v
     - ff_lo_v
     - ff_rc_wcs
     - ss_rc_bcs
   * - ota1_ac dc_gain_db (50 dB)
     - 50.4
     - **46.0**
     - 50.4
     - **47.3**
   * - ota1_ac swing_gain_db
     - 44.1
     - 31.3
     - 44.8
     - 32.3
   * - ota1_ac ugbw_mhz (150 MHz)
     - 172
     - 213
     - 174
     - 221
   * - ota1_ac phase_margin_deg (55 deg)
     - 84.3
     - 82.1
     - 84.4
     - 83.8
   * - ota2_ac phase_margin_deg, worse mode (55 deg)
     - 62.8
     - 57.1
     - 63.2
     - 58.7
   * - master_ac phase_margin_deg, worst of four copies (55 deg)
     - 68.0
     - 62.1
     - 68.3
     - 64.1
   * - quantizer_dc wrong_codes of 16
     - 0
     - 0
     - 0
     - 0
   * - quantizer_dc latch_decision_ns
     - 2.09
     - 2.92
     - 1.73
     - 3.76
   * - switches, largest share of its budget
     - 0.90 (DAC pmos, 315 Ohm)
     - 0.59 (DAC nmos, 207 Ohm)
     - 0.47 (DAC pmos, 166 Ohm)
     - 0.71 (DAC pmos, 247 Ohm)
   * - dac_mismatch unit current (uA)
     - 5.22
     - 6.23
     - 5.22
     - 6.23
   * - dac_mismatch dac_delay_ns
     - 0.60
     - 0.55
     - 0.41
     - 0.86
   * - startup bias_ratio, 100 ns and 10 us ramps (0.5 to 2)
     - 0.747, 0.745
     - 1.484, 1.488
     - 0.832, 0.830
     - 1.350, 1.353
   * - startup cm_error_mv, 100 ns and 10 us ramps (20 mV)
     - 5.13, 4.76
     - 10.67, 8.88
     - 8.07, 8.74
     - 14.75, 16.18
   * - rc_tune tuned_error_fast_pct (5 %), code
     - -1.37, 1
     - -0.41, 11
     - -1.35, 1
     - +0.20, 11
   * - rc_tune tuned_error_slow_pct (5 %), code
     - +2.12, 2
     - -1.42, 11
     - +2.10, 2
     - -1.51, 11
   * - rc_tune untuned_error_fast_pct and _slow_pct
     - +20.81, +19.86
     - -15.60, -16.71
     - +20.83, +19.84
     - -15.07, -16.80

ota1_ac misses the specification's 50 dB at both hot crossings, by the same cause as at ss_hot
(see the OTA notes, Known limits). The high temperature, not the process, sets the loss: the
fast transistors at 105 C and 1.08 V give 46.0 dB, below the 47.7 dB of ss_hot. The master loop
has its least margin at ff_lo_v, 62.1 deg in slow mode. Every other figure holds.

``make crossings`` now runs startup and rc_tune as well. Every figure in the table above comes
from ``benches/crossings.py`` as changed in the commit that adds this paragraph, run on the cells
of commit 0a4face (which that commit leaves unchanged), nominal (``--samples 0``), except the
master_ac row. That row comes from ``benches/crossings.py master_ac`` on the bench that carries
the master's cells (OTA notes, bench defects), in the commit that gave it them, with the cells
unchanged; on the earlier bench, with stand-ins for master_rc and cap_array_master, it read 61.9,
55.2, 62.2 and 57.1 deg. Figures in bold miss the specification's limit. startup and rc_tune hold their rows at every crossing:

- startup: the bias comes up after both ramps, 0.745 to 1.488 of its tt current. The common-mode
  error of the two OTAs is largest at ss_rc_bcs, 16.18 mV after the 10 us ramp against the
  specification's 20 mV, above the 9.59 mV of the locked corners (ff_cold). Slow transistors with
  fast passives at 105 C leave 3.8 mV of margin, so this is the crossing to watch when the OTAs
  change.
- rc_tune: every search ends inside the range (range flag 0) in 47.6 cycles (fast mode) and 47.5
  cycles (slow mode). The code follows the passives, not the transistors: 1 or 2 with wcs
  passives and 11 with bcs passives, whatever the MOS corner. The tuned error stays within
  +-2.2 %, inside the 3 % stretch as well as the 5 % row. These are nominal runs: the locked
  corners' worst (+4.14 % in fast mode, ss_cold, sample 1) came from the master comparator's
  offset in a mismatch sample, and no sample was run at the crossings.

Until this commit ``benches/crossings.py`` kept only the last value that a bench printed under a
name. startup prints each figure once after each ramp, so the first ramp's figure was dropped:
at ff_lo_v that was the larger common-mode error (10.67 against 8.88 mV). The script now keeps
and prints every value, and the table gives both. The deck runs that it rewrites now start ngspice
with signoff's own start-up file (one thread a run) rather than the kit's; ota1_ac at the four
crossings gave the same figures to the last digit printed either way. The quantizer's latch
decision moved by up to 0.04 ns from the earlier table, whose run is not recorded; the figures
above are from this commit's run.

The two-stage ota1 and ota2 with the start-up (OTA notes, design failures), with the single-stage
cell in the master, were run at the crossings by ``make crossings`` at commit a0d1800 until it was
stopped during quantizer_dc. ota1_ac gave 83.2, 58.7, 82.4 and 73.1 dB at ss_hi_v, ff_lo_v,
ff_rc_wcs and ss_rc_bcs (57.8 dB at 0.43 V differential at ff_lo_v), 251 to 278 MHz and at least
83.3 deg, ota2_ac at least 69.6 deg, and master_ac 61.9, 55.2, 62.2 and 57.1 deg. Those cells are
not in the landed circuit, so the crossings of the landed OTA are still the table above.

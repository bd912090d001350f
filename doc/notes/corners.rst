Crossed corners
===============

The locked corners pair slow transistors with the low supply and fast transistors with the
high supply. The specification allows 1.08 to 1.32 V and -20 to 105 C at any process, so each
block's shortest bench was also run once at the crossings below. They are outside CI, on the
schematics, nominal (no mismatch samples), fast mode where the bench has a mode.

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
   * - master_ac phase_margin_deg, worse mode (55 deg)
     - 61.9
     - 55.2
     - 62.2
     - 57.1
   * - quantizer_dc wrong_codes of 16
     - 0
     - 0
     - 0
     - 0
   * - quantizer_dc latch_decision_ns
     - 2.10
     - 2.89
     - 1.74
     - 3.72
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

ota1_ac misses the specification's 50 dB at both hot crossings, by the same cause as at ss_hot
(see the OTA notes, Known limits). The high temperature, not the process, sets the loss: the
fast transistors at 105 C and 1.08 V give 46.0 dB, below the 47.7 dB of ss_hot. The master loop
keeps 55.2 deg at ff_lo_v, 0.2 deg above the specification's 55 deg, so it has no margin there.
Every other figure holds. The startup bench was not run at the crossings: a run started by
``make crossings`` was stopped before it ended, because the CI run needed the machine.

The two-stage ota1 and ota2 with the start-up (OTA notes, design failures), with the single-stage
cell in the master, were run at the crossings by ``make crossings`` at commit a0d1800 until it was
stopped during quantizer_dc. ota1_ac gave 83.2, 58.7, 82.4 and 73.1 dB at ss_hi_v, ff_lo_v,
ff_rc_wcs and ss_rc_bcs (57.8 dB at 0.43 V differential at ff_lo_v), 251 to 278 MHz and at least
83.3 deg, ota2_ac at least 69.6 deg, and master_ac 61.9, 55.2, 62.2 and 57.1 deg. Those cells are
not in the landed circuit, so the crossings of the landed OTA are still the table above.

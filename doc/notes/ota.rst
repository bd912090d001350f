OTA and bias design notes
=========================

ota1 and ota2 are two-stage amplifiers. The first stage is a recycling folded cascode. Its PMOS
input pair works at the 0.4 V common mode and is split into halves, and one half of each side
drives a cascoded NMOS diode whose 1:2 mirror sinks current at the opposite fold, so the
transconductance is three times that of one half while the fold carries twice the half current.
The fold outputs (gp, gn) have NMOS cascodes at vbnc and PMOS loads at vbp with cascodes at
vbpc, and they see only the gates of the second stage, so the load of the integrator no longer
sets the gain. The second stage is a common-source NMOS (mo1, mo2) with a PMOS load at vbp of
the same length as the unit mirror, and its output swings to within a saturation voltage of
either rail. Each side is compensated by a cap_cmim Miller capacitor from the output to gp in
series with an rppd nulling resistor, and no capacitor loads the output.

The common-mode loop senses the outputs with small capacitors refreshed by switched capacitors on
ph1 and ph2, and an error pair compares the sense node with vcm and steers the reference current
of the tail. The second stage inverts, so the sense node drives the pair side that the reference
drove in the single-stage cell. NMOS pseudo-resistors from the outputs to the sense node set its
DC level when the switches stand still, as in the AC benches. bias_gen is unchanged. It is a
constant-gm cell with an rppd resistor, two self-cascode branches for vbnc and vbpc, and a
start-up branch.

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

.. list-table:: Sizes of the second stage
   :header-rows: 1

   * - Device
     - ota1
     - ota2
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

The first stages keep their former sizes, including the 140 um input quarters and 20u/0.6u
mirrors of ota1 that set its offset. ota1 serves the first integrator and the master. Its
Miller capacitor is set by the master loop in slow mode, whose feedback factor is near 0.85. The
phase margin there depends on the nulling resistor in both directions (at tt, 2 um gave 56 deg
and 3 um 48 deg in slow mode with 2.4 pF), because the zero moves the crossover along a flat
part of the loop gain.

.. list-table:: Schematic results of the two-stage cells
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - ota1_ac dc_gain_db
     - 80.2 (a)
     - 74.4 (b)
     - not run
     - not run
   * - ota1_ac gain at 0.29 V differential
     - 80.1 (b)
     - 74.1 (b)
     - not run
     - not run
   * - ota1_ac swing_gain_db, 0.43 V differential
     - 79.8 (b)
     - 73.3 (b)
     - not run
     - not run
   * - ota1_ac ugbw_mhz
     - 269 (a)
     - 193 (b)
     - not run
     - not run
   * - ota1_ac fca_mhz
     - 106 (a)
     - 85 (b)
     - not run
     - not run
   * - ota1_ac phase_margin_deg
     - 88.7 (a)
     - 88.4 (b)
     - not run
     - not run
   * - ota2_ac phase_margin_deg, worse mode (slow)
     - 76.8 (a)
     - 79.3 (a)
     - 78.7 (a)
     - 71.8 (a)
   * - master_ac phase_margin_deg, worse mode (slow)
     - 69.4 (b)
     - 74.4 (b)
     - 75.1 (b)
     - 60.1 (b)
   * - startup bias_ratio, worse ramp
     - 1.01 (a)
     - 1.04 (a)
     - not run
     - not run
   * - startup cm_error_mv, worse ramp
     - 2.9 (a)
     - 3.7 (a)
     - not run
     - not run

(a) ``signoff sim`` of the bench at that corner on the committed cells. (b) The same deck, as
``signoff sim`` wrote it for tt, run in ngspice outside signoff with the kit's corner libraries,
temperature and supply of that corner, on the committed sizes. The ota1_ac ss_cold and ff_cold
columns and startup at ss_cold and ff_cold were not run on the final sizes. In the tt run of
ota1_ac the operating point at 0.43 V differential failed after the smaller swings, so signoff
gave that run no value. The bench now starts from the largest swing, as the run outside signoff
did, and that order has not been run through signoff yet. With the 1.5 pF Miller capacitors of the
first cut, ``signoff sim`` gave ota1_ac 82.7 dB, 292 MHz and 64.6 deg at ss_cold, and the deck
outside signoff gave 82.5 dB, 516 MHz and 59.9 deg at ff_cold.

The power of the two-stage cells was not measured. From the design currents, the second stage
adds 0.35 mW to the 0.59 mW of the first stage of ota1 at tt (about 0.94 mW) and 0.12 mW to
the 0.18 mW of ota2 (about 0.30 mW).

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
20 CPU-minutes a corner. The bench then steps the vcm pin of both OTAs by 10 mV and samples
their output common mode at the end of every period for 40 periods. Overshoot is taken
against the mean of the last six samples, and settling is the time after which every sample
stays within 10 % of the step.

Known limits
------------

ota2_ac and master_ac still measure the cells with stand-in loads. ota2_ac drives R2 from vcm
and loads ota2 with cap_cmim in place of cap_array_small and the summer, and master_ac uses
cap_cmim feedback capacitors in place of cap_array_master and a bench comparator pair in place
of master_rc. Both were left as they were for this change.

The input offset of the two-stage ota1 has not been measured. Its first stage keeps the pair and
mirror sizes that gave 0.82 mV sigma in the single-stage cell, and the second stage adds the
offset of mo1 and mo2 divided by the first-stage gain.

The pseudo-resistors conduct more as an output falls below vcm, up to 7 nA at 0.15 V below
at ff_cold, and the output switches sample a high output less well at ss. Both move the
output common mode with the differential swing. These figures and the transient rise of the
output common mode (10 to 11 mV at 0.5 V differential) come from the single-stage cell and
were not repeated.

The slew rate of the two-stage cell has not been measured.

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

Integrator loop margin of the first two-stage cut
   With 0.6 pF Miller capacitors, 1u/4u nulling resistors and a 24u/0.4u output device, the
   first integrator's loop crossed at 297 MHz with 12 deg of margin at tt, because the second
   pole sat near the crossover. A 48u/0.3u output device and 1.5 pF gave 63 deg at 195 MHz.

Nulling resistor too large in ota1
   With 1 pF and 1u/8u the loop gain flattened above the zero and crossed at 456 MHz with no
   margin. In ota1 the margin falls on both sides of 2.5 um, so the resistor is kept short.

Operating point at ff_cold
   The operating point of ota1_ac failed (NaN at every node) at ff_cold with the two-stage
   cell. The AC benches now nodeset the output-stage gates to 0.4 V.

Master slow-mode margin with the first integrator's compensation
   The 1.5 pF that suited the first integrator left the master loop in slow mode crossing at
   412 MHz with 32 deg at tt. 2.9 pF with 1u/2.5u nulling resistors gives 60 deg or more in
   both modes, at the cost of the first integrator's loop bandwidth (106 MHz at tt).

ota2 compensation from its old load capacitor
   A 0.22 pF Miller capacitor, the size of the old load, crossed at 263 MHz in fast mode and
   321 MHz in slow mode with -3 and 16 deg. 0.85 pF with a 1u/9u nulling resistor, whose zero
   lands on the second pole, gives over 70 deg.

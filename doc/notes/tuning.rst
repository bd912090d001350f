RC tuning
=========

The master replica (``spice/master.spice``) is an integrator made of ``master_rc``, ``ota1`` and
two ``cap_array_master``. ``master_rc`` holds R_m (three 10 kOhm rppd units a side, the same unit
as ``rin``), the window and clear switches, the threshold divider and the master comparator.
``tune_sar`` (``rtl/tune_sar.sv``) runs the search and drives the shared code bus.

Ports
-----

=================  ====================================================================
master_rc port     Function
=================  ====================================================================
vgp, vgn           virtual grounds of the master OTA, near ends of R_m
outp, outn         master OTA outputs, into the comparator
rst                array reset, to both ``cap_array_master``
vrefp, vrefn, vcm  references
clk                bench clock
m_reset, m_int     from ``tune_sar``, taken on the falling edge
m_cmp              from ``tune_sar``, comparator strobe
cmp                decision: 1 when the output rose by more than V_t
vbp                PMOS bias gate for the comparator preamplifier
vdd, vss           supply
=================  ====================================================================

``tune_sar`` has one input and one output vector, because vlnggen reorders named ports. d_cosim
lists the nodes of each MSB first: ``in = {cmp, ovr_code[3:0], ovr, mode, rst_n, clk}`` and
``out = {range, done, hold, m_cmp, m_int, m_reset, code[3:0]}``. mode and ovr each pass two
flops before use.

Trial timing
------------

Each bit takes four clock cycles. ``tune_sar`` changes its outputs just after the rising edge.
``master_rc`` takes m_reset and m_int on the falling edge, so every analog edge that matters comes
from the clock and none from the logic's delay.

=====  ========================================================================================
Cycle  Action
=====  ========================================================================================
1      m_reset and m_int are high. The arrays stay shorted until the falling edge, and the
       comparator keeps storing the output offset until the rising edge at the end of the cycle.
2      A rising-edge flop opens the window: R_m is at vrefp on the vgp side and at vrefn on the
       vgn side for exactly one period.
3      The far ends of R_m return to vcm and the OTA settles.
4      m_cmp strobes the comparator at the start of the cycle, and its SR latch holds cmp for
       ``tune_sar``, which takes it at the next rising edge. m_reset is high again, so the arrays
       are shorted from the falling edge in this cycle.
=====  ========================================================================================

The reset therefore lasts one full period, and the stored baseline includes the OTA's recovery
from the reset and the reset switches' charge injection. The window flop's output also gates the
reset and the storage, so the two falling-edge flops cannot race when m_reset falls.

Search
------

The search resolves the four bits MSB first, one trial each, and done rises 48 cycles after
rst_n. A result of 15 cannot be told from a master that is still too fast at code 15, so it
counts as a failed search. A result of 0 is legal when the RC product at code 6 is between
+25.6 % and +31.7 % of nominal, and ss_hot lies close below that range. The search therefore
runs one more trial at code 0 and finishes if the comparator still returns 1 there, so done
rises after 52 cycles. A failed search is repeated from the settling wait, up to four attempts
in all, and done then rises with range set.

=============================  =====  =====  ==========================
Search result                  code   range  done, cycles after rst_n
=============================  =====  =====  ==========================
1 to 14                        found  0      48
0, confirmed at code 0         0      0      52
0, too slow at code 0          0      1      208
15                             15     1      192
=============================  =====  =====  ==========================

The test case ``tests/cases/tune_sar_ends.sv`` runs these cases against a stand-in for the master
(``iverilog -g2012`` with ``rtl/tune_sar.sv``, then ``vvp``), and exits non-zero on a failure.

rc_tune's search deck runs one attempt's length (55 cycles after the release) and stops as soon
as done passes 95 % of vdd. The code bits and range ramp with done from the same clock edge, so
the last row holds them at their levels. The runs that ended at a fixed 55 cycles spent about
seven cycles after done, about an eighth of each search. A search that ends with range set still
runs again for all four attempts. The stop changes nothing before done, and ``signoff sim`` of
rc_tune at tt (both samples, at the 24-cycle wait of commit 9f413a2) gave exactly the figures of
the CI run of commit 6ce5254, which had the same wait and no stop (integration notes, CI time).

Comparator
----------

Each comparator input is a floating node fed by two 75 fF units from the output on that side and
one unit from a threshold plate. The threshold plates swap between the divider tap and vrefn when
the storage ends, so the input difference crosses zero when the output has risen by the tap
voltage V_t. The preamplifier (PMOS pair, 40 uA, 15 kOhm loads) has its drains shorted to its
gates during the storage, and a PMOS-input latch follows it. Its gain at the strobe is 2.7 to 3.0
(Master comparator offset), not the 9 that its small-signal sizing suggests.

Threshold divider
-----------------

The tap is (vrefp - vrefn)/3 less 1.22 %, set by the 2.6 um rppd segment above it. The master
loses charge against the slaves because the OTA's virtual grounds move by the integrated current
over gm and because the window switches add about 60 Ohm to R_m. The loss is taken from the
rc_tune records as the master's output rise at a trial against the rise that the slave's measured
RC product predicts at the same code. At the last trial of the search, over the four corners and
two samples, it is 0.3 to 2.1 % in fast mode and 1.0 to 1.8 % in slow mode, with a mean of 1.4 %
in both modes, so one trim serves both. The spread comes from the samples as much as from the
corners, and the trim lies 0.2 % below the mean. In some samples the master comparator also
decided wrongly with the output a few millivolts from the tap (see Comparator decisions near the
threshold). The trim must be measured again whenever ``ota1`` or R_m changes.

Resistors in pieces and a tap for each mode
-------------------------------------------

R_m, R1 and the DAC units were drawn in series pieces (loop notes) on branch loop4, and the
master's loss was measured again on them with ``benches/master_trials.py`` (commit b7e4987,
whose trial reading now sits in ``scribetune/trials.py`` with its tests). For each trial of an
rc_tune record it takes the master's output rise, from the rising edge that opens the window to
the strobe, against the rise that the slave's measured R1·C1 predicts on the master's array at
the trial's code, and prints the comparator's decision against the tap. The cells here keep
single resistors and one tap.

The loss below was measured on the resistors in pieces with the earlier single tap, 1.22 % below
(vrefp - vrefn)/3, by ``signoff sim signoff/scribetune.toml rc_tune --corner
tt,ss_hot,ss_cold,ff_cold -j 3`` at commit 2d0ed9d. The ff_cold runs were stopped before their
searches ended, to leave the machine to the runs on the new taps, so the taps rest on tt, ss_hot
and ss_cold, and ff_cold's loss comes from the runs on the new taps (below).

=============  ======================  ======================  ===========================
Run            Fast: code, loss (%)    Slow: code, loss (%)    Tuned error, fast and slow
=============  ======================  ======================  ===========================
tt, s1         5, +1.88                7, +1.47                -2.74 and +0.18 %
tt, s2         7, +1.05                7, +0.68                +0.89 and +3.87 %
ss_hot, s1     1, +1.01                1, +1.71                +2.29 and +0.30 %
ss_hot, s2     1, +0.67                1, +0.96                +1.92 and +0.23 %
ss_cold, s1    1, -0.95                3, +1.22                +0.90 and +2.28 %
ss_cold, s2    3, -2.04                3, +0.50                +5.75 and +2.29 %
mean           +0.27                   +1.09
=============  ======================  ======================  ===========================

The code is that of the last trial. The fast-mode loss is +0.7 to +1.9 % at tt and ss_hot but
-1.0 and -2.0 % at ss_cold, where the single instances gave -0.45 and -0.54 % (the records of the
CI run of commit 02c5d81, read the same way). The slow-mode loss stays between +0.5 and +1.7 %.
The two means differ by more than a tap's setting error, so the branch gave each mode its own
tap. With the single tap, fast mode at ss_cold, sample 2, ended on code 2 at +5.75 %, outside the 5 % limit,
after a wrong decision at code 2 (below and design failures).

The figures below are from ``signoff sim signoff/scribetune.toml rc_tune --corner
tt,ss_hot,ss_cold,ff_cold -j 3 --out build/signoff/rc_tune_trim`` on the circuit of commit 5b159a9,
and the loss is read from the same records by ``master_trials.py``. The mismatch draws follow the
instance list, so a sample of this run is not the draw of the same number in the run above.

=============  ==========================  ==========================  =======================
Run            Fast: code, R1·C1 error     Slow: code, R1·C1 error     Last-trial loss (%),
                                                                       fast and slow
=============  ==========================  ==========================  =======================
tt, s1         6, +0.97 %                  7, +3.88 %                  +0.97 and +0.83
tt, s2         5, -2.79 %                  6, +0.16 %                  +1.32 and +0.87
ss_hot, s1     1, +2.29 %                  1, +0.30 %                  +0.17 and +1.00
ss_hot, s2     0, -2.60 %                  1, +0.23 %                  +0.87 and +1.11
ss_cold, s1    2, +5.42 %                  2, +2.28 %                  -1.95 and +0.58
ss_cold, s2    1, +1.29 %                  2, +2.29 %                  -1.63 and +0.75
ff_cold, s1    13, +2.43 %                 13, +1.82 %                 +0.90 and +0.71
ff_cold, s2    12, -0.64 %                 12, -1.17 %                 +1.07 and +0.75
=============  ==========================  ==========================  =======================

``rc_tuned_slow`` is met at every corner and sample (worst +3.88 %, tt, sample 1).
``rc_tuned_fast`` is not met: fast mode at ss_cold, sample 1, ended on code 2 at +5.42 %. The
comparator returned 1 at the code-2 trial with the rise 2.68 mV below the fast tap, and the
search would otherwise have ended on code 1, about +0.9 %. The 3 % stretch is missed in both
modes (+5.42 % and +3.88 %), and in each case a wrong decision added the code. At the nominal code
the RC product is -19.1 to +25.4 %.

ff_cold's loss, not used for the taps, is +0.90 and +1.07 % in fast mode and +0.71 and +0.75 %
in slow mode. Over the eight runs the fast-mode mean is +0.22 %, 0.05 % below the fast tap. The
slow-mode loss is +0.58 to +1.11 % (+0.50 to +1.71 % in the run above), with a mean of +0.83 %,
0.26 % below the slow tap. One tap for fast mode leaves ss_cold about 2 % below its own loss, so
its errors sit in the upper half of the code step (+1.3 to +5.4 %), where a wrong decision
reaches past the limit.

On that branch the divider had one tap for each mode, 0.27 % (fast) and 1.09 % (slow) below
(vrefp - vrefn)/3, picked by an NMOS switch on the decoder's fixed-unit line of the mode (commit
5b159a9). ``rc_tuned_fast`` failed there, so the pieces and the second tap were not taken. The
loss that the fast mode shows at ss_cold on the pieces must be understood first, and the
comparator's own offset (below) must be held by its storage, since a wrong decision costs a code
wherever the tap sits.

Comparator decisions near the threshold
---------------------------------------

The master comparator sometimes decides against the tap with the output a few millivolts from it,
and the search then ends one code away. On the taps of each mode (commit 5b159a9) this happened
at ss_cold, sample 1, in fast mode (1 with the rise 2.68 mV below the tap, +5.42 %), at tt, sample 1, in
slow mode (1 at 4.57 mV below, +3.88 %) and at ff_cold, sample 1, in fast mode (1 at 4.09 mV
below, +2.43 %). The run on the single tap had three such decisions, up to 3.79 mV from the tap.

``master_trials.py`` prints, for each run and mode, the interval in which the comparator's own
threshold must lie to give every decision of the search. In all 14 runs the intervals of the two
modes overlap, so one threshold for the run fits every decision. It lies between -7.4 and
-4.1 mV from the tap at ff_cold, sample 1, and between +0.1 and +3.6 mV at ff_cold, sample 2. The
cause is not traced. An offset that is fixed within a run, changes between mismatch samples and
is shared by both modes points to the latch, whose own offset the storage does not hold, as in
the quantizer's comparator. ``master_comparator_offset`` (below) measures it. The tap voltage that
``master_trials.py`` uses is the divider's at the corner without mismatch, which leaves out a few
tenths of a millivolt.

Master comparator offset
------------------------

``master_comparator_offset`` measures the master comparator's threshold against the divider tap.
``master_rc`` is placed alone with ``bias_gen``, and its clock and control inputs are driven as
``tune_sar`` drives them in fast mode (Trial timing): 150 ns with m_reset high and m_int low, then
eight trials of four cycles at 80 MHz. The master OTA is replaced by two controlled sources about
vcm, and its virtual grounds are held at vcm. The sources hold the outputs at vcm during the
storage, ramp the differential output over the window to a set rise, hold it through the strobe
and return to vcm when the arrays would be shorted again. The storage phase, the threshold plates,
the divider tap and the latch are therefore the cell's own.

Each of three runs places its eight trials evenly inside the bracket, in an order that alternates
between its halves as a search does, and narrows the bracket to the gap between the highest rise
decided 0 and the lowest decided 1. The first bracket is the trimmed tap plus or minus 20 mV, and
the last is 0.055 mV wide. The threshold is the middle of the last bracket less the tap
(vth - vrefn just ahead of the strobe), so a positive threshold needs more rise than the tap.
``crossed`` counts the runs in which a rise was decided 0 above another that was decided 1, and
``bracket_mv`` is then negative.

The bench also splits the threshold between the latch and the stages ahead of it. The latch input
(dp - dn) is read 0.2 ns before the strobe, and its value at the switching rise is the latch's own
offset. Divided by the gain from the output rise to the latch input, fitted over the first run, it
gives the latch's share of the threshold. The rest, the front share, is what the storage leaves of
the preamplifier offset together with the storage switches' charge injection and the coupling
capacitors' mismatch. The gain from the comparator input (xp - xn) to the latch input is printed as
well.

=======  =======  ======  ==========  ============  ===========  ===========
Run      Corner   Sample  Threshold   Latch offset  Latch share  Front share
                          (mV)        (mV)          (mV)         (mV)
=======  =======  ======  ==========  ============  ===========  ===========
A        tt       none    +0.67       +0.54         -0.35        +1.02
B        tt       1       +1.92       -2.16         +1.36        +0.57
B        tt       2       +3.84       -3.96         +2.58        +1.26
B        tt       3       -3.54       +5.71         -3.76        +0.22
B        tt       4       +1.31       +0.24         -0.16        +1.47
B        tt       5       +15.90      -22.37        +14.76       +1.14
C        ss_cold  1       +4.77       -5.48         +3.56        +1.21
C        ss_cold  2       +1.08       +1.39         -0.94        +2.02
C        ff_cold  1       +0.49       -0.62         +0.39        +0.10
C        ff_cold  2       +4.60       -5.26         +3.44        +1.16
=======  =======  ======  ==========  ============  ===========  ===========

Every run is of commit fcebf90. Run A is ``signoff sim signoff/scribetune.toml
master_comparator_offset --corner tt --samples 0``, run B is the same with ``--samples 5 -j 3``
and run C is the same with ``--corner ss_cold,ff_cold --samples 2 -j 3``. A run at tt takes about
2.3 minutes of CPU.

The gain from the output rise to the latch input is -1.48 to -1.59 over the three corners, and the
preamplifier's own gain at the strobe is -2.69 to -3.02, not the 9 given under Comparator. A latch offset therefore
reaches the output divided by about 1.5, where a gain of 9 behind the 2:1 coupling would divide it
by about 6. Over the five samples at tt the latch share spreads from -3.8 to +14.8 mV (7.0 mV, one
sigma) and the front share from +0.2 to +1.5 mV (0.5 mV), so the latch offset sets most of each
sample's threshold. The front share carries a systematic part of about +1 mV, which is also
in the run without mismatch. Sample 5 needs 15.9 mV more than the tap, which is 6 % of the tap,
more than the thresholds fitted to 14 rc_tune records on the resistors in pieces showed (-7.4 to
+3.6 mV, above). Those records draw their mismatch over the whole search deck, so their sample
numbers do not match these.

Sample 1 gave crossed decisions at all three corners, with a 0 up to 0.38 mV (tt and ff_cold) above
a 1. The deck that run B wrote for sample 1 at tt was run again in ngspice with the trials printed.
It was monotonic in the first two runs, and in the last, whose eight rises lie within 0.38 mV, the
decisions went 1, 0, 1, 0, 0, 1, 0, 1 in trial order, with no order in the rise. The same deck with
one run and all eight rises at 264.89 mV, the middle of the crossed bracket, decided 1, 0, 1, 0, 1,
0, 1, 0 while the latch input stayed at -1.993 mV from the second trial on. Near its threshold this
comparator therefore decides against its previous decision, and the memory lies in the latch or the
SR latch behind it, not in the preamplifier or the storage. The band is at least 0.38 mV wide at the
output in sample 1, and its width is not yet measured. The threshold of sample 1 is the middle of
the crossed bracket. Every run of the other samples was monotonic, which suggests a narrower band
there, but that is not shown.

The bench does not show the following:

* Slow mode. ``master_rc`` has no mode input, but the storage and the settling last four times as
  long.
* The master OTA. The sources are ideal, so the OTA's recovery from the reset during the storage,
  its output impedance and the latch's kickback onto the outputs are left out.
* A threshold fitted to rc_tune decisions of the same sample. The split is a linear reading of
  two nodes at one instant, not a run with either stage's mismatch removed, which the kit's single
  mismatch switch does not allow.

Codes
-----

Every capacitor is a 46.3 fF unit (5.5 um square). ``cap_array`` holds 21 + code units in fast
mode and four times as many in slow mode, so code 6 (27 units, 1.249 pF) is nominal and the span
is 0.778 to 1.333 of nominal. ``cap_array_master`` has 20.5 fixed units and 61.5 slow fixed units,
so it is half a step below ``cap_array`` at every code in both modes. ``cap_array_small`` is the
same array with 9.25 fF units.

Time constant seen by the loop
------------------------------

The tuning rows judge R1·C1 across R1 on an unloaded slave, which is what the code sets. int1
also loses charge through its own virtual grounds, so the loop sees a longer time constant than
R1·C1. rc_tune therefore runs a third slave at the code found, loaded like int1, and takes its time
constant from the input step (inp - inn) to the output slope over the same window. The loads are:

* seven ``dac_unit`` resistors a side from vcm to each virtual ground, without their switches
  (a few hundred ohms against 70 kOhm), so that they draw no current
* ``rin2`` from each output into vcm
* the quantizer on x1 (``spice/quantizer.spice``, clocked by ``clkgen``), with x2 at vcm and the
  direct path held at code 4

The error of that time constant from the clock period is printed as ``loop_tau_error_fast_pct``
and ``loop_tau_error_slow_pct``.

=========  ======  ====  ==================  ==================
Run        Mode    Code  R1·C1 error (%)     Loop error (%)
=========  ======  ====  ==================  ==================
tt, s1     fast    6     +0.95               +14.72
tt, s2     fast    6     +0.84               +12.73
tt, s1     slow    6     +0.14               +6.83
tt, s2     slow    6     +0.08               +5.28
ss_hot     fast    1     +2.31               +21.54
ss_hot     slow    1     +0.35               +9.19
=========  ======  ====  ==================  ==================

The tt rows are from ``signoff sim signoff/scribetune.toml rc_tune --corner tt`` with its two
samples, on the summer's earlier m = 9, 17 and 35 weight symbols. The ss_hot rows are from
``signoff sim signoff/scribetune.toml rc_tune --corner ss_hot --samples 0`` (no mismatch), on the
summer with separate weight units. The loop sees 11.9 to 13.8 % more than R1·C1 in fast mode at tt
and 19.2 % more at ss_hot, and 5.2 to 6.7 % (tt) and 8.8 % (ss_hot) more in slow mode. The
unloaded slave, read from the 0.16 V source step instead of across R1, gives +7.2 and +8.2 % in
fast mode and +3.5 and +4.3 % in slow mode at tt, so the virtual-ground error of ota1 alone is a
little over half of the difference and the loads make the rest. One code cannot remove a
difference between the modes, so the loop coefficients must take int1's effective time constant
in each mode.

Design failures
---------------

Reset glitch at the window start
   The first cut reset the arrays while m_reset and clk were both high. m_reset falls a bridge
   delay after the rising edge that opens the window, so the arrays were shorted and the offset
   was stored again for the first 60 ps of the window, and the search ended one code high. The
   reset is now timed by flops on the falling edge.

Offset storage too slow
   With 20 uA and a 4 x 1 um pair the preamplifier's storage loop had a time constant of 1.4 ns
   against the 6 ns half cycle, and left 2 mV on the comparator inputs. The decision at code 6 came
   out wrong with the output 1.7 % above threshold. The preamplifier now runs at 40 uA with an
   8 x 0.5 um pair.

Storage before the OTA had settled
   At ss_cold ``ota1`` had not recovered from a half-cycle reset, and its output still moved by
   15 mV after the storage ended. The storage loop, still tracking, left about 6 mV on the
   comparator inputs, and the comparator returned 0 in every trial. The reset now lasts a full
   period, the storage runs until the rising edge that opens the window, and the storage
   switches are 2 um wide.

Floating far end
   With the far ends of R_m left floating after the window, the charge on their switch junctions
   (about 100 fF on the vrefp side) flows into the integrator, which is C_far·R_m/T, or about
   20 % in fast mode. Releasing a clear switch before the window instead left the far nodes
   0.2 V low from its charge injection, and they drained into the virtual grounds until the
   window. The far ends are now held at vcm except during the window. The clear turns on a stage
   or two before the window switches open, and turns off as the vrefn switch turns on. The OTA
   offset then drives R_m from the window's end to the strobe, which costs 0.125 % of V_th for
   each mV of offset.

Off branches turning on
   A branch whose switch is off leaves its switch node floating. From a bad starting point these
   nodes settled below ground in one array, so their switches conducted and the output drifted by
   15 mV a cycle. Every switch node now has a minimum NMOS tie to top that conducts while the
   branch is off, so the node stays within the output swing and its switch stays off.

Operating point at ss_cold
   The operating point of the search deck did not converge at ss_cold, even as a transient
   operating point. The rc_tune decks ramp vdd from zero in 5 ns and start with uic.

Trim set for an old loss
   The tap was lowered by 2.15 %, the mean of a loss of 2.7 % in fast mode and 1.6 % in slow mode
   taken against the ideal R_m and C at tt. Against the slaves, which is what the search must
   match, the rc_tune records showed a loss of about 1.1 % in both modes at every corner, so the
   tuned errors sat about 1 % high and the search took the upper code wherever the target lay
   near a code edge (code 2 at ss_cold, +4.35 % in fast mode). The trim is now 1.22 %, one
   value for both modes, because the loss does not differ by mode.

   In the sign-off run of commit 874f48f the fast-mode tuned errors were still all positive,
   +0.5 to +4.1 % (code 2 at ss_cold in sample 1), and about 1.4 % above the slow-mode errors at
   the same code (-2.2 to +2.3 %). Both rows are met, but the fast mode still sits high at the
   slaves, so the difference between the modes is not yet explained.

Legal code 0 taken as a failure
   The search treated a result of 0 like a result of 15 and retried it, although code 0 is the
   right code for RC products from +25.6 % to +31.7 % at code 6. Such a search took 192 cycles
   and ended with range set, and a whole-modulator DC run at ss_hot that found 0 ran out of
   record. A result of 0 is now confirmed by one more trial at code 0.

One tap on the resistors in pieces
   With R_m, R1 and the DAC units drawn in pieces (commit 2d0ed9d) and the tap left 1.22 % low for
   both modes, fast mode at ss_cold, sample 2, ended on code 2 at +5.75 %. The pieces had moved the
   fast-mode loss at ss_cold from about -0.5 % to -1.0 and -2.0 %, so the tap sat about 2.7 % too
   low there, and a wrong decision at code 2, 0.72 mV below the tap, added the code. A tap for
   each mode at its mean loss (commit 5b159a9) still failed at ss_cold, sample 1 (+5.42 %), after
   a wrong decision 2.68 mV below the tap. The cells went back to single resistors and one tap.

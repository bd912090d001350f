Quantizer, clock generator and DAC unit
=======================================

The quantizer is a passive switched-capacitor summer, an rppd threshold ladder and seven
comparators (``spice/quantizer.spice``). The summer tracks its inputs while the clock is low and
holds the weighted sum while it is high. Every comparator compares the held sum against a pair of
ladder taps, and its SR latch keeps the decision until the next strobe. The code is retimed on the
falling clock edge by the latch in each ``dac_unit`` (``spice/dac.spice``), which switches the
unit's two 70 kOhm resistors and also drives the direct path in the summer.

Summer
------

Each side has one capacitor per input, sampled at its bottom plate. The summing node is held at
vcm by an NMOS switch that opens on ``bp`` at the rising edge, ahead of the input transmission
gates on ``ph2``. During ``ph1`` the input plates return to vcm and the sum appears on ``yp`` and
``yn``. The side connected to ``yp`` samples the negative inputs, so the sum is not inverted.

The weights are counts of one 4.1 fF cmim unit (1.6 um square):

============  ======  =====  =============================
Term          Weight  Units  Capacitance per side
============  ======  =====  =============================
u             1.03    9      37 fF
x1            1.94    17     70 fF
x2            4.00    35     143 fF
v[n-1]        0.80    7 x 1  seven separate 4.1 fF units
============  ======  =====  =============================

The direct-path units are driven by NOR gates that run from vrefp and vrefn. While tracking, a
unit on the ``yp`` side sits at vrefp when its bit is set and a unit on the ``yn`` side when its
bit is clear. Every other unit, and every unit during hold, sits at vrefn. Its hold transition is made on
``dh``, after the signal plates have reached vcm, because the NOR gates switch early on the
``ph1`` edge while the NMOS hold switches at vcm close only near its top. The hold phase steps
each side down by a fixed amount, so the output common mode is about 0.347 V rather than vcm.

Measured in ``quantizer_dc``:

==========================================  ======  =======  =======  =======
Figure                                      tt      ss_cold  ss_hot   ff_cold
==========================================  ======  =======  =======  =======
gain from y to the comparator, at strobe    0.0906  0.0923   0.0937   0.0875
output common mode (V)                      0.347   0.351    0.351    0.343
charge drawn per cycle, u (fF)              38      35       38       36
charge drawn per cycle, x1 (fF)             73      69       74       70
charge drawn per cycle, x2 (fF)             149     144      152      143
==========================================  ======  =======  =======  =======

The gain at the strobe includes the pull of the seven preamplifiers on the floating summer
outputs through the gate-drain capacitance of their signal pairs. Since the offset storage the
preamplifiers swing earlier, and the figure fell by 1.5 to 3 % against the reset preamplifier.

Ladder and comparator
---------------------

The ladder draws 50 uA from the references. Its seven taps are 10.6 mV apart and centred on
0.348 V, the summer's output common mode, so comparator j trips at (2j - 6)/7 FS for a summer
gain of 0.0928. Each tap has 54 fF to vss against kickback.

The comparator draws 30 uA through three unit mirrors. The first preamplifier stage has two PMOS
pairs, one on the summer and one on a pair of threshold lines, into one pair of 40 kOhm loads, and
the second stage is one pair into 60 kOhm, for a gain of about 12. The second stage drives the
latch through two 9 fF cmim capacitors, whose latch side is held at vcm while ``ph2`` is high. The
latch has two stages: a PMOS pair that integrates onto nodes reset low, and cross-coupled inverters
held high by those nodes until they rise. A NOR SR latch, behind equal inverters, keeps the
decision through the reset phase and drives ``d`` directly.

The offset of both preamplifier stages is stored on the coupling capacitors while the summer
tracks. Both summer outputs are then at vcm, and both threshold lines of every comparator are at
the centre tap, so the preamplifier sees no input and the stored voltage is its own offset times
its gain. Comparator j switches line ``s_j`` to its own tap while ``ph1`` is high and to ``t3``
while ``ph2`` is high, and its threshold pair reads ``s_j`` and ``s_(6-j)``. The threshold and the
sum therefore both appear after the storage ends on the falling edge of ``ph2``. Once the latch
has decided, ``s`` or ``r`` shorts the first-stage outputs until the strobe ends, so the track
phase starts near balance.

=====================  =======================  ===============================================
Comparator port        Connection               Function
=====================  =======================  ===============================================
yp, yn                 summer outputs           signal pair
tp                     ``t_j``                  own tap, switched onto ``sp``
tc                     ``t3``                   centre tap, on both lines while tracking
sp                     ``s_j``                  own threshold line, driven by this comparator
sn                     ``s_(6-j)``              other threshold line
ph1, ph2               clock generator          line switches, offset storage
vcm                    reference                latch input bias during storage
stbb, stbd             clock generator          latch tails
vbp                    bias                     unit mirror gate
d                      ``dac_unit``             decision
=====================  =======================  ===============================================

Comparator offset
-----------------

``comparator_offset`` measures the offset of each comparator as the quantizer uses it: the
summer, the ladder and the seven comparators of ``spice/quantizer.spice``, clocked by ``clkgen``
at 80 MHz and biased by ``bias_gen``. u, x1 and x2 carry one differential level, and the direct
path is held at code 4 so that no decision moves the summer output. Each of four runs tests every
comparator once, in its own cycle, and halves its bracket, which starts at the threshold plus or
minus 12 mV. The offset of comparator k is referred to its input, the summer output yp - yn at
the strobe: it is the output at which the comparator switches, halfway between its highest low
and lowest high decision, less the ladder threshold t_k - t_(6-k). A positive offset means that
the comparator needs more than its threshold. The bench stops with an error when a comparator
gives no low or no high decision inside the bracket. The DAC units are left off, since they load
only ``d``.

Offsets in mV at tt, from ``signoff sim signoff/scribetune.toml comparator_offset --corner tt
--samples 5``:

======  =====  =====  =====  =====  =====  =====  =====  =====
Sample  k = 0  k = 1  k = 2  k = 3  k = 4  k = 5  k = 6  Max
======  =====  =====  =====  =====  =====  =====  =====  =====
1        +7.7   -1.7   +3.3   +1.8   -2.3   -2.5   -5.0    7.7
2        +5.0   +3.9   -2.7   -0.7   +0.2   -5.8   -5.0    5.8
3        +7.8   +3.9   +3.0   -0.9   -2.2   -2.6   -1.9    7.8
4        +4.9   +3.9   +2.9   -0.9   -4.8   -2.7   -5.1    5.1
5        -0.9   +1.0   +3.0   -5.9   -7.5   -8.7   -5.1    8.7
======  =====  =====  =====  =====  =====  =====  =====  =====

The offsets have a systematic part, from a mean of +4.9 mV for comparator 0 to -4.4 mV for
comparator 6, so the outer comparators switch 5 to 10 % inside their ladder thresholds. Its cause
is not yet traced. Comparator k is tested in the cycle that starts (k + 2) periods after the
first clock edge, 27 to 102 ns into the run, so a bias from ``bias_gen`` that is still settling
(see Switch bench bias below) would look the same as a compressed threshold. A run that tests
the comparators in the reverse order tells the two apart. About the mean of each comparator the
spread is 2.7 mV (one sigma), and over all 35 offsets it is 4.3 mV.
The first run sets every level for a summer gain of 0.34 from the inputs to yp - yn, but the
run measured 0.62, so the outer comparators' first tests fell outside their brackets and the
final brackets were up to 4.0 mV wide. Each offset is known only to half that, and the
initial levels should be set for 0.62.

Clock phases
------------

Delays are measured by ``quantizer_dc`` from the 50 % point of ``clk``. The strobe ends as ``clk``
falls, because the last stage of the strobe chain is a NAND with the buffered clock. ``stbb`` and
``stbd`` follow ``stb`` through one and two inverters and are not measured by a kept bench.

======  ===============================  ===========  ===========  ===========  ===========
Output  Function                         tt, rise     tt, fall     ss_cold,     ss_cold,
                                         of clk (ns)  of clk (ns)  rise (ns)    fall (ns)
======  ===============================  ===========  ===========  ===========  ===========
bp      summer bottom plate (early ph2)  0.14 fall    0.14 rise    0.21 fall    0.21 rise
ph2     track, high while clk is low     0.39 fall    0.54 rise    0.59 fall    0.84 rise
ph1     hold, high while clk is high     0.57 rise    0.36 fall    0.88 rise    0.55 fall
dh      direct-path hold                 0.73 rise    0.71 fall    1.10 rise    1.01 fall
stb     latch strobe                     1.88 rise    0.21 fall    2.24 rise    0.31 fall
ckr     retiming clock (buffered clk)                 0.19 fall                 0.28 fall
======  ===============================  ===========  ===========  ===========  ===========

The threshold lines switch on ``ph1``, so the comparator has the 1.31 ns (tt) to 1.36 ns
(ss_cold) from the rise of ``ph1`` to the strobe for the lines and the preamplifier to settle.
clkgen drives ``stbb`` and ``stbd`` once for all seven comparators, each through an inverter seven
times the size that every comparator used to carry, so that ``stb`` sees the same load as before.
The retiming clock passes a weak middle stage that sets the loop delay, and ``ckrb`` follows it
through one shared inverter.

DAC unit
--------

When ``q`` is high, ``outp`` is switched to vrefp and ``outn`` to vrefn, so 5.7 uA flows into
``outp``. The code is retimed by one clocked inverter that is open while ``ckr`` is low, with a
weak keeper (0.2/0.5 um) that it does not have to fight. The comparators' SR latches change only
after the strobe, 1.6 ns (ff_cold) to 2.7 ns (ss_cold) after the rising edge, and the latch has
closed 1.4 ns and 2.4 ns before that, so it acts as a falling-edge flop. The switch resistance at
ss_cold is 264 Ohm (PMOS) and 186 Ohm (NMOS).

With the unit resistor as one rppd instance, the current into ``outp`` reaches its 50 % point
0.57 ns after the falling clock edge at tt and 0.88 ns at ss_cold (table below, from a separate
deck; ``dac_mismatch`` printed 0.57 ns at tt). The kit's rppd model puts the body capacitance at
the two ends of an instance, so one instance leaves out the distributed delay of the unit. The
unit is therefore drawn as four series pieces, and on them ``dac_mismatch`` gave 1.17 ns at tt
(``signoff sim`` at commit d1d9c5d, whose pieces are those of the present cell).

=============  =========  =========  =========
Edge (ps)      tt         ss_cold    ff_cold
=============  =========  =========  =========
outp on        571        883        402
outp off       527        842        353
outn on        479        754        324
outn off       526        821        369
=============  =========  =========  =========

Design notes
------------

Preamplifier memory
   The summing node is at vcm while tracking, so at the start of every hold phase the
   preamplifier output stood at the full threshold step of the track phase. At ff_cold the strobe
   came before the output had crossed over, and a 1 mV input was resolved wrongly. The outputs were
   then shorted until the hold phase had settled. With the offset storage the threshold lines sit
   at the centre tap while tracking, so the track phase no longer leaves a threshold step behind.

Reset switch kickback
   A 1 um reset switch left 2.5 mV across the outputs at ff_cold, because the threshold pair
   drives unequal currents into the loads. A 4 um switch cured that but, on release, pushed the
   outputs down by 250 mV, which reached the ladder taps through the gate-drain capacitance of the
   threshold pairs as a 120 mV step. The switch became 2 um with an equal PMOS driven the other way
   to cancel the release charge, and every tap got 54 fF to vss. The offset storage has since
   removed this switch, and the taps keep their capacitors against the line switching.

Latch headroom
   A PMOS-input StrongARM latch stacks four devices. At ss_cold the outputs climbed together for
   over 1 ns before regenerating, and kickback in that time reversed 0.4 mV decisions. The
   two-stage latch has at most two devices in series.

Latch repeating its last decision
   In the first two-stage version the second stage started together with the first, and the SR
   latch loaded ``x1`` and ``x2`` differently according to the stored state, so the latch took the
   previous decision again. The second-stage tail now starts one gate later, and ``x1`` and ``x2``
   drive the SR latch through equal inverters.

Common-mode difference between the pairs
   With the ladder centred on 0.4 V and the summer output near 0.35 V, the two preamplifier pairs
   ran at different currents at ss_cold because the tails are near the edge of saturation. The
   difference in gm appears as an error proportional to the threshold. The ladder is centred on the
   summer's output common mode.

Comparator offset
   With one preamplifier stage (gain 2.7) and a strongly driven latch, three mismatch samples of
   ``quantizer_dc`` gave 4 to 19 wrong codes, and still 3 to 17 after the first stage of the latch
   was given a weak tail. The latch offset, referred through the low gain of the preamplifier,
   dominated. A second preamplifier stage brought the samples to 0, 0 and 3 wrong codes. The rest is the offset
   of the first preamplifier stage, whose four 4 x 0.3 um devices give about 4 mV (one sigma)
   against a step of 21 mV between thresholds. That offset is now stored on the latch coupling
   capacitors while the summer tracks, and what remains is the latch offset divided by the
   preamplifier gain. A separate deck, not kept in the project, sweeps the input of three
   middle-threshold comparators in 0.5 mV steps behind an emulated summer output at tt. Over five
   mismatch seeds it gives 2.3 mV (one sigma, 15 comparators), where the previous comparator gave
   at least 5.3 mV (one of its 15 fell outside the 14 mV sweep). With the input at zero the latch inputs stay within 0.6 mV of balance at the strobe, so
   the storage works. In one seed the three latches needed 9 to 16 mV, and the gain from the summer to the
   latch inputs at the strobe is only about 4.5, because the coupling capacitors divide by about
   0.6 and the preamplifier has not settled. Doubling the capacitors gained about 0.5 mV.

Weight capacitors drawn as m-unit symbols
   The u, x1 and x2 weights were one cmim symbol each with m = 9, 17 and 35. The kit draws cmim
   mismatch once an instance from its own area, so the copies shared one draw and their mismatch
   came out sqrt(m) times too large. Every unit is now its own m = 1 instance, with the same unit
   and nets. ``quantizer_dc`` gives the same figures as before at tt (16 codes, 0 wrong, summer gain
   0.0906, charge drawn within 0.05 %) and at ss_cold (16 codes, 0 wrong, summer gain 0.0923, latch
   decision 3.05 ns), from ``signoff sim signoff/scribetune.toml quantizer_dc --corner tt,ss_cold``.

Summing node residue at ss_cold
   A 2 um bottom-plate switch left 5 % of the previous sum on the summing node at the end of the
   track phase at ss_cold, which shifted the next decision. The switch is 6 um.

Hold transition glitch
   The direct-path plates used to move on ``ph1`` itself. At ss_cold they switched about 0.2 ns
   before the signal plates, the differential sum swung 90 mV the wrong way, and the slower second
   preamplifier stage still held that swing at the strobe. The plates now move on ``dh``, taken from
   ``ph1`` through a short delay. The preamplifier used to be held until ``pe`` as well. Since the
   offset storage it runs from the end of ``ph2``, and the remaining glitch settles before the
   strobe.

Offset storage settling at ss_cold
   The first cut of the offset storage had no reset at all. At ss_cold the first stage settled
   with a time constant of about 1.5 ns, mostly the gate and Miller capacitance of the 4 x 0.3 um
   second-stage pair, and at the end of the track phase the second-stage output still carried
   50 to 100 mV of the previous decision. That is several millivolts at the input, and
   ``quantizer_dc`` gave 9 wrong codes at ss_cold. Shorting the first-stage outputs by ``s`` or
   ``r`` once the latch has decided still left 6, because the stage stayed slow. The second-stage
   pair is now 2 x 0.13 um, since its offset is stored as well, and ss_cold gives none. The two
   shorting switches took the place of the output inverter, and the SR latch drives ``d``.

Threshold line settling
   With 0.5 um switches a threshold line still lacked 5 mV of its tap at the strobe at ss_cold,
   which moved the outer thresholds by a quarter of a step. The switch onto the own tap is 1.5 um.
   The switch onto the centre tap has the whole track phase and stays at 0.5 um.

Switch bench bias
   The first comparator part of ``switches`` took ``vbp`` from bias_gen, which at ss_cold was
   still settling at 60 ns. The first-stage outputs drifted by 10 mV while the test currents were
   applied, and the short across them came out at 138 kOhm and at a negative value in the two
   cells. The comparators are now biased from one 10 uA diode through a buffer, and the short
   measures 9.5 kOhm.

Operating point
   The operating point of the quantizer with the clock generator does not converge at ss_cold,
   where seven SR latches and the non-overlap latch share one solution. The benches ramp vdd, vrefp
   and vcm from zero over 1 ns instead.

Simulation time
   With a 10 ps print step, ngspice also limits the largest time step to 10 ps, and the quantizer
   bench took 22 s a cycle. A 200 ps maximum step halves that. Note also that ``<`` and ``>`` in a
   control section are redirections, so comparisons are written ``lt`` and ``gt``.

Retiming latch keeper
   The first retiming latch had a 0.5 um keeper, which the clocked inverter had to overpower, and
   at ss_cold the off edge of the DAC current came out about 150 ps late. The keeper is now
   0.2/0.5 um and has no clock, and every DAC edge is within 35 ps of the flop it replaced.

Shared strobe lines
   With 5 fF of wire estimate on ``stb``, the shared ``stbb`` fell 26 ps early at ss_cold. The
   strobe keeps the 10 fF it had when every comparator inverted it, and each shared line carries
   its own 10 fF.

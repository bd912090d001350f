Loop design
===========

The loop filter is L(s) = a/(sT) + b/(sT)^2 + c, designed by impulse invariance for the NTF
(1 - z^-1)^2 with an NRZ DAC pulse delayed by a design delay d (in periods): a = 1.5 + d, b = 1
and c = 2 - a(1 - d) - (1 - d)^2/2. The summer weights are c1 = a/k1 on x1, c2 = b/(k1 k2) on x2
and c on the direct path, with k2 = 0.25. ``make loop`` (``scribetune/loop.py``) prints, for each
mode, the figures of the summer's present weights (d = 0.46, k1 = 1, one set for both modes) and
of the mode's own design, at both ends of the mode's delay range.

The time-stepped loop in the script carries three departures from the ideal loop:

* the DAC delay, a fraction of the period at which the DAC level changes,
* int1's effective k1, lower than the tuned R1·C1 gives, because ota1 adds about G/w_u to C1
  (G = 2/R1 at the virtual ground), and
* the distributed delay of R2, taken as a pure delay of x1 into int2 (``r2_delay_ns`` of
  ``loop_delay``, below).

int1's effective k1 comes from rc_tune's slave loaded like int1 (``--tau-error-fast``,
``--tau-error-slow``, in %), or else from the unity-gain bandwidth (``--ugbw-mhz``) as
1 - 2 k1/(w_u T). A mode's own design is the design delay, on a grid of 0.02 T, that keeps a
stable amplitude of at least 0.65 FS at both ends of its range and has the higher SQNR at 0.5 FS
at its worse end. The peak NTF gain that the script prints is that of the ideal-k1 loop. The
stable amplitude and SQNR come from the time-stepped loop with all three departures.

Resistors in pieces
-------------------

The kit's rppd model lumps the body capacitance of an instance at its two ends, so a single
instance between two stiff nodes (a reference and a virtual ground) shows almost none of its
distributed delay, which is about RC/6 for the current into the far end. The long resistors were
therefore drawn as series rppd pieces, each its own instance (commits d1d9c5d and 2d0ed9d). They
are not in the cells of this landing: on the pieces, with the master's trim measured again and a
tap for each mode, fast mode at ss_cold ended at +5.42 % in rc_tune (tuning notes, resistors in
pieces). The loop delay figures below come from the cells in pieces. A ladder of N pieces gives
(1 - 1/N^2) of the distributed delay, 94 % at four pieces and 98 % at eight. Four pieces miss
about 0.04 ns of a DAC unit's 0.67 ns (0.003 T in fast mode), so the fourteen DAC resistors get
four. R2's delay is a quarter period in fast mode, and four pieces would miss 0.19 ns of it
(0.015 T), so R2 gets eight. R1 gets four, and so does every R1-sized unit of R_m, so that R_m
stays three R1 units piece for piece and the master keeps tracking R1.

Each piece adds one pair of contact heads (50 Ohm at 1.4 um, 35 Ohm at 2 um and 70 Ohm at 1 um,
at tt), so the pieces are shortened to keep each total:

=============  =====  ======  ======================  ===============  ===========================
Resistor       Width  Pieces  Piece length            Total length     Value at tt
=============  =====  ======  ======================  ===============  ===========================
DAC unit       1.4 um 4       94.8 um                 379.2 um (-0.8)  70,024 Ohm (70,022 before)
R1 (rin)       2 um   4       19.02 um                76.08 um (-0.82) 9,971 Ohm (9,972 before)
R_m unit       2 um   4       19.02 um                as R1            3 x R1 a side
R2 (rin2)      1 um   8       97.01 um                776.1 um (-1.9)  199,948 Ohm (199,952 before)
=============  =====  ======  ======================  ===============  ===========================

The values come from an operating point of the netlisted pieces and of the former single
instances at tt. Every total is within 0.01 % of its former value. The divider in
``master_rc`` carries no signal current, so it stays as it was.

The pieces add 80 rppd instances to the whole modulator. On a 16-period fast-mode deck at tt
(``dc_fast`` with ``ovr`` high and the override code 6, 200 ns, plain ngspice on one thread), the
run took 18,456 Newton iterations against 18,176 with single instances (1,154 against 1,136 a
period, operating point included) and 3,357 time points against 3,385. The CPU times, 180 s
and 236 s, came from runs made one after the other beside different loads, so they do not
compare. After the first period both runs gave codes between 4 and 6 with a mean of 5.14 over
14 codes (5.25 for the +0.5 FS input), x1 within 0.23 V and x2 within 0.10 V differential, so
the loop runs with the pieces. The code sequences part after the seventh code.

Loop delay
----------

``loop_delay`` measures the delay as the modulator has it. The quantizer, the clock generator,
the DAC and int1 are wired as in the top level, with ``bias_gen``, the code decoder at code 6 and
int2 behind int1. The DAC drives int1's virtual grounds through 0 V sources, so ota1 with its
real ``cap_array`` and ``rin`` holds them. The summer's u, x1 and x2 carry one level from 50 Ohm
sources, so that the decisions are set by the bench. The loop delay of an edge is the centroid
(first moment) of the differential DAC current step, from the rising clock edge at which the
comparators sample to the next falling edge, where the following step starts, in periods. The
50 % crossing of the same step is printed beside it (``loop_delay_half_*``).

The bench first calibrates the summer in fast mode at 50 % duty (gain from the level to
yp - yn at the strobe, the direct-path step per unit and the offset) and then, in every run, sets
the levels that put the summer output 3 mV
above and below comparator 3's threshold while the code alternates between 3 and 4. The
figure is the mean of one rising and one falling step at this small overdrive, because a
comparator near its threshold resolves last. The runs at 50 % duty also step the code between
0 and 7 at a large overdrive (over 60 mV on every comparator), printed as ``loop_delay_large_*``. The bench
stops with an error when a decision is not the intended code. R2's delay is measured in the
same deck on a second int2 (rin2, ota2 and ``cap_array_small``): the centroid of the current
into ota2's virtual grounds less the centroid of a 20 mV x1 step at rin2's input.

Figures from ``signoff sim signoff/scribetune.toml loop_delay --corner tt,ss_hot,ss_cold -j 3``
and ``signoff sim signoff/scribetune.toml loop_delay --corner ff_cold -j 1`` at commit bf50586,
with the comb, a calibration in each mode and the 1 TOhm shunt (design failures below), on the
resistors in pieces of that commit's cells. ``loop_delay`` was not run on the single resistors of
the landed cells. All are with the small overdrive and in periods.

======================  ==============  ==============  ==============  ==============
Mode, duty              tt              ss_hot          ss_cold         ff_cold
======================  ==============  ==============  ==============  ==============
fast, 45 %              0.547 (0.540)   0.583 (0.569)   0.584 (0.571)   0.525 (0.522)
fast, 50 %              0.597 (0.590)   0.634 (0.619)   0.634 (0.621)   0.575 (0.572)
fast, 55 %              0.646 (0.640)   0.684 (0.668)   0.684 (0.670)   0.623 (0.621)
slow, 45 %              0.473 (0.473)   0.465 (0.479)   0.464 (0.480)   0.453 (0.468)
slow, 50 %              0.522 (0.523)   0.513 (0.529)   0.512 (0.529)   0.502 (0.518)
slow, 55 %              0.571 (0.573)   0.561 (0.579)   0.560 (0.579)   0.550 (0.568)
fast, 50 %, large       0.578 (0.588)   0.629 (0.618)   0.627 (0.619)   0.548 (0.569)
slow, 50 %, large       0.513 (0.523)   0.490 (0.529)   0.484 (0.529)   0.467 (0.517)
r2_delay_ns             0.40 (2.78)     3.60 (3.21)     2.47 (2.82)     3.49 (2.91)
======================  ==============  ==============  ==============  ==============

The fast-mode figures at tt, ss_hot and ss_cold agree with the earlier run at commit ed1b1ca
within 0.002 T. The slow-mode figures moved by up to 0.02 T (tt, 45 %: 0.473 against 0.456),
because slow mode now has its own calibration. R2's centroid delay is not consistent between
corners (0.40 ns at tt against 2.77 ns in the earlier run), while its 50 % crossing stays at 2.8
to 3.2 ns, so the centroid of the R2 step is not a usable figure in this run and the cause is not
traced.

The 50 % crossing is in parentheses. The rows marked large are the steps between codes 0 and 7
at 50 % duty, with at least 249 mV at comparator 3. The small overdrive came out at 2.5 to 3.0 mV.
The delay rises by 0.05 T for every 5 % of duty, since the DAC is retimed on the falling edge,
and the slow corners add 0.035 T in fast mode. A small overdrive costs up to 0.015 T in fast
mode against a large one. In slow mode the centroid falls up to 0.8 ns before the 50 % crossing
for one unit and 2.3 ns for seven at tt, where fast mode has them within 0.2 ns: the current
after a slow-mode step is not flat over the 30 ns to the end of the window, and the cause is not
traced. R2's delay from the 50 % crossing is 2.8 to 3.2 ns, 0.22 to 0.26 T in fast mode.
The ranges of ``scribetune/loop.py``'s defaults, 0.547 to 0.684 T in fast mode and 0.456 to
0.583 T in slow mode, come from the run at ed1b1ca. Over the four corners of this run they are
0.525 to 0.684 T and 0.453 to 0.571 T, which the defaults do not yet carry.

Figures
-------

The figures come from ``python3 -m scribetune.loop --fast-range 0.547 0.684 --slow-range 0.456
0.583 --r2-delay-ns 2.77 --tau-error-fast 13.7 --tau-error-slow 6.0``, with the ranges and R2's
delay that ``loop_delay`` measured (tt, ss_hot and ss_cold) and the means of rc_tune's two samples
at tt on the single-stage ota1 (``signoff sim``, tuning notes). These are now the script's
defaults apart from the two tau errors.

.. list-table::
   :header-rows: 1

   * - Figure
     - fast, present weights
     - fast, own design
     - slow, present weights
     - slow, own design
   * - effective k1
     - 0.880
     - 0.880
     - 0.943
     - 0.943
   * - design delay (T)
     - 0.46
     - 0.56
     - 0.46
     - 0.44
   * - c1, c2, c
     - 1.96, 4.00, 0.796
     - 2.34, 4.55, 0.997
     - 1.96, 4.00, 0.796
     - 2.06, 4.24, 0.757
   * - stable amplitude at the low end (FS)
     - 0.85
     - 0.76
     - 0.79
     - 0.76
   * - stable amplitude at the high end (FS)
     - 0.83
     - 0.82
     - 0.80
     - 0.71
   * - peak NTF gain, ideal k1, high end
     - 8.45
     - 3.97
     - 3.95
     - 4.37
   * - peak SQNR at the middle of the range (dB)
     - 61.1
     - 64.4
     - 79.6
     - 78.4

Every column keeps at least 0.71 FS stable at both ends of its measured range, above the 0.6 FS
aimed at. int1's loss of k1 and R2's delay both damp the loop, so the present weights stay
stable at the fast range's high end (0.83 FS), where the ideal loop's peak NTF gain is 8.45. The
same damping costs in-band noise: the present weights give 61.1 dB of peak SQNR in fast mode,
and the fast mode's own design, which raises c1 and c2 by 1/k1 and designs for 0.56 T, gives
64.4 dB. In slow mode the own design reads 1.2 dB below the present weights in the middle of
the range. Its choice rests on the SQNR at 0.5 FS at the worse end of the range, which the script
does not print, so the slow-mode design is not shown to be better than the present weights.
The ranges leave out ff_cold, whose delays lie below tt's (0.525 T at the fast range's low end).

The summer has one weight set, so the own designs are not built. Taking them needs weights
set by the mode pin.

Design failures
---------------

Loop delay bench at reltol 1e-4
   The first ``loop_delay`` run used the project's reltol of 1e-4 without KLU and cost about
   40 s of CPU a fast period, which put four corners out of reach. The deck now takes the
   whole-modulator decks' tolerances (reltol 2e-3 and KLU).

Calibration levels of 1 V and 3 V
   ngspice's ``vector(n)`` holds 0 to n - 1, not zeros, so the levels left at their initial value
   came out as 1 V and 3 V and the calibration read a summer gain of 6.2. A comparison (``gt``)
   on whole vectors also fails in ngspice, and batch mode carries on past the error with the old
   value. Every vector is now zeroed when it is made, and the codes are read point by point.

First decisions after the supply ramp
   At tt and ss_hot the first one or two decisions after the supply ramp did not follow the summer
   input (code 0 for a +0.3 V level), so the calibration compared two equal codes. Every run now
   starts with three decisions of 7, 0 and 7 that are not used.

Vectors lost between runs
   A vector made after a transient belongs to that transient's plot, and ngspice does not find it
   once the next transient has run. The calibrated levels vanished after the first run, so the
   second run drove the summer at zero and decided 6 where 3 was set. Every result that outlives
   a run is now an element of a vector made before the first transient.

Timestep too small at ff_cold
   ``loop_delay`` at ff_cold stopped with "timestep too small" 1.4 ns after a rising edge in a
   fast-mode run, where the strobe chain flips and the comparators latch. The deck now carries
   the comb of isolated sources that the whole-modulator decks use, which forces time points
   every 0.25 ns from 1.25 to 4 ns after each edge. With the comb, ff_cold passed the three
   fast-mode runs and slow mode at 45 %, then decided 3 where 4 was set with 3 mV of overdrive
   in slow mode at 50 % (the calibration is made in fast mode), and stopped again with
   "timestep too small" at node vrefp 1.4 ns after the last edge of that run, inside the comb's
   window. The bench now calibrates the summer in slow mode as well (the slow-mode gain read
   0.601 against 0.573 in fast mode at ff_cold) and carries ``rshunt`` of 1 TOhm on every node.
   With both, ff_cold ran through every run. Which of the two removed the stop is not known.

Pieces not taken
   The pieces first moved the master's reading at the strobe by about -3.6 mV at ss_cold (260.0 mV
   against 263.6 mV on the code-2 trial of sample 1, ``signoff sim`` at commit a0d1800), so the
   search ended one code lower there and at tt sample 1. Those runs had the two-stage ota1. On
   the single-stage ota1 the loss was measured again with the pieces in the cells (commit
   2d0ed9d), and with a tap for each mode (commit 5b159a9) fast mode at ss_cold still ended at
   +5.42 %, outside the 5 % limit, after a wrong decision of the master comparator (tuning
   notes). The pieces went out of the cells again, and ``loop_delay`` keeps the bench changes.

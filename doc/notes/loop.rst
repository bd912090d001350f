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
* the distributed delay of R2, taken as a pure delay of x1 into int2 (3.0 ns for 200 kOhm in
  eight pieces at tt, 0.24 T in fast mode and 0.06 T in slow mode).

int1's effective k1 comes from rc_tune's slave loaded like int1 (``--tau-error-fast``,
``--tau-error-slow``, in %), or else from the unity-gain bandwidth (``--ugbw-mhz``) as
1 - 2 k1/(w_u T). A mode's own design is the design delay, on a grid of 0.02 T, that keeps a
stable amplitude of at least 0.65 FS at both ends of its range and has the higher SQNR at 0.5 FS
at its worse end. The peak NTF gain that the script prints is that of the ideal-k1 loop. The
stable amplitude and SQNR come from the time-stepped loop with all three departures.

Figures
-------

``make loop`` run as ``python3 -m scribetune.loop --tau-error-fast 13.7 --tau-error-slow 6.0``, the
means of rc_tune's two samples at tt on the single-stage ota1 (``signoff sim``, tuning notes),
with the default delay ranges of 0.52 to 0.68 T in fast mode and 0.47 to 0.58 T in slow mode.
Those ranges are estimates for DAC units drawn in pieces over 45 to 55 % duty. No bench measures
the loop delay yet.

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
     - 0.50
     - 0.46
     - 0.44
   * - c1, c2, c
     - 1.96, 4.00, 0.796
     - 2.27, 4.55, 0.875
     - 1.96, 4.00, 0.796
     - 2.06, 4.24, 0.757
   * - stable amplitude at the low end (FS)
     - 0.88
     - 0.79
     - 0.79
     - 0.76
   * - stable amplitude at the high end (FS)
     - 0.82
     - 0.78
     - 0.80
     - 0.71
   * - peak NTF gain, ideal k1, high end
     - 8.06
     - 5.55
     - 3.90
     - 4.30
   * - peak SQNR at the middle of the range (dB)
     - 61.2
     - 64.1
     - 79.6
     - 78.4

int1's loss of k1 and R2's delay both damp the loop, so the present weights stay stable at the
fast range's high end (0.82 FS), where the ideal loop at 0.68 T keeps only 0.48 FS. The same
damping costs in-band noise: the present weights give 61.2 dB of peak SQNR in fast mode, and
the fast mode's own design, which raises c1 and c2 by 1/k1 and designs for 0.50 T, recovers
64.1 dB. In slow mode the own design reads 1.2 dB below the present weights in the middle of
the range. Its choice rests on the SQNR at 0.5 FS at the worse end of the range, which the script
does not print, so the slow-mode design is not shown to be better than the present weights.

The summer has one weight set, so the own designs are not built. Taking them needs weights
set by the mode pin and the DAC units, R1, R2 and R_m drawn in pieces, so that the transistor
runs show the delays that the script assumes.

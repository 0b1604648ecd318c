Tracking over corners
=====================

Rz is a triode NMOS whose gate is vtrack, the top of a stack that copies
the driver M6 at a quarter of its width. As the driver's 1/gm moves with
process, supply and temperature, vtrack moves Rz with it, and the zero of
the Miller branch keeps its place against the loop's crossover.

``make tracking`` runs the model bench at the three corners and the five
crossings twice: once as built, and once with the Rz gates held at vtrack's
level at tt (0.837 V) by the bench, which changes nothing in the product.
The table is what the model's fit gives in amplify with the output at 0.9 V,
where settling ends: the crossover fc, the zero z and the second pole p2
over fc, and the phase margin of the fitted loop and of the transistors'
loop (Tian's method, the loop bench's deck run inside the model bench). The
core is the extracted one. ``python3 -m enkolo.tracking build/tracking``
writes the same figures to build/tracking/tracking.csv, from which
``doc/plot_datasheet.py`` draws ``doc/ds_tracking.png``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rz gate
     - fc (MHz)
     - z / fc
     - p2 / fc
     - Margin, fit (deg)
     - Margin, transistors (deg)
   * - tt
     - vtrack
     - 12.4
     - 1.23
     - 2.88
     - 89.3
     - 87.2
   * - tt
     - held at 0.837 V
     - 12.6
     - 1.14
     - 2.54
     - 87.6
     - 86.0
   * - slow
     - vtrack
     - 12.2
     - 0.91
     - 2.37
     - 92.4
     - 90.4
   * - slow
     - held at 0.837 V
     - 31.7
     - 0.07
     - 0.55
     - 44.6
     - 43.4
   * - fast
     - vtrack
     - 9.6
     - 2.07
     - 4.40
     - 88.7
     - 87.2
   * - fast
     - held at 0.837 V
     - 9.2
     - 2.81
     - 3.61
     - 82.0
     - 81.1
   * - slow_hot
     - vtrack
     - 7.4
     - 1.65
     - 4.50
     - 96.8
     - 94.3
   * - slow_hot
     - held at 0.837 V
     - 15.6
     - 0.33
     - 1.58
     - 96.6
     - 94.5
   * - fast_cold
     - vtrack
     - 14.8
     - 1.35
     - 2.92
     - 87.2
     - 84.8
   * - fast_cold
     - held at 0.837 V
     - 12.5
     - 3.76
     - 2.54
     - 70.9
     - 69.8
   * - fast_hot_low
     - vtrack
     - 6.9
     - 2.88
     - 6.83
     - 95.4
     - 93.1
   * - fast_hot_low
     - held at 0.837 V
     - 6.7
     - 3.79
     - 5.73
     - 90.2
     - 88.8
   * - slow_fast_passives
     - vtrack
     - 15.3
     - 0.98
     - 2.52
     - 90.8
     - 88.4
   * - slow_fast_passives
     - held at 0.837 V
     - 44.1
     - 0.04
     - 0.26
     - 34.3
     - 34.6
   * - fast_slow_passives
     - vtrack
     - 9.3
     - 1.57
     - 3.27
     - 89.1
     - 87.5
   * - fast_slow_passives
     - held at 0.837 V
     - 8.2
     - 4.00
     - 2.78
     - 74.1
     - 73.5

With tracking the transistors' margin in amplify stays between 84.8 and
94.3 degrees at every corner and crossing. Held at its tt level, the gate
leaves Rz far too large where the driver is slow (slow and
slow_fast_passives, where vtrack would sit higher): the zero falls well below
the crossover, the crossover rises to 32 and 44 MHz and the margin falls to
43 and 35 degrees. Where the driver is fast, the held gate leaves Rz too
small and the margin falls to 70 degrees at fast_cold.

The zero sits between 0.9 and 2.9 times the crossover over the corners and
crossings, and p2 above 2.3 times it. Both are higher than the plan's 1.2
and 1.5 at the fast end: the loop crossover falls at fast and hot while the
zero, held by the tracking, does not. The second pole is the magnitude of a
complex pair in the fit, which has 0.3 to 0.4 dB and 6 to 9 degrees rms misfit
against the transistors' loop gain from 1 kHz to 300 MHz.

Tracking over corners
=====================

Rz is a triode NMOS whose gate is vtrack, the top of a stack that copies
the driver M6 at a quarter of its width. As the driver's 1/gm moves with
process, supply and temperature, vtrack moves Rz with it, and the zero of
the Miller branch keeps its place against the loop's crossover.

The figures here come from ``make tracking`` on the previous version, the
single column with a bias of its own, and have not been rerun since the bias
was split into bank_bias and local_bias.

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
     - 13.1
     - 1.05
     - 2.15
     - 85.9
     - 87.2
   * - tt
     - held at 0.837 V
     - 13.2
     - 1.04
     - 2.25
     - 83.9
     - 86.0
   * - slow
     - vtrack
     - 12.9
     - 0.80
     - 1.74
     - 88.1
     - 90.4
   * - slow
     - held at 0.837 V
     - 30.4
     - 0.07
     - 0.51
     - 39.7
     - 43.4
   * - fast
     - vtrack
     - 10.1
     - 1.73
     - 2.74
     - 86.9
     - 87.2
   * - fast
     - held at 0.837 V
     - 9.6
     - 2.40
     - 2.59
     - 79.8
     - 81.1
   * - slow_hot
     - vtrack
     - 7.9
     - 1.42
     - 2.95
     - 95.2
     - 94.3
   * - slow_hot
     - held at 0.837 V
     - 16.4
     - 0.31
     - 1.38
     - 90.6
     - 94.5
   * - fast_cold
     - vtrack
     - 15.5
     - 1.18
     - 2.49
     - 83.9
     - 84.8
   * - fast_cold
     - held at 0.837 V
     - 12.8
     - 2.97
     - 2.10
     - 68.5
     - 69.8
   * - fast_hot_low
     - vtrack
     - 7.1
     - 2.50
     - 5.00
     - 94.9
     - 93.1
   * - fast_hot_low
     - held at 0.837 V
     - 6.9
     - 3.39
     - 4.55
     - 89.4
     - 88.8
   * - slow_fast_passives
     - vtrack
     - 16.2
     - 0.85
     - 2.14
     - 86.6
     - 88.4
   * - slow_fast_passives
     - held at 0.837 V
     - 41.2
     - 0.03
     - 0.37
     - 30.1
     - 34.6
   * - fast_slow_passives
     - vtrack
     - 9.7
     - 1.32
     - 2.26
     - 86.9
     - 87.5
   * - fast_slow_passives
     - held at 0.837 V
     - 8.3
     - 3.21
     - 2.25
     - 71.9
     - 73.5

With tracking the transistors' margin in amplify stays between 84.8 and
94.3 degrees at every corner and crossing. Held at its tt level, the gate
leaves Rz far too large where the driver is slow (slow and
slow_fast_passives, where vtrack would sit higher): the zero falls well below
the crossover, the crossover rises to 30 and 41 MHz and the margin falls to
43 and 35 degrees. Where the driver is fast, the held gate leaves Rz too
small and the margin falls to 70 degrees at fast_cold.

With tracking the zero sits between 0.8 and 2.5 times the crossover over the
corners and crossings, and p2 between 1.7 and 5.0 times it (1.06 and 2.15 at
tt). Both rise at the fast end: the loop crossover falls at fast and hot
while the zero, held by the tracking, does not. The second pole is the
magnitude of a complex pair in the fit. The fit holds the first stage's gm1
at its measured slope and the Miller capacitor at its own value, and has
0.2 to 0.4 dB and 1.3 to 5.2 degrees rms misfit against the transistors' loop
gain from 1 kHz to 300 MHz over the sixteen fits. With tracking its
crossover is 3 to 8% above the transistors'.

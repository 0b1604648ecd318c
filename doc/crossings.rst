Crossings
=========

The corners of signoff/enkolo.toml pair slow devices with cold, low supply
and worst-case passives, and fast devices with hot, high supply and best-case
passives. ``make crossings`` runs each block's shortest bench once at the
crossings that the specification's ranges also allow, from
crossings/enkolo.toml, outside CI. Mismatch is off.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS, supply, temperature, passives
   * - slow_hot
     - ss, 1.08 V, 85 C, worst case
   * - fast_cold
     - ff, 1.32 V, -40 C, best case
   * - fast_hot_low
     - ff, 1.08 V, 85 C, best case
   * - slow_fast_passives
     - ss, 1.08 V, -40 C, best case
   * - fast_slow_passives
     - ff, 1.32 V, 85 C, worst case

Results of ``make crossings`` on this version, with the extracted core and
switch (build/gds/core.gds and tgate.gds, capacitance only) in the schematic
column:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Phase margin, worst state (deg)
     - Gain
     - Transfer error (mV)
     - Dark offset, one sample (mV)
     - Bias error, 1 us and 1 ms ramps (%)
     - Tail current (uA)
     - Tracking-stack margin (mV)
     - Replica density error, 0.3 V out (%)
     - Replica density error, 0.9 V out (%)
   * - slow_hot
     - 75.7
     - 3.964
     - 5.30
     - -0.68
     - 0.01, 0.00
     - 48.4
     - 33
     - +1.36
     - -5.61
   * - fast_cold
     - 70.1
     - 3.974
     - 3.99
     - -0.20
     - 0.02, 0.71
     - 39.8
     - 456
     - -2.04
     - -4.71
   * - fast_hot_low
     - 74.2
     - 3.942
     - 8.36
     - -1.46
     - 0.00, 0.00
     - 61.8
     - 145
     - -0.27
     - -8.28
   * - slow_fast_passives
     - 62.8
     - 3.971
     - 4.43
     - -0.15
     - 0.02, 0.00
     - 39.8
     - 47
     - +2.69
     - -2.94
   * - fast_slow_passives
     - 74.6
     - 3.972
     - 4.19
     - -0.74
     - 0.00, 0.46
     - 48.3
     - 446
     - -2.02
     - -4.04

Every row holds at every crossing, and so does the own row on the replica's
density at 0.3 V out; its worst is +2.69% at slow_fast_passives. With the
output at 0.9 V the replica is off by up to -8.3% at fast_hot_low, because
M7's own drain conductance moves I(M6) and MT2 can't follow it; that figure
has no row (doc/design_review.rst R14).

The gain at fast_hot_low is 3.942, 0.002 above the specification's 3.94.
The drawn switch couples its two sides by 0.8 fF beside Cf, which lowers
the gain by about 0.4% everywhere (doc/failures.rst), and fast_hot_low had
the least gain before. Its transfer error, 8.36 mV against 9, is the other
thin figure.

The reset state holds the least margin everywhere. An earlier version with
Cc2 cut to 1.8 pF and Rz2 at 4.0 um gave 61.2 degrees at slow_fast_passives
with the extracted core, where the constant-gm bias drives its highest
current into the smallest capacitors; Cc2 is back at 2.4 pF with Rz2 at
4.6 um (doc/failures.rst, "Cc2 trimmed too far").

The tracking stack has 33 mV above MT1's saturation voltage at slow_hot,
against 7 mV before MT3 was widened for the bank's rails (doc/bank.rst) and
24 mV before XR1 and XR3 were shortened, which lowered the tail current
there from 50.2 to 48.4 uA, and the gate line's current with it
(doc/failures.rst).
The driver's self-cascode is near the edge of saturation with 0.3 V at the
output at fast_hot_low.

Before the core was drawn, the first schematic runs found two faults, both
in doc/failures.rst:

- The reset margin was 55.8 degrees at slow_fast_passives, where the bias
  current is high and Cc is low.
- The tracking stack ran out of room at slow_hot and slow_fast_passives,
  where MT1 had 65 mV and 14 mV less across it than its saturation voltage.
  MT3 now runs at a lower density.

Start-up at the top of the supply range
---------------------------------------

The startup row reads the bias 5 us after the supply crosses 1.08 V and
holds it to the bias settled at the corner's own supply. With the 1 ms ramp
the supply is then 1.087 V, so the ramp tests the bias's supply dependence
only where a corner ends high, and slow ends its ramp at 1.08 V.
crossings/enkolo.toml therefore adds the MOS corners at 1.32 V that the
other corners leave out, and its own row startup_slow_hot_high holds the
1 ms ramp at ss, 1.32 V, 85 C to the specification's 2%. ``make startup``
runs the startup bench with both ramps at these corners, extracted core:

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS, supply, temperature, passives
     - 1 us ramp (%)
     - 1 ms ramp (%)
     - Tail's part of the 1 ms figure (%)
   * - tt
     - tt, 1.2 V, 27 C, typical
     - 0.02
     - 0.40
     - 0.23
   * - slow
     - ss, 1.08 V, -40 C, worst case
     - 0.02
     - 0.00
     - 0.00
   * - fast
     - ff, 1.32 V, 85 C, best case
     - 0.00
     - 0.41
     - 0.31
   * - typical_cold_high
     - tt, 1.32 V, -40 C, typical
     - 0.02
     - 0.87
     - 0.41
   * - typical_hot_high
     - tt, 1.32 V, 85 C, typical
     - 0.00
     - 0.65
     - 0.18
   * - slow_cold_high
     - ss, 1.32 V, -40 C, worst case
     - 0.02
     - 0.97
     - 0.43
   * - slow_hot_high
     - ss, 1.32 V, 85 C, worst case
     - 0.01
     - 0.81
     - 0.10
   * - fast_cold
     - ff, 1.32 V, -40 C, best case
     - 0.02
     - 0.71
     - 0.42

The bias error is the larger of the tail current's and vtrack's, and with
the 1 ms ramp vtrack sets it at every corner but slow, where both are below
0.01%. Before XR1 and XR3 were shortened, slow_hot_high read 2.90% and
typical_hot_high 1.59%, both from the tail current (doc/failures.rst).

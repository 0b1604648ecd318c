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

Results of ``make crossings`` on this version, with the extracted core
(build/gds/core.gds, capacitance only) in the schematic column:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Phase margin, worst state (deg)
     - Gain
     - Transfer error (mV)
     - Dark offset, one sample (mV)
     - Bias error, 1 us ramp (%)
     - Tail current (uA)
     - Tracking-stack margin (mV)
     - Replica density error, 0.3 V out (%)
     - Replica density error, 0.9 V out (%)
   * - slow_hot
     - 74.3
     - 3.977
     - 3.47
     - -0.75
     - 0.02
     - 50.6
     - 7
     - +2.18
     - -5.07
   * - fast_cold
     - 66.8
     - 3.992
     - 1.29
     - -0.01
     - 0.00
     - 39.9
     - 445
     - -1.99
     - -4.66
   * - fast_hot_low
     - 70.3
     - 3.957
     - 6.05
     - -1.33
     - 0.00
     - 62.3
     - 126
     - -0.14
     - -8.22
   * - slow_fast_passives
     - 67.5
     - 3.988
     - 1.80
     - -0.17
     - 0.00
     - 40.0
     - 35
     - +2.99
     - -2.66
   * - fast_slow_passives
     - 69.6
     - 3.986
     - 2.00
     - -0.56
     - 0.00
     - 48.0
     - 432
     - -1.99
     - -4.01

Every row holds at every crossing, and so does the own row on the replica's
density at 0.3 V out; its worst is +2.99% at slow_fast_passives. With the
output at 0.9 V the replica is off by up to -8.2% at fast_hot_low, because
M7's own drain conductance moves I(M6) and MT2 can't follow it; that figure
has no row (doc/design_review.rst R14).

The reset state holds the least margin everywhere. An earlier version with
Cc2 cut to 1.8 pF and Rz2 at 4.0 um gave 61.2 degrees at slow_fast_passives
with the extracted core, where the constant-gm bias drives its highest
current into the smallest capacitors; Cc2 is back at 2.4 pF with Rz2 at
4.6 um (doc/failures.rst, "Cc2 trimmed too far").

The tracking stack has 7 mV above MT1's saturation voltage at slow_hot, the
tightest figure here. At fast_hot_low the gain is 3.957 and the transfer
error 6.0 mV, the smallest margins of the rows. The driver's self-cascode is
near the edge of saturation with 0.3 V at the output there.

Before the core was drawn, the first schematic runs found two faults, both
in doc/failures.rst:

- The reset margin was 55.8 degrees at slow_fast_passives, where the bias
  current is high and Cc is low.
- The tracking stack ran out of room at slow_hot and slow_fast_passives,
  where MT1 had 65 mV and 14 mV less across it than its saturation voltage.
  MT3 now runs at a lower density.

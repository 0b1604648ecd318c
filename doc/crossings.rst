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
     - Bias error, 1 us ramp (%)
     - Tail current (uA)
     - Tracking-stack margin (mV)
     - Replica density error, 0.3 V out (%)
     - Replica density error, 0.9 V out (%)
   * - slow_hot
     - 76.0
     - 3.963
     - 5.49
     - -0.74
     - 0.02
     - 50.2
     - 24
     - +1.61
     - -5.55
   * - fast_cold
     - 70.1
     - 3.974
     - 3.99
     - -0.20
     - 0.02
     - 39.9
     - 456
     - -2.03
     - -4.71
   * - fast_hot_low
     - 74.5
     - 3.940
     - 8.57
     - -1.54
     - 0.00
     - 62.7
     - 141
     - -0.23
     - -8.31
   * - slow_fast_passives
     - 62.8
     - 3.971
     - 4.43
     - -0.15
     - 0.01
     - 39.9
     - 46
     - +2.71
     - -2.92
   * - fast_slow_passives
     - 74.6
     - 3.972
     - 4.19
     - -0.74
     - 0.00
     - 48.3
     - 446
     - -2.02
     - -4.04

Every row holds at every crossing, and so does the own row on the replica's
density at 0.3 V out; its worst is +2.71% at slow_fast_passives. With the
output at 0.9 V the replica is off by up to -8.3% at fast_hot_low, because
M7's own drain conductance moves I(M6) and MT2 can't follow it; that figure
has no row (doc/design_review.rst R14).

The gain at fast_hot_low is 3.9402, 0.0002 above the specification's 3.94.
The drawn switch couples its two sides by 0.8 fF beside Cf, which lowers
the gain by about 0.4% everywhere (doc/failures.rst), and fast_hot_low had
the least gain before. Its transfer error, 8.57 mV against 9, is the other
thin figure.

The reset state holds the least margin everywhere. An earlier version with
Cc2 cut to 1.8 pF and Rz2 at 4.0 um gave 61.2 degrees at slow_fast_passives
with the extracted core, where the constant-gm bias drives its highest
current into the smallest capacitors; Cc2 is back at 2.4 pF with Rz2 at
4.6 um (doc/failures.rst, "Cc2 trimmed too far").

The tracking stack has 24 mV above MT1's saturation voltage at slow_hot,
against 7 mV before MT3 was widened for the bank's rails (doc/bank.rst).
The driver's self-cascode is near the edge of saturation with 0.3 V at the
output at fast_hot_low.

Before the core was drawn, the first schematic runs found two faults, both
in doc/failures.rst:

- The reset margin was 55.8 degrees at slow_fast_passives, where the bias
  current is high and Cc is low.
- The tracking stack ran out of room at slow_hot and slow_fast_passives,
  where MT1 had 65 mV and 14 mV less across it than its saturation voltage.
  MT3 now runs at a lower density.

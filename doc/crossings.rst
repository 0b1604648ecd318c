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

Results of ``make crossings`` on the schematic (core and tgate not drawn):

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
   * - slow_hot
     - 78.4
     - 3.976
     - 3.51
     - -0.60
     - 0.07
     - 50.5
     - 7
   * - fast_cold
     - 75.2
     - 3.991
     - 1.36
     - 0.11
     - 0.03
     - 39.9
     - 460
   * - fast_hot_low
     - 71.5
     - 3.957
     - 6.08
     - -1.08
     - 0.02
     - 62.3
     - 121
   * - slow_fast_passives
     - 66.1
     - 3.988
     - 1.88
     - -0.12
     - 0.02
     - 40.1
     - 47
   * - fast_slow_passives
     - 68.1
     - 3.986
     - 2.04
     - -0.42
     - 0.11
     - 47.9
     - 423

Every row holds at every crossing, and the table is from the mended circuit.
The first runs found two faults, both in doc/failures.rst:

- The reset margin was 55.8 degrees at slow_fast_passives, where the bias
  current is high and Cc is low.
- The tracking stack ran out of room at slow_hot and slow_fast_passives,
  where MT1 had 65 mV and 14 mV less across it than its saturation voltage.
  MT3 now runs at a lower density, and the tightest margin is 7 mV at
  slow_hot.

At fast_hot_low the gain is 3.957 and the transfer error 6.1 mV, the
smallest margins seen. The driver's self-cascode is near the edge of
saturation with 0.3 V at the output there.

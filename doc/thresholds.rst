Thresholds of sg13_lv against length
====================================

The tracking stack and the tail have little headroom at 1.08 V, so we
measured the threshold of the kit's low-voltage devices against channel
length before sizing. ``make thresholds`` runs ``benches/vth.spice`` at each
corner and prints the table. The threshold is taken at constant current,
as the gate-source voltage where the drain current is 100 nA x W/L, with
W = 5 um and 0.6 V across the device.

Results of ``make thresholds`` (schematic devices, no mismatch), in volts:

.. list-table::
   :header-rows: 1

   * - L (um)
     - NMOS tt, 27 C
     - NMOS ss, -40 C
     - NMOS ff, 85 C
     - PMOS tt, 27 C
     - PMOS ss, -40 C
     - PMOS ff, 85 C
   * - 0.13
     - 0.374
     - 0.482
     - 0.268
     - -0.403
     - -0.524
     - -0.283
   * - 0.3
     - 0.250
     - 0.360
     - 0.144
     - -0.381
     - -0.468
     - -0.286
   * - 0.5
     - 0.212
     - 0.320
     - 0.110
     - -0.368
     - -0.453
     - -0.275
   * - 1
     - 0.182
     - 0.285
     - 0.085
     - -0.356
     - -0.441
     - -0.264
   * - 2
     - 0.163
     - 0.261
     - 0.070
     - -0.351
     - -0.436
     - -0.259
   * - 5
     - 0.145
     - 0.237
     - 0.058
     - -0.348
     - -0.433
     - -0.256
   * - 10
     - 0.134
     - 0.221
     - 0.050
     - -0.347
     - -0.432
     - -0.255

The NMOS threshold falls by about 0.2 V from minimum length to 1 um, while
the PMOS threshold barely moves past 0.5 um. At ss and -40 C the NMOS at
1 to 2 um sits near 0.27 V and the PMOS near 0.44 V, well below the 0.50 V
and 0.49 V that the first headroom budget assumed. The tracking stack
(MT2 at 1 um, MT3 at 2 um, MT1 from vdd) therefore fits at 1.08 V with the
margin that the startup bench prints.

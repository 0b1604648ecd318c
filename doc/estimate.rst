Fixed-pattern offset and noise of a 1024-column bank
====================================================

We estimate the fixed-pattern offset, the gain spread and the temporal
noise of a bank of 1024 columns from three runs at tt (1.2 V), each on the
extracted core with only the tgate switches schematic: the 40-sample offset
run, the model bench and the noise bench.
``make estimate`` makes the runs under build/estimate/ and then runs
``python3 -m enkolo.estimate``, which draws the bank, prints the figures and
writes the histogram below (doc/estimate_offset.png).

What is drawn
-------------

Every column gets an offset, a gain and a temporal noise:

- The offset is drawn from a normal distribution with the mean and sigma of
  the 40 fixed-seed mismatch samples of the offset bench
  (``signoff sim signoff/enkolo.toml offset --corner tt``). The samples
  contain the mismatch of the input pair, the mirror, the switches and the
  capacitors as the kit models it.
- The gain is the ratio of the four sampling units to the feedback unit, each
  a 200 fF cap_cmim drawn with the kit's cap_cmim mismatch model, times the
  finite-loop-gain factor. That factor is the model's closed-loop gain over
  its own Cs / Cf, from the model bench at tt
  (``signoff sim signoff/enkolo.toml model --corner tt``). The kit scales a
  capacitor by a factor whose relative sigma is 1% um over the square root
  of its area, and the ratio of four units to one has sqrt(1/4 + 1) times
  the sigma of a unit. The unit's size and count are read from
  cells/column.spice.
- The temporal noise is the input-referred estimate of the noise bench
  (.noise plus kT/C), run at 27 and 85 C with ``--at temp=27,85``. The noise
  run has no mismatch, so every column gets the same value. The model's own
  noise sum is lower, 131 uV rms at 27 C, because it takes the OTA's noise
  as white through each closed loop, so we use the bench's figure.

The draw uses numpy's default generator with seed 1.

Assumptions
-----------

- The columns are independent. There is no bias gradient across the bank and
  no coupling through a shared bias.
- rst and rst_b are aligned in every column. Their skew adds dark offset and
  is not in this estimate. It stays open in signoff/pending as ``rst_skew``.
- The offset is Gaussian, with the mean and sigma of 40 samples. A sigma from
  40 samples has a standard error of about 11%.
- The finite-loop-gain factor is the same in every column.
- A draw of 1024 columns is one realisation of the bank, not a bound.

Results
-------

The figures below were printed by ``make estimate`` on the previous version,
the single column with a bias of its own and a schematic switch, from the
extracted core at tt; they have not been rerun since the bias was split. The offset and model runs are at 27 C. Offsets, noise
and the input-referred gain error are referred to the column's input.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Offset of the 40 samples, mean and sigma
     - -0.296 mV, 0.187 mV
   * - Column offset over 1024 columns, sigma
     - 0.185 mV
   * - Column offset over 1024 columns, spread (max - min)
     - 1.364 mV
   * - Nominal closed-loop gain, model
     - 3.986
   * - Relative sigma of one 11.495 x 11.495 um unit
     - 0.087%
   * - Gain over 1024 columns, relative sigma (closed form 0.097%)
     - 0.096%
   * - Gain error at 0.6 V output, sigma
     - 0.575 mV at the output, 144 uV input-referred
   * - Temporal noise at 27 C
     - 152 uV rms
   * - Temporal noise at 85 C
     - 168 uV rms
   * - Offset sigma over temporal noise, 27 C
     - 1.22
   * - Offset sigma over temporal noise, 85 C
     - 1.11

The column offset sigma is about 1.2 times the temporal noise at 27 C, so the
offset, not the noise of one read, sets the column-to-column spread of a dark
row. At full scale the gain spread adds a pattern of the same order as the
offset.

.. image:: estimate_offset.png
   :alt: histogram of the drawn input-referred offsets of 1024 columns

The dashed lines mark one sigma either side of the mean of the draw.

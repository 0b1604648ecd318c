enkolo column amplifier
=======================

enkolo is the column amplifier of a CMOS image-sensor readout on IHP SG13G2.
In reset it samples a pixel's reset level on Cs (4 x 200 fF), and in amplify
it moves the charge of the pixel's signal step onto Cf (200 fF), so the
output is vcm plus four times the difference of the two levels. The
amplifier is a two-stage Miller OTA. Its nulling resistor Rz is a triode
NMOS biased so that its on-resistance tracks 1/gm of the output driver M6,
which keeps the compensation zero in place over process, supply and
temperature. The column drives the 1 pF sampling capacitor of an ADC and
settles to 0.1% of a 0.6 V output step within 500 ns.

Block diagram
-------------

::

                      rst / rst_b
                    +--[ S_rst ]--+
                    |             |
                    +-----||------+          Cf = 1 x 200 fF
                    |     Cf      |
    pix ----||------+ inn         |
            Cs      |  +-------+  |
      4 x 200 fF    +--|-      |  |
                       |  core |--+------ out ---> ADC, 1 pF
    vcm --[ S_cm ]--+--|+      |
                    |  +-------+
                   === Cp = 5 x 200 fF

core holds the OTA and its bias. S_cm and Cp copy S_rst and Cs + Cf on the
non-inverting input, so the charge of the reset switch and the gate leakage
of the input devices reach both inputs alike.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V supply and ground
   * - pix
     - input
     - column line from the pixel, through Cs
   * - vcm
     - input
     - 0.3 V common-mode reference, also the output's reset level
   * - rst_in
     - input
     - reset phase, high in reset; the column makes its own rst and rst_b
       from it through two buffer paths of equal delay
   * - out
     - output
     - to the ADC's sampling capacitor

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - Output range
     - 0.3 to 0.9 V nominal, from a dark level just below vcm
   * - Load
     - 1 pF (ADC sampling capacitor)
   * - Gain
     - Cs / Cf = 4
   * - Reset
     - rst_in high for 1 us, as in every figure. A 100 ns reset after a
       full-scale read fails.
   * - Pixel step
     - begins 10 ns after rst_in falls, with a 20 ns edge
   * - Read time
     - 500 ns after amplify begins, counted from rst_in's fall

The dark level is not exactly vcm. In reset the OTA holds out at vcm less its
reset-state error, and the output range starts there. 500 ns after rst falls
with a dark pixel the output is 1.25 mV below vcm at tt, 0.45 mV at slow and
6.01 mV at fast (skew bench), and 5.85 mV below at the fast_hot_low crossing
(offset bench, ``make crossings``), all on the extracted core and switch. A
0.6 V step therefore ends at about 0.894 V there, not 0.9 V.

Every figure resets the column with rst_in high for 1 us. After a 0.6 V
read, a 100 ns reset left the next dark read 13.1 mV above its level after
a 1 us reset (tt, extracted core, a scratch copy of the column bench), far
beyond the settling row's 0.6 mV.

We judge the column at three corners. Mismatch is off except in the offset
rows.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply (V)
     - Temperature (C)
     - Passives
   * - tt
     - tt
     - 1.2
     - 27
     - typical
   * - slow
     - ss
     - 1.08
     - -40
     - worst case
   * - fast
     - ff
     - 1.32
     - 85
     - best case

Runs
----

Every figure below is marked with its source. The extracted, schematic,
model and core sources are runs of this version, and so are the curves of
the noise parts and the start-up. The 1024-column estimate and the other
curves are runs of the previous version, the single column with a bias of
its own and a schematic switch, and have not been rerun since the bias was
split into bank_bias and local_bias:

.. list-table::
   :header-rows: 1

   * - Source
     - Run
     - What is simulated
   * - extracted
     - ``signoff run signoff/enkolo.toml`` (``make test``)
     - the core and the switch tgate extracted from their layouts
       (capacitance only) inside the schematic column, with schematic
       capacitors and bench pixel
   * - schematic
     - ``make schematic``
     - the same benches at the same corners with the schematic core and
       switch
   * - model
     - ``signoff run signoff/enkolo.toml`` (its model bench)
     - the Python model of the column, fitted to block runs of the
       extracted core at each corner
   * - core
     - ``signoff run signoff/core.toml``
     - DRC, LVS, extraction and our own rule script on the drawn core
   * - crossings
     - ``make crossings``, ``make startup``
     - the extracted core and switch at five further crossings of the
       ranges, and the start-up bench at the corners that end at 1.32 V
   * - bank
     - ``make estimate``
     - the extracted core at tt, drawn into a bank of 1024 columns
   * - curves
     - ``make datasheet``
     - the extracted core, for the plots under Curves

Results
-------

A limit of the specification that is not held at a corner is marked "not
run". Offset is held at tt and slow and power at tt alone.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Source
     - tt
     - slow
     - fast
   * - Closed-loop gain
     - 3.94 to 4.06
     - schematic
     - 3.989
     - 3.990
     - 3.978
   * -
     -
     - extracted
     - 3.973
     - 3.977
     - 3.960
   * -
     -
     - model
     - 3.986
     - 3.980
     - 3.978
   * - Settling error 500 ns after amplify begins, 0.6 V output step (mV)
     - at most 0.6
     - schematic
     - 0.016
     - 0.004
     - 0.206
   * -
     -
     - extracted
     - 0.007
     - 0.009
     - 0.344
   * -
     -
     - model
     - 0.015
     - 0.001
     - 0.342
   * - Model settling error against the transistors', 500 ns (mV)
     - at most 0.2
     - model
     - 0.008
     - 0.010
     - 0.002
   * - Own row: model's time to 0.6 mV against the transistors' (%)
     - -10 to 10
     - model
     - -5.2
     - -7.8
     - -6.5
   * - Loop phase margin, worst state (deg)
     - at least 60
     - schematic
     - 75.4
     - 72.6
     - 74.4
   * -
     -
     - extracted
     - 72.5
     - 69.2
     - 73.5
   * - Offset sigma, 40 samples (mV)
     - at most 2.5
     - schematic
     - 0.21
     - 0.19
     - not run
   * -
     -
     - extracted
     - 0.19
     - 0.20
     - not run
   * - Bias error 5 us after vdd crosses 1.08 V, 1 us and 1 ms ramps (%)
     - at most 2
     - schematic
     - 0.01, 0.40
     - 0.01, 0.00
     - 0.00, 0.42
   * -
     -
     - extracted
     - 0.02, 0.40
     - 0.02, 0.00
     - 0.00, 0.41
   * - Input-referred noise at 85 C, estimate (uV rms)
     - at most 300
     - schematic
     - 224
     - 211
     - 251
   * -
     -
     - extracted
     - 226
     - 212
     - 258
   * - Power (mW)
     - at most 0.15
     - schematic
     - 0.124
     - not run
     - not run
   * -
     -
     - extracted
     - 0.124
     - not run
     - not run
   * - Transfer error over a readout sequence (mV)
     - at most 9
     - schematic
     - 1.71
     - 1.44
     - 3.31
   * -
     -
     - extracted
     - 4.02
     - 3.56
     - 5.97
   * - Bias regulation loop phase margin (deg)
     - at least 60
     - schematic
     - 82.0
     - 80.2
     - 79.9
   * -
     -
     - extracted
     - 77.7
     - 74.2
     - 77.1
   * - Replica density error, 0.3 V out (%)
     - -3 to 3
     - schematic
     - -0.66
     - +1.75
     - -1.59
   * -
     -
     - extracted
     - -0.66
     - +1.75
     - -1.59

The transfer error is the worst output error over a pixel sequence through
reset, sample and amplify, against four times the pixel step, both referred
to the dark cycle's output, so the dark level is not included. The last two
rows are our own. The first holds bank_bias's regulation loop, loaded by
the OTA, and the second holds the current density of the tracking replica
MT2 against M6. Every measured row is met on both the schematic and the
extracted core, and the model's agreement row is met at every corner.

The noise figure is an estimate. ngspice has no periodic noise analysis, so
the figure is summed from .noise in the reset and amplify states, with the
weighting of the double sample and the ADC's kT/C. The part frozen when the
switches open is Gn (v(inp) - v(inn)) + v(out) at the output, with the
amplify noise gain Gn measured by the bench (5.53, 5.35 and 6.04 at tt,
slow and fast, extracted), and it comes from one .noise run swept to 100 GHz. The
parts are summed as independent. Their Cauchy-Schwarz bound, which would
need the frozen part and the amplify sample fully correlated at every
frequency, gives 279, 263 and 316 uV rms.

Stretch goals
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Goal
     - Source
     - tt
     - slow
     - fast
   * - Offset sigma, 40 samples (mV)
     - at most 1.2
     - schematic
     - 0.21
     - 0.19
     - not run
   * -
     -
     - extracted
     - 0.19
     - 0.20
     - not run
   * - Settling error 400 ns after amplify begins (mV)
     - at most 0.6
     - schematic
     - 0.007
     - 0.018
     - 0.226
   * -
     -
     - extracted
     - 0.006
     - 0.030
     - 0.377

Both stretch goals are met.

Other figures
~~~~~~~~~~~~~

These come from the extracted run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Amplify crossover, 0.9 V out (MHz)
     - 13.3
     - 14.0
     - 9.9
   * - Amplify phase margin, 0.9 V out (deg)
     - 89.5
     - 91.1
     - 89.7
   * - Reset crossover (MHz)
     - 23.7
     - 27.9
     - 18.1
   * - Tail current (uA)
     - 45.0
     - 31.2
     - 62.0
   * - Large-signal overshoot of the 0.6 V step (mV)
     - 102
     - 142
     - 0
   * - Dark cycle after a 0.5 V over-range cycle (mV)
     - 0.003
     - 0.002
     - 0.002
   * - Noise parts: frozen part / amplify / ADC kT/C (uV rms)
     - 206 / 90 / 19
     - 192 / 87 / 19
     - 237 / 98 / 19

At the five crossings of ``make crossings`` (slow MOS with hot or fast
passives, fast MOS with cold, low supply or slow passives) every row holds
on the extracted core and switch (doc/crossings.rst). The smallest margins
there are a gain of 3.942 and a transfer error of 8.36 mV at fast_hot_low,
against 3.94 and 9, and a phase margin of 62.8 degrees at
slow_fast_passives. The tracking stack has 33 mV of headroom at slow_hot.
``make startup`` runs the start-up bench at the MOS corners that end at
1.32 V, cold and hot. There the bias error with the 1 ms ramp is at most
0.97% (ss, 1.32 V, -40 C), and with the 1 us ramp at most 0.02%, on the
extracted core.

``make estimate`` draws 1024 columns at tt from the extracted offset, gain and
noise runs. Its figures are from the previous version's runs. The 40 offset samples have a mean of -0.296 mV and a sigma of
0.187 mV, the gain has a relative sigma of 0.096%, and the temporal noise is
152 uV rms at 27 C and 168 uV rms at 85 C, all referred to the input.

Layout
~~~~~~

The core is 187.9 x 154.8 um (29083 um2), with the OTA as a 30.0 um wide
strip beside local_bias and bank_bias. The core run ends in SIGNOFF PASS: the kit's
DRC is clean, LVS matches and our own LU.b and wide-metal checks find no
violation.

.. image:: core_layout.png
   :width: 400
   :alt: layout of the core

Curves
------

``make datasheet`` runs the loop, noise, start-up and model benches at tt,
slow and fast into build/datasheet, and then ``doc/plot_datasheet.py`` reads
those runs and the tracking table build/tracking/tracking.csv. The noise and
start-up curves were drawn from this version's runs of those two benches
(``doc/plot_datasheet.py --only noise startup``), and the others by ``make
datasheet`` on the previous version.

.. image:: ds_tracking.png
   :alt: zero and second pole over crossover, and phase margin, with and without tracking

The compensation zero and the second pole over the crossover frequency, and
the fitted loop's phase margin in amplify with 0.9 V out, at the three
corners and the five crossings (``make tracking``, doc/tracking.rst). With
tracking the margin stays between 84 and 95 degrees. With the Rz gates held
at vtrack's tt level by the bench it falls to 40 degrees at slow and 30 at
slow_fast_passives (43 and 35 on the transistors' own loop), where the zero
drops far below the crossover.

.. image:: ds_loop_gain.png
   :alt: loop gain magnitude and phase in amplify and reset at tt, slow and fast

Loop gain of the column (extracted) by double injection, in amplify with the
output at 0.9 V and in reset. The reset state, with Cc2 and Rz2 switched in,
holds the least margin at every corner.

.. image:: ds_noise.png
   :alt: parts of the input-referred noise at tt, slow and fast

Parts of the input-referred noise estimate at 85 C (extracted). The part
frozen at the end of reset dominates. The total sums the parts as
independent, and the last group adds the Cauchy-Schwarz bound of their
cross terms, an upper end rather than an estimate.

.. image:: ds_startup.png
   :alt: supply and tail current during a 1 us supply ramp

Supply and tail current of the column (extracted) for a 1 us ramp. The dots
mark the reading 5 us after vdd crosses 1.08 V, where the bias row is
judged. The tail current overshoots to about twice its final value as the
ramp ends and is within 2% of it 2 us after the ramp starts.

.. image:: ds_step.png
   :alt: output step of the transistors and the model at tt, slow and fast

The 0.6 V output step from the start of amplify, transistors (extracted)
against the model, with their difference below on a log scale. The model's
settling error at 500 ns is within 0.008 mV of the transistors' at every
corner. It reaches 0.6 mV of its final value 4.7% and 6.8% early at tt and
slow and 5.8% late at fast. The final levels differ by about 1 mV, mostly
the model's closed-loop gain.

.. image:: ds_linearity.png
   :alt: static deviation of the output from the end-point line

Static deviation of the output from the line through its values at 0.3 and
0.9 V (model). The model's open-loop DC gain at 0.3, 0.6 and 0.9 V out is
interpolated in dB, and beta is Cf / (Cf + Cs + Cin). The deviation stays
within 0.07 mV at tt and 0.23 mV at slow. At fast it reaches -0.69 mV near
0.5 V, because the open-loop gain at 0.3 V out is only 52 dB there, where
the driver's self-cascode is near the edge of saturation.

Open items
----------

- rst and rst_b are made in the column from rst_in, and rst_b follows rst
  by 26, 69 and 14 ps at tt, slow and fast (skew bench, extracted core and
  switch). The replica switch S_cm cancels the reset switch's charge
  exactly only with the two aligned. A late rst_b costs 0.28, 0.00 and 1.9 mV
  of dark output per ns, an early one 46, 16 and 94 mV per ns
  (skew_sensitivity in signoff/bank.toml), so the residual skew moves the
  dark level by at most 0.03 mV. It stays an open item until the digital
  CDS subtracts each column's reset level.
- With the output at 0.9 V the replica is off by up to -3.7% at these
  corners and -8.3% at fast_hot_low, because M7's own drain conductance
  moves the current of M6 and MT2 can't follow it. No row holds this figure.

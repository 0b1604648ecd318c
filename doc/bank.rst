The bank of 64 columns
======================

The bank tiles the column into 64 strips at a 30 um pitch, the width of the
OTA strip as drawn, on one shared bias. bank_bias sits in a strip of its own
beside the left pads. Each column strip holds the network (Cs, Cf, S_rst and
the replica S_cm with Cp), local_bias, the OTA and the strip's supply
decoupling (``bank_column`` in cells/column.spice). The single column of the
specification is the same design as a bank of one: core holds bank_bias, one
local_bias and the OTA, and every locked row is judged on it
(signoff/enkolo.toml and signoff/core.toml).

::

    pads  +------+------------------------------------------------+  pads
    vdd   | bank | column 0 | column 1 |   ...   | column 63      |  vdd
    vss   | bias | 30 um    |          |         |                |  vss
          +------+------------------------------------------------+
           vcm, rst_in and the bias lines enter beside bank_bias

Shared bias
-----------

bank_bias is the column's regulated beta multiplier with its start-up, now
sized for 64 tails. vbp of a full bank carries 48 pF of tail gates, which
becomes the regulation loop's dominant pole, so the amplifier runs at about
6 uA. A boost (XM41 to XM47) turns on only while the multiplier runs below its
current. It pulls vbp and vbpc down at 28 to 43 uA and lifts the gate line, so
that start-up is a slew of about 0.7 V/us followed by the loop's settling
(schematic bank_startup runs while it was sized).
The start-up kicks vbp and vbpc together from a mirrored 1 uA branch, since
the multiplier's cascodes stay off until vbpc comes down, and lets go once
vbp nears its level. In a bank of one the 2.2 pF of XM12 on vbp is the
dominant pole instead.

vbp and vbpc run along the bank as shared voltages. Each column takes its
other references from one distributed current: XM33, one tail unit on vbp,
feeds the NMOS diode XM34, whose gate vbn runs along the bank beside its own
source return vsn. vsn starts at bank_bias's vss tap and carries only the
mirror currents, so the rails' drop does not reach the mirrors' gate-source
voltage.

Local references and reset phases
---------------------------------

local_bias is drawn once per column. XM35 mirrors vbn against the column's
own vsn tap into M7's gate diode XM36 (vbp_out), and XM37, one unit of M7,
feeds the tracking chain and stack whose top is vtrack. The replica MT2
stands beside its own M6, so a column's kick stays in its own references.
MT3 is 5.2 um wide at the same 2 um length as Rz1 and Rz2, which gives the
stack 32.5 mV of margin at slow_hot on the extracted core (``make
crossings``), against 7 mV before, because the bank's rails and bond wires
take about 4.5 mV of it.

rst and rst_b are made in each column from rst_in. Two inverters square
rst_in up first, then rst goes through two inverters and rst_b through an
always-on transmission gate and one inverter, each loaded alike. rst_b is
made to cross slightly late, because the switches' dummies take back the
charge of a late rst_b and not of an early one. The skew bench reads 26, 69
and 14 ps at tt, slow and fast on the extracted core and switch, and
skew_sensitivity reads 0.28, 0.00 and 1.9 mV of dark output per ns on the
late side against 46, 16 and 94 mV per ns on the early side, so the
residual moves the dark level by at most 0.03 mV. vcm is decoupled by 1 pF in
every column against the charge of 64 replica switches opening together.
In bank_kick it still follows the rails by 17 to 19 mV at the rst edge and
moves by at most 0.6 mV from the pixel step on.

Every strip carries 500 um2 of NMOS gate between vdd and vss (6.3 pF at tt
in an ngspice AC run of the device alone).
The current of every column steps when rst falls, and without it the rails
rang 30 to 60 mV on the bond wires and each column froze a different part
of that (doc/failures.rst).

Netlist
-------

cells/bank.spice is typed out by ``python3 -m enkolo.bank_netlist``, which
also writes benches/bank_kick.spice and benches/bank_gradient.spice, and
tests/test_bank_netlist.py fails when a committed file differs from the
script's output. The bank_gradient deck has fields for the leaves and for
XM35's fingers, which enkolo/bank_gradient.py fills in before it runs. The decks include cells/column.spice and cells/bank.spice,
and signoff/bank.toml supplies the leaves ota, local_bias, bank_bias and
tgate, each extracted where it is drawn.

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - vdd_left, vss_left
     - ends of the analog rails beside bank_bias, one pad each
   * - vdd_right, vss_right
     - ends of the rails past column 63, one pad each
   * - vcm
     - 0.3 V reference, entering beside bank_bias
   * - rst_in
     - reset input of every column's buffers, entering beside bank_bias
   * - pix0 to pix63
     - column lines
   * - out0 to out63
     - column outputs

Every strip taps the rails at its middle, so the rails have one resistor
per pitch and half a pitch at each end. The lines start at bank_bias's strip
and have one resistor and one capacitor per pitch, worst case from the kit's
extraction rules. vbn runs beside vsn and takes its capacitance to it, and
the other lines load the local vss.

.. list-table::
   :header-rows: 1

   * - Net
     - Metal
     - Per pitch
   * - vdd, vss
     - TopMetal2, 10 um at 15 mOhm/sq
     - 45 mOhm
   * - vbp, vbpc, vbn, vcm, rst_in
     - Metal4, 1 um at 1 um spacing over Metal3
     - 3.09 Ohm, 7.5 fF
   * - vsn
     - TopMetal1, 8 um
     - 79 mOhm, 12 fF

Benches and rows
----------------

The bank's rows are the project's own, in signoff/bank.toml with the lock's
three corners. The specification's rows stay on the single column.

- bank_kick hangs each of the four pads on 1 nH and 0.5 Ohm of bond wire and
  gives every output its 1 pF cap_cmim. Column 0 stays dark while 63 columns
  step 0.6 V at the output 10 ns after rst falls. Every column's output 500 ns
  after rst falls is compared with its own value 3 us later. The column lines
  are ideal steps through 3.8 kOhm into 1.5 pF, which matches the bench
  pixel's follower at tt, in place of 64 source followers. Column 0 is the
  dark column because, with dark columns at 0, 32 and 63 together, it read the
  largest error at fast. The bench prints the peak excursion of every shared
  line from just before rst falls and from the pixel step on, the figures of
  columns 0, 32 and 63, and the supply power over 64 columns.
- bank_gradient keeps all 64 columns dark and prints, for columns 0, 32 and
  63, the current each takes from the gate line (the drain current of XM35
  in its local_bias, found by its nets in the netlist by
  enkolo/bank_gradient.py), vtrack and the dark output 500 ns after rst
  falls, with their spreads. Its row holds the current's spread to 1%, half
  of the tails' own share of the rails' drop.
- bank_startup ramps the supply of 64 OTAs, each with its local_bias, on one
  bank_bias from 0 V in 1 us, and compares the first and last column's tail
  current and vtrack 5 us after the supply crosses 1.08 V with their settled
  values and with a bank of one started by force (enkolo/startup.py).
- bank_bias_loop breaks the regulation loop at the amplifier's output in a
  flat copy of the netlist and loads vbp with the tails of 64 OTAs
  (enkolo/bias_loop.py).
- skew_sensitivity sets rst_b of one column of the bank's leaves 0.25 ns
  early, aligned and late against its rst and prints the dark output, with no
  row.

Results
-------

The figures below are from ``signoff run signoff/bank.toml`` on this version
(``make test``), with every leaf (ota, local_bias, bank_bias and tgate)
extracted from its layout.

.. list-table::
   :header-rows: 1

   * - Row or figure
     - Limit
     - tt
     - slow
     - fast
   * - bank_kick_stepping: worst stepping column at 500 ns (mV)
     - 0.6
     - 0.086 (31)
     - 0.045 (31)
     - 0.223 (1)
   * - bank_kick_dark: dark column 0 at 500 ns (mV)
     - 0.3
     - 0.085
     - 0.048
     - 0.250
   * - error of columns 0, 32 and 63 at 500 ns (mV)
     -
     - 0.085, 0.086, 0.076
     - 0.048, 0.045, 0.037
     - -0.250, -0.200, -0.219
   * - bank_power: analog power per column (mW)
     - 0.15 at tt
     - 0.093
     -
     -
   * - bank_gradient: spread of the gate-line current (%)
     - 1
     - 0.20
     - 0.19
     - 0.22
   * - spread of vtrack over columns 0, 32 and 63 (mV)
     -
     - 2.1
     - 1.4
     - 2.9
   * - spread of the dark output over columns 0, 32 and 63 (mV)
     -
     - 1.3
     - 0.8
     - 2.6
   * - bank_startup: bias error 5 us after the crossing (%)
     - 2
     - 0.13
     - 0.05
     - 0.38
   * - bank_bias_loop: phase margin (deg)
     - 60
     - 81.2
     - 83.4
     - 80.6
   * - bank_bias_loop: crossover (MHz)
     -
     - 0.18
     - 0.19
     - 0.18

The analog bank draws 0.093 mW a column at tt, against 0.115 mW for the
single column with a bias of its own and 0.124 mW for today's core, whose
bank_bias serves one column. Most of the 0.25 mV dark error at fast is the
output's leakage drift between the read and the final value, not the kick.
bank_startup's first and last columns read alike, because its bench has no
line resistance between them; the rails' and lines' effect along the bank is
bank_gradient's.

Peak excursion of the shared lines in bank_kick (mV), from just before rst
falls and from the pixel step on:

.. list-table::
   :header-rows: 1

   * - Line
     - tt
     - slow
     - fast
   * - vdd at column 32
     - -17.5 / 0.20
     - -17.9 / 0.37
     - -17.6 / 0.15
   * - vss at column 32
     - 17.8 / -0.78
     - 18.9 / -0.70
     - 17.6 / -0.52
   * - vbp
     - -17.0 / -1.04
     - -17.2 / -1.39
     - -17.1 / -0.48
   * - vbpc
     - -13.2 / -7.72
     - -14.3 / -14.4
     - -13.1 / -3.34
   * - vbn
     - 17.9 / -2.70
     - 18.9 / -2.50
     - 17.0 / -2.87
   * - vsn
     - 15.7 / -0.43
     - 16.8 / -0.37
     - 14.7 / -0.34
   * - vcm
     - 17.5 / 0.56
     - 18.6 / 0.58
     - 17.0 / 0.32
   * - rst_in, after its own edge
     - 0.02
     - 0.03
     - 0.03

The lines follow the rails at the rst edge and return before the read. The
pixel step itself moves vbpc by up to 14.4 mV at slow, through the tails'
gate-drain capacitance, and the rows hold with it.

CPU time
--------

Each bank run is one ngspice process on one thread. The times below are
the wall times of the CI run's folders, with 12 runs sharing 8 cores, so
they are upper bounds on the CPU time.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt (s)
     - slow (s)
     - fast (s)
   * - bank_kick, 64 columns, 3.3 us
     - 676
     - 1030
     - 1163
   * - bank_gradient, 64 dark columns, 0.8 us
     - 399
     - 606
     - 697
   * - bank_startup, 64 OTAs and a forced bank of one, 13 us
     - 1338
     - 1513
     - 983
   * - bank_bias_loop
     - 465
     - 395
     - 435

That is at most 162 CPU minutes for the bank's configuration, about 29
minutes on 8 cores with the longest run at 25.2 minutes. The whole of
``.ci/run`` took 39 minutes on 8 cores (220 minutes of user time), against
20 minutes for the previous version on the machine of its own CI run. The
machine accounts for that: bank_bias_loop at tt, run alone with ``signoff
sim``, took 8.5 CPU minutes here for the previous version and for this one
alike. Run alone on one thread, bank_bias_loop took 29 to 46 s and bank_kick
97 to 154 s in earlier runs on another machine with the schematic leaves,
so the sharing inflates these figures.

Open items
----------

- rst_b follows rst by 14 to 69 ps in every column (skew bench), and the
  replica switch cancels the reset switch's charge exactly only with the two
  aligned. The residual stays in signoff/pending until the digital CDS
  subtracts each column's reset level.
- The bank itself is not drawn, and the strip's network and decoupling are
  schematic. local_bias is drawn 64.9 um wide beside the OTA for the core,
  so the bank's 30 um strip needs it drawn again to the pitch (its 6569 um2
  would stand about 220 um tall there).
- The comparator, bank_logic and the conversion are not built yet.

Netlist of the 64-column bank
=============================

The bank is one bank_bias and 64 column strips on shared rails and lines.
cells/bank.spice is typed out by ``python3 -m enkolo.bank_netlist``, which
also writes benches/bank_kick.spice and benches/bank_gradient.spice, and
tests/test_bank_netlist.py fails when a committed file differs from the
script's output. Each strip is ``bank_column`` in cells/column.spice: the
network, local_bias and the ota. The decks include cells/column.spice and
cells/bank.spice, and signoff/bank.toml supplies ota, local_bias, bank_bias
and tgate. Core is not defined there, and ngspice accepts the unused
``column`` that names it.

Ports
-----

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
     - reset input of every column's local buffers, entering beside bank_bias
   * - pix0 to pix63
     - column lines
   * - out0 to out63
     - column outputs

Wires
-----

bank_bias sits in a strip of its own between the left pads and column 0. Every
strip taps the rails at its middle, so the rails have one resistor per 30 um
pitch and half a pitch at each end. The lines start at bank_bias's strip and
have one resistor and one capacitor per pitch. The values are worst case from
the kit's extraction rules.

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

vsn starts at bank_bias's own vss tap, where the gate line's diode returns,
and carries only the mirror currents. vbn runs beside it and takes its
capacitance to it. The other lines load the local vss.

Benches
-------

Both benches hang each pad on 1 nH and 0.5 Ohm of bond wire, and give every
output its 1 pF cap_cmim. The column lines are ideal steps through 3.8 kOhm
into 1.5 pF, which matches the pixel bench's follower at tt.

- bank_kick steps 63 columns by 0.6 V at the output 10 ns after rst falls and
  keeps column 0 dark. Every column's output 500 ns after rst falls is
  compared with its value 3 us after it. The post script enkolo/bank_figures.py
  prints the worst stepping and dark errors, the figures of columns 0, 32 and
  63, the supply power per column and the peak excursion of every shared line,
  once from just before rst falls and once from the pixel step on.
- bank_gradient keeps all 64 columns dark. It prints the currents of M7's gate
  diode and of the tracking stack in reset, and the dark output 500 ns after
  rst falls, of columns 0, 32 and 63, with their spreads.

Column 0 is the dark column because, in a run with dark columns at 0, 32 and
63, it read the largest error at fast (-0.258 mV against -0.214 and -0.179 mV).
At tt the three were within 3 uV.

The decks converge currents to 100 pA (abstol). With the default 1 pA the
slow corner took about 12 Newton iterations a time point against 2.5 at tt,
and the kick ran 831 s. The figures of the rows moved by less than 1 uV.

Results
-------

Schematic runs of ``signoff sim signoff/bank.toml BENCH --corner CORNER
--schematic`` on this version, with the bank_bias and local_bias of the bias
split:

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - tt
     - slow
     - fast
   * - worst stepping column, error at 500 ns (mV)
     - 0.6
     - 0.0119 (63)
     - 0.0150 (34)
     - 0.2091 (1)
   * - dark column 0, error at 500 ns (mV)
     - 0.3
     - 0.0139
     - 0.0066
     - 0.2577
   * - spread of the local currents (%)
     - 1
     - 0.20
     - 0.19
     - 0.21
   * - power per column (mW)
     - 0.15 at tt
     - 0.093
     - 0.057
     - 0.142
   * - dark output of columns 0, 32, 63 against vcm (mV)
     -
     - -1.5, 4.9, 7.1
     - -0.1, 1.8, 1.9
     - -7.7, 9.4, 18.9
   * - CPU time of bank_kick, bank_gradient (s)
     -
     - 97, 61
     - 111, 72
     - 154, 109

Power is 0.093 mW per column at tt, against 0.115 mW of the single column
with its own bias. At fast most of the 0.26 mV dark error is the output's
leakage drift between the read and the final value, not the kick.

.. list-table::
   :header-rows: 1

   * - Peak excursion (mV)
     - tt
     - slow
     - fast
   * - vdd at column 32, from rst falling / from the step
     - 33.4 / 0.15
     - 26.0 / 0.35
     - 41.7 / 0.10
   * - vss at column 32
     - -30.3 / -0.77
     - -20.4 / -0.74
     - -56.8 / -0.50
   * - vbp
     - 31.7 / -1.19
     - 25.0 / -1.51
     - 39.1 / -0.61
   * - vbpc
     - 19.7 / -8.14
     - -15.3 / -15.5
     - 22.4 / -3.61
   * - vbn
     - -30.4 / 0.18
     - -20.7 / 0.21
     - -58.3 / -0.16
   * - vsn
     - -31.0 / -0.32
     - -21.1 / -0.31
     - -59.3 / -0.21
   * - vcm
     - -30.6 / 0.33
     - -20.4 / -0.39
     - -58.7 / 0.40
   * - rst_in, after its own edge
     - 0.008
     - 0.008
     - -0.004

Open items
----------

- The rails bounce by 30 to 60 mV during the 2 ns rst edge, because the bank
  has no decoupling between vdd and vss behind the bond wires. Every line
  follows the rails, and each column samples the bounce at a slightly
  different moment, so the dark output varies by 8.7 mV along the bank at tt
  and 26.6 mV at fast. The spread is fixed per column, so the digital CDS
  removes it, but it uses up part of the reset window (-18.75 mV at the
  output). In trial runs at fast the spread fell to 10.3 mV with ideal bond
  wires and to 7.8 mV with 5 pF between vdd and vss in every strip, while
  removing the resistance of the rst_in or the vcm line left it above 21 mV.
- bank_gradient probes M36 and MT1 of local_bias by their schematic names.
  Once local_bias is drawn and extracted, those probes no longer exist and the
  run fails until the bench finds the devices by net.

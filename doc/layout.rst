Layout of the core
==================

core is a bank of one: the OTA, one column's local_bias and the bank's
bank_bias as three subcells, drawn by one Magic script each with the kit's
device generators (``layout/ota.tcl``, ``layout/local_bias.tcl``,
``layout/bank_bias.tcl``) and joined by ``layout/core.tcl``. The column's
switch tgate is drawn on its own by ``layout/tgate.tcl``. ``make layout``
runs the five scripts in their own folders under build/layout and copies
each GDS to build/gds, where ``layout/extblock.py`` adds the EXTBlock layer
over every rppd (bank_bias and core), which Magic does not write. No GDS is
kept in git. The column's capacitors stay schematic.

.. image:: core_layout.png
   :width: 600

``doc/core_layout.png`` is made from build/gds/core.gds by
``doc/render_layout.py`` (``make picture``).

.. list-table::
   :header-rows: 1

   * - Cell
     - Width (um)
     - Height (um)
     - Area (um2)
   * - ota
     - 30.00
     - 154.77
     - 4643
   * - bank_bias
     - 75.48
     - 91.98
     - 6943
   * - local_bias
     - 64.93
     - 101.17
     - 6569
   * - core
     - 187.91
     - 154.77
     - 29083
   * - tgate
     - 7.20
     - 8.69
     - 63

Sizes are read from the GDS of this version. The core's area is also the
figure core.area_um2 of ``signoff run signoff/core.toml``.

Floorplan
---------

The OTA script places every device by hand and lists its wires. The
bank_bias and local_bias scripts place their devices in rows from a table,
give each net a track of its own in the channel above or below each row,
and join a net's tracks on Metal4 columns whose positions are a
hand-written list. They print "no column for" or "clash on" when a change
no longer fits.

The OTA is a narrow strip, because a bank places many of them side by side
and shares one bank_bias. From the bottom up it holds the reset branch's
Cc2 (three 23.1 um units), Cc1, the NMOS row (Rz1 and Rz2, the driver M6 and
its cascode, the mirror, the reset-branch switch and its drive), the load
M7, the two rows of the input pair and the row of tail segments.

local_bias sits to the OTA's left with a 10 um gap, raised so that the
replica MT2 is level with M6. From the bottom up it holds vcm's 1 pF
capacitor, the four PMOS rows of MT1 and its mirror diode XM40 (with M7's
gate diode XM36 and XM37 in the first and the reset buffers' PMOS in the
last), the reset buffers' NMOS with XM35, the row of XM38, XM39 and MT3,
and the row of the cascodes with MT2 and its cascode at the right end.
vbn, vsn and rst_in enter on its left side, and vbp_out, vtrack, rst,
rst_b and vcm leave on its right.

bank_bias sits to the left of local_bias with a 7.5 um gap and its vdd
rail on local_bias's. In each gap every net runs on a Metal4 track of its
own between Metal3 runs to the pins. vsn is joined to vss in the left gap,
because core is a bank of one. vbp and vbpc pass on Metal3 above
local_bias to the OTA. rst and rst_b climb to Metal5 in the right gap and
cross the OTA above its capacitors to its pins on the far side, on paths of
the same length.

Matching
--------

- The input pair is a cross-quad: each of the two rows is one 18-finger
  device with a dummy at each end, four fingers of one half, eight of the
  other and four of the first again, with the halves swapped between rows.
  The pair has its own NWell on the tail.
- The mirror halves run ABBA on shared diffusion, their cascodes ABBAABBA.
- The six tail segments stand in one row over the pair's centre.
- Rz1 and Rz2 sit side by side at L = 2 um, unrotated like MT3, which has
  the same length. MT2 faces M6 across the gap at M6's height, with the
  same 1 um and 5 um fingers, unrotated like M6.
- In local_bias, MT1 surrounds its mirror diode XM40 in four rows.
- In tgate, the NMOS dummies stand beside the switch on their own sides,
  the a dummy on the a side and the b dummy on the b side, and the PMOS
  row above repeats the order. The switch's contacts cover 40% of its
  width, which cut the coupling from a to b, in parallel with Cf in S_rst,
  from 1.4 to 0.8 fF.
- In bank_bias, XM5 and XM6 of the multiplier are ten units in the order
  b b a b b b b a b b. XR1 with XR3 and XR2 with XR4 are side by side in
  one resistor array of equal segments.

The long rppd resistors are drawn as straight segments in series (4 x 17.75,
5 x 14.2 and 5 x 20 um). Each extra segment adds the resistance of two heads,
so the drawn XR2, XR4 and XR6 are about 1.1% above the schematic's value and
XR1 and XR3 1.5% (XR1 36.75 against 36.19 kOhm in a scratch DC simulation of
the drawn segments with the typical models). XR5, which sets the
current, is one segment. The extracted core carries this shift into every
bench.

Checks
------

``signoff run signoff/core.toml`` runs the kit's DRC and LVS on core, the
extraction of its capacitance, the loop phase margin on the extracted
netlist at tt, slow and fast, and our own rule script.
``signoff run signoff/local_bias.toml`` checks local_bias alone in the same
way, with its own row: the tracking stack's margin (vdd less vtrack less
MT1's saturation voltage) must be at least 15 mV at every corner at -40 and
85 C, with the current from a bank_bias. The bank's rails and bond wires
take about 4.5 mV of it.

Our own rule script, ``enkolo/rules.py``, measures two of the kit's rules on
the GDS and prints every violation with its rule, layer and place:

- LU.b: every part of an N+ Activ area outside an NWell must lie within
  20 um of a pSD substrate tie. The ties are grown by a 64-sided polygon
  inscribed in the 20 um circle, and any N+ area left uncovered is a
  violation.
- Wide-metal spacing: 0.22 um on Metal1 beside a line wider than 0.3 um and
  0.24 um on Metal2 to Metal5 beside a line wider than 0.39 um, over a
  parallel run above 1 um; 0.6 um where width and run both pass 10 um; 5 um
  on TopMetal2 beside a line wider than 5 um over a run above 50 um.

The script differs from the kit's deck in three places, each on the strict
side:

- The deck flags only N+ shapes that touch no grown tie at all, so a strip
  whose far end lies beyond 20 um passes there. The script flags the part
  beyond 20 um.
- The deck grows the ties as an octagon in 0.5 um steps, which reaches up to
  about 21.6 um in some directions.
- Two wide lines too close to each other shield themselves in the deck's
  check and pass. The script counts each such pair once.

Before it measures, the script checks that the GDS top cell carries a label
for every port of the netlist that the other checks simulate, so its figures
belong to the same cell.

Layout of the core
==================

core holds the OTA and its bias as two subcells, drawn by one Magic script
each with the kit's device generators (``layout/ota.tcl``, ``layout/bias.tcl``)
and joined by ``layout/core.tcl``. ``make layout`` runs the three scripts in
their own folders under build/layout and writes build/gds/core.gds, after
``layout/extblock.py`` has added the EXTBlock layer over every rppd, which
Magic does not write. No GDS is kept in git. The switches and capacitors of
the column stay schematic.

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
   * - bias
     - 65.98
     - 100.16
     - 6609
   * - core
     - 105.98
     - 154.77
     - 16403

Sizes are read from the GDS of this version. The core's area is also the
figure core.area_um2 of ``signoff run signoff/core.toml``.

Floorplan
---------

The OTA script places every device by hand and lists its wires. The bias
script places its devices in rows from a table, gives each net a track of
its own in the channel above or below each row, and joins a net's tracks on
Metal4 columns whose positions are a hand-written list. It stops with
"no column for" or "clash on" when a change no longer fits.

The OTA is a narrow strip, because a bank places many of them side by side
and shares one bias block. From the bottom up it holds the reset branch's
Cc2 (three 23.1 um units), Cc1, the NMOS row (Rz1 and Rz2, the driver M6 and
its cascode, the mirror, the reset-branch switch and its drive), the load
M7, the two rows of the input pair and the row of tail segments. The bias
block sits to its left with a 10 um gap, raised so that the replica MT2 is
level with M6 and MT3 level with Rz1 and Rz2. Each bias line and supply
leaves the bias block on Metal3, runs on its own Metal4 track in the gap
and enters the OTA on Metal3.

Matching
--------

- The input pair is a cross-quad: each of the two rows is one 18-finger
  device with a dummy at each end, four fingers of one half, eight of the
  other and four of the first again, with the halves swapped between rows.
  The pair has its own NWell on the tail.
- The mirror halves run ABBA on shared diffusion, their cascodes ABBAABBA.
- The six tail segments stand in one row over the pair's centre.
- Rz1 and Rz2 sit side by side at L = 2 um, facing MT3 across the gap. MT2
  faces M6 with the same 1 um and 5 um fingers, unrotated like M6.
- In the bias block, XM5 and XM6 of the multiplier are ten units in the
  order b b a b b b b a b b. XR1 with XR3 and XR2 with XR4 are side by side
  in one resistor array of equal segments, and MT1 surrounds its mirror
  diode XM40 in four rows.

The long rppd resistors are drawn as straight segments in series (4 x 17.75,
5 x 19.6 and 5 x 20 um). Each extra segment adds the resistance of two heads,
so the drawn XR1 to XR4 and XR6 are about 1.1% above the schematic's value
(XR1 50.5 against 49.9 kOhm in a scratch DC simulation of the drawn
segments with the typical models). XR5, which sets the
current, is one segment. The extracted core carries this shift into every
bench.

Checks
------

``signoff run signoff/core.toml`` runs the kit's DRC and LVS on core, the
extraction of its capacitance, the loop phase margin on the extracted
netlist at tt, slow and fast, and our own rule script.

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

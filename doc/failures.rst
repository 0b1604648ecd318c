Design failures
===============

Each failure met while designing the column, with its cause and fix. The
figures of the sections up to the tracking stack are from the schematic,
before the core was drawn. Figures before a fix come from scratch benches of
the block, or from ``signoff sim signoff/enkolo.toml BENCH`` on the version of
the day; figures after a fix come from ``signoff run signoff/enkolo.toml`` and
``make crossings`` on the version of the day. The README gives the figures of
this version, schematic and extracted.

Cutting the tail in reset moved the output
------------------------------------------

The first OTA cut its tail current to a sixth while rst was high, to slow the
unity-feedback reset loop down. In a scratch column bench with an ideal bias
and a 500 Ohm switch, the output then moved by -88 mV
at tt (-57 mV at slow, -115 mV at fast) when rst fell, with no pixel step.
Two effects added up. When the tail current returned, the pair's source moved
up by 70 to 80 mV and pushed charge from the inn-side gate onto inn. And in
reset the mirror diode's voltage fell by 130 to 160 mV while n1 stayed at the
driver's VGS, so the offset stored in reset was not the offset in amplify.

We keep the tail constant and slow the reset loop with a second Miller branch
(Cc2 with its own tracked Rz2) that is switched in only while rst is high.
Amplify keeps the planned compensation. In the same scratch bench the shift
with no pixel step fell to 0.05 mV or less, apart from the switch's own
charge.

Gate leakage drifted the output through Cf
------------------------------------------

At the fast corner (85 C) the tgate's NMOS dummy on inn, which is on during
amplify, leaks about 0.2 nA through its gate, and the inn-side pair gates
another 0.07 nA. That current can only flow through Cf, so the output drifted
by -1.5 mV/us in a scratch bench, and the settling figure (the output at
500 ns against the output 3 us after rst falls) read 3.9 mV against 0.6 mV.
At tt the drift was -0.19 mV/us.

inp is now sampled through a copy of S_rst onto a copy of Cs + Cf instead of
being tied to vcm. Both inputs then take the same leakage and the same switch
charge, and inn follows inp without any charge passing through Cf. The settling
bench then read 0.02 mV at fast; with the later gain stages it reads
0.185 mV, most of it the leakage difference between the two pair halves.

The amplify-state noise run counted leakage noise without bound
----------------------------------------------------------------

In amplify inn and inp float, so .noise shows the gate current's shot noise
integrating on them as a 1/f^2 spectrum, and the first noise sum (``signoff
sim`` of the noise bench at tt, 85 C, with an ideal bias) read 554 uV.
In a real readout that integration starts when rst falls and lasts 500 ns.
Below 1 / (2 pi 500 ns) the estimate now takes the reset spectrum with the
double sample's weighting, and the bench pixel is replaced by a noiseless
source impedance, because its own noise is not the column's.

Bench DC paths moved by the gate leakage
----------------------------------------

The loop bench first set the amplify DC point with 1 TOhm resistors. Tens of
picoamperes of gate current through them moved inn by volts. The DC loop is
now closed through 1 GH inductors, with a DC source setting the output level.

Open-loop gain left no margin on the gain row
---------------------------------------------

With a plain NMOS driver (L = 1 um) and mirror (L = 2 um) the OTA's DC gain was
about 58 dB, and the gain bench (ideal bias) read 3.956 at tt and 3.949 at fast,
against 3.94 to 4.06. An NMOS with 0.3 V across it reaches a gm/gds of only 25
to 35 at any length, so a longer device gained 1.5 to 2 dB at most. The driver
and the mirror are now self-cascodes (a long lower device under a wide short one
on the same gate), M7 runs at half density to stay saturated at 0.9 V out, and
the gain bench now reads 3.978 to 3.991.

An earlier version of this note gave the DC gain as 68 to 76 dB from scratch
benches. The loop bench does not bear that out. It reads the loop gain at
1 kHz, the lowest point of its sweep, and in amplify that is 48 to 52 dB at tt,
45 to 54 dB at slow and 35 to 45 dB at fast (``signoff sim signoff/enkolo.toml
loop --schematic`` at each corner). With the feedback factor of about 0.19,
the OTA's open-loop gain is about 62 to 66 dB at tt and 50 to 60 dB at fast.
At fast the phase at 1 kHz is still +27 to +29 deg, so even that point is not
the DC gain. The figures were printed as dc_loop_gain_*_db and are now
loop_gain_1khz_*_db, with the phase beside them.

The tracking replica was left behind by the driver
--------------------------------------------------

When M6 became a self-cascode, the bias block's MT2 was still a single device.
V(n1) and VGS(MT2) then differed, Rz no longer tracked 1/gm6, and the reset
margin at slow fell to 52 degrees. MT2 is now a quarter-width copy of both
driver devices, and the margin is 64 degrees. The replica must change with the
driver, and the comment beside M6 says so.

The reset margin at slow depended on the real bias current
----------------------------------------------------------

The reset branch was first tuned with an ideal bias that gave the tracking
stack 0.7 of its typical current at slow. The real bias gives it 0.59, so Rz2
was larger at slow and the reset margin was 56.5 degrees. Rz2 was widened from
2.2 to 2.6 um and its switch from 1 to 2 um, which gives 64 to 68 degrees at
the three corners.

The reset loop lost margin with slow devices and best-case passives
-------------------------------------------------------------------

The first run of the crossings found the reset margin at 55.8 degrees with ss
devices at 1.08 V and -40 C but best-case resistors and capacitors. The
constant-gm bias gives its highest current with the lowest rppd, Cc is 10%
low, and the reset crossover rose to 48 MHz. Cc2 was raised from 1.44 to
2.4 pF and Rz2 widened from 2.6 to 3.2 um, which gave 68 degrees there.

The tracking stack ran out of headroom at two crossings
-------------------------------------------------------

The same run found MT1 below saturation at slow_hot (ss, 1.08 V, 85 C) by
65 mV and at slow_fast_passives by 14 mV, so vtrack sagged and Rz stopped
tracking there. MT3 was widened from 2 to 4.5 um, which lowers its VGS, and
Rz1 and Rz2 were widened to 3.3 and 5.9 um to keep their on-resistance. The
tightest stack margin is now 7 mV (slow_hot), and the reset margin is 66 to
78 degrees at the three corners and the five crossings.

Generator defaults broke the kit's DRC
--------------------------------------

A lone transistor from Magic's generator, with its default options, failed
the kit's DRC: its source and drain via columns end 0.15 um from the gate
bar (M2.b), a one-finger device leaves gate pads below the Metal2 minimum
area (M2.d), and the heads of rppd and the contacts of 0.15 um and 0.3 um
fingers are below the Metal1 minimum area (M1.d). The layout scripts call
the generator with ``viasrc 0 viadrn 0``, draw their own Metal2 straps
inside the active area, and widen or pad whatever is left below the minimum
area. ``signoff run signoff/core.toml`` now finds no DRC error.

Device probes do not survive extraction
---------------------------------------

The startup bench read the tail current and MT1's saturation voltage from
device probes such as ``@n.xcolumn.xcore.xota.xmts1.nsg13_lv_pmos[ids]``.
The extracted core is flat, numbers its devices afresh and has one device
per finger, so the probes named nothing. The benches that need a device's
current (startup, replica, bias_loop) are now command benches that find the
devices by their nets, in the schematic or the extracted netlist alike
(``enkolo/netlist.py``), and sum every finger.

Inner-net probes inside the column
----------------------------------

With the extracted core, the settling bench stopped with "no such vector"
for ``v(xcolumn.xcore.xota.n1)``. The extracted net is ``xota_n1``, and
signoff renames a probe of an inner net only where the core is instantiated
in the deck itself, not inside the column subcircuit. The settling deck now
places the column's network and core directly, and probes
``v(xcore.xota.n1)``.

The start-up fault only reached the schematic
---------------------------------------------

Once the core was drawn, the planted fault ``dead_startup``, which patched
cells/bias.spice alone, no longer reached the netlist that the benches
simulate, and the fault run stopped on a layout that did not match. The
patch now makes the same slip in cells/bias.spice and layout/bias.tcl, and
the fault rebuilds the layout.

Cc2 trimmed too far
-------------------

Before the layout, Cc2 was cut from 2.4 to 1.8 pF with Rz2 at 4.0 um, which
kept the schematic's reset margin at 64.4 degrees or more at the corners and
crossings. With the core drawn and extracted, ``make crossings`` measured
61.2 degrees at slow_fast_passives, where the constant-gm bias runs its
highest current into the smallest capacitors. Cc2 is back at 2.4 pF, drawn
as three 23.1 um units so that the OTA strip keeps its width, and Rz2 is
4.6 um, which gave 69.2 degrees or more on the schematic at every corner and
crossing (scratch sweep of Rz2 and Cc2 with the loop bench).

A measure read as an ngspice error
----------------------------------

The model bench stopped on its first settling run, because enkolo/spice.py
took any line that began with "error" for an ngspice error, and the deck
prints error_400ns_mv. Only a whole word "error" counts now.

The model's loop fitted to the wrong response
---------------------------------------------

The first fit matched the OTA's open-loop response with inp held at AC
ground. Its loop then had 71 degrees of margin at tt against the
transistors' 87, because in the column inp rides on Cp and follows inn by
13% through the pair's gate-to-tail capacitance. The elements are now
fitted to the loop gain of the loop bench, with the Miller capacitor and
gm1 held at their own measured values, and inp's share is a parameter of the
model.

The inputs' leakage from operating-point currents
-------------------------------------------------

The first model took the leakage into inn and inp from the currents into
each port at the operating point. At fast the two are about 0.3 nA each and
nearly cancel, and the model's held output drifted at -0.18 mV/us where the
transistors drift at +0.13 mV/us, which put 0.5 mV on its settling error.
The bench now measures the drift of a column held in amplify with 0.9 V out
and gives the model the current on inn that makes it.

The model settled late at fast
------------------------------

The model's own row on the settling time, within 10% of the transistors',
was met at tt and slow and missed at fast (+11.6%). These were tried, each
at the three corners:

- a square-law driver and a tanh first stage (+132% at fast, most of it
  from the leakage above)
- M6's current against V(n1) from the large step (+30%)
- the first stage's measured current with n1 held, its sinking limit near
  ground, inp's coupling through the tail and Rz against its source level
  (+30%)
- the inputs' drift from a held output (+13.7%)
- gm1 held at the measured stage's own slope, so that the pair saturates
  where it does on the bench (+6.8% at fast but -10.4% at slow, with a loop
  6% faster than the transistors')
- gm1 held as above with the driver's gate-drain capacitance Cgd fitted
  between n1 and out, which cut the fit's phase misfit from about 7 to 2.5
  degrees at tt (+11.6% at fast, -5.6% at tt, -7.3% at slow)

Two more causes were checked and ruled out: Rz moved by the transistors'
own vtrack excursion (+15.5%), and a mirror that turns off slower than it
turns on (+11.7%).

Cause: the first stage's sinking current counted the mirror's output
conductance twice. The floor run measures the sinking current against
V(n1) with the pair fully unbalanced (21.3 uA at fast), and its share fell
11% by the time n1 reached 0.31 V in the slew. The node equation of n1 also
takes G1 (V1 - V1q), the fitted conductance at n1 (15.4 uS at fast), which
alone accounts for 9 of those 11 points. With the pair's and the mirror's
currents probed in the settling run at fast, the transistors' first stage
gave -10.4 uA at -61 mV input while the model's net current into n1 was
0.7 uA smaller. 100 ns into amplify the voltage across the model's Miller
capacitor was 13 mV (9 fC) short of the transistors', and the loop made that
up at its slow closed-loop rate of 15 to 20 ns.

Fix: the share now adds back G1's part, so that at full unbalance the
model's current into n1 equals the floor run's sinking current
(Column.sinking_share, with a test of that equality). The model bench then
gives -4.7% at tt, -6.8% at slow and +5.8% at fast (extracted core,
``signoff sim signoff/enkolo.toml model --corner CORNER``), with the settling
error at 500 ns unchanged within 0.001 mV.

Three other pieces were measured closer to the transistors during the
search but are not in the model: M6's current against V(n1) with the
output held (a DC sweep, whose slope at V1q is 233 uS against the fit's
197 uS), Rz at the device's own resistance (14.5 kOhm at V1q against the
fit's 18.5), and the dip of about 2 uA in M7's current while out rises,
from vbp_out kicked through M7's gate-drain capacitance (taken from the
transistors' run for the trial). With the fit as it is, each alone moves
the fast figure away: +57%, +19% and +62% with the fix above in place.
Before the fix, the three together, with gm6 and Rz held in the fit at
their measured values, gave +31%. The curve the model keeps, M6's current from the
large step, has a slope of only 95 to 180 uS within 10 mV below V1q at
fast, since n1 crosses that range within a few nanoseconds of the step; the
model's agreement on the settling time rests on the pieces as they are
together, not on each of them alone.

The shared bias fell below its level and recovered slowly
---------------------------------------------------------

With 64 OTAs on vbp, the first bank_bias with a 6 uA amplifier let the
start-up pull vbp down to 0.15 to 0.2 V. The multiplier's cascodes stay off
until vbpc comes down, and vbpc waited on the follower gate, 0.6 pF driven
by about 0.5 uA. Fix: a start-up kick on vbpc as well as vbp, mirrored from
one 1 uA branch so that its strength is set, released by vbp itself once it
nears its level. The follower gate's capacitor XC2 was cut to 10 x 10 um.
bank_startup then settles within 2% 2.5, 3.0 and 2.2 us after the supply
crosses 1.08 V at tt, slow and fast (``signoff sim signoff/bank.toml
bank_startup --schematic``).

The boost detector sat at its threshold
---------------------------------------

XM42, which sets the current the boost must exceed, sank 2.75 uA with three
1 um fingers, as much as XM41 copies from the amplifier in a settled loop,
because of its drain voltage. The boost then stayed half on and the bias
loop's gain fell from 31.7 to 17 to 20 dB. Two fingers restored 29.7 dB
(bank_bias_loop, schematic).

The bank's operating point failed
---------------------------------

The 64-column start-up deck spent about 70 s of a 216 s run in gmin and
source stepping from a supply at 0 V, and then failed them. It starts from
uic instead, since the supply ramps from 0 V anyway, and slow dropped to
132 s (schematic leaves).

The start-up kick leaked into vbp at fast
-----------------------------------------

Kick devices 20 um wide leaked 0.25 uA from vbp at fast and raised the
core's settling error at fast from 0.209 to 0.257 mV. Devices a quarter the
size on a longer diode brought it back to 0.220 mV (schematic). A 1u / 8u
kick diode XM52 then stopped the core's start-up run at slow with "timestep
too small" (reported on vcm), as did the slow_fast_passives crossing. XM52
is 0.5u / 4u, and the start-up deck has rshunt = 1e12.

The bank of one's regulation loop lost its margin
-------------------------------------------------

The 6 uA amplifier that the bank needs crosses over at 3.5 to 4 MHz when
only one OTA loads vbp, against 1.2 MHz before. On the extracted core the
own row bias_loop_stability read 58.75 deg at slow, against its 60 (68.3 on
the schematic). Removing every wire capacitance on vbp, vbpc and vbn
brought it only to 59.8 deg, so the wiring was not the cause. Fix: the vbp
decoupling XM12 doubled to 2.2 pF (four 5 x 10 um fingers), which puts the
crossover at 2.75 MHz and the margin at 69.3 deg at slow
(``signoff sim signoff/enkolo.toml bias_loop --corner slow``, extracted core).
With 64 OTAs the 48 pF of tails dominate anyway.

The reset buffers' skew followed the rst_in edge
------------------------------------------------

The first reset buffers in local_bias gave +35 ps of skew between rst and
rst_b with a 2 ns rst_in edge, because the inverter chain and the
transmission-gate path switched at different points of the slow ramp
(skew bench). Two inverters now square rst_in up before the paths split,
and the skew is 26, 69 and 14 ps at tt, slow and fast on the extracted
core and switch.

A bench net collided with the bank's gate line
----------------------------------------------

The first OTA loop deck read a phase margin of 50.5 deg in reset on the
drawn OTA with 72.4 on the core. The bench pixel's sink gate is a net named
vbn, and so is bank_bias's gate line, so the deck tied the two together.
The deck's gate line is now gate_line.

The bank's rails rang at the rst edge
-------------------------------------

Without decoupling between vdd and vss behind the bond wires, the bank's
rails bounced 30 to 60 mV when rst fell, since the current of every column
steps at that edge, and every shared line followed them. Each column froze a
different part of the bounce, so the dark output spread by 15.5 mV along
the bank at tt and 26.6 mV at fast (bank_gradient). Removing the resistance
of the rst_in or the vcm line left the spread above 21 mV at fast, and ideal
bond wires left 10.3 mV. Fix: 500 um2 of NMOS gate (6.3 pF at tt) between
vdd and vss in every strip. The spread is then 1.3 mV at tt and 2.6 mV at
fast (``signoff sim signoff/bank.toml bank_gradient``, drawn leaves).

Two bank runs were slow or empty
--------------------------------

The first bank_kick printed no power, because ``{vdd}`` is not substituted
inside ``.control``; the power is now read from the board source's current
and voltage. The kick at slow took 831 s, with about 12 Newton iterations a
time point against 2.5 at tt, converging currents to 1 pA. The bank decks
converge them to 100 pA (abstol = 1e-10), which brought slow to 111 s and
moved no row's figure by more than 1 uV.

The planted start-up fault stopped failing
------------------------------------------

With bank_bias in the core, the CI fault run of ``dead_startup`` (XM32's
gate on vss) passed the startup row at every corner, so the fault was no
longer caught. bank_bias's slew boost turns on while the multiplier runs
below its current, and it pulls vbp down from the zero-current state on its
own. Gating the kick off in other ways (XM32's source on vdd, XM30's gate on
vdd) left the bias starting too. The bias keeps both paths, and the planted
fault is now ``swapped_regulation_inputs``, which the startup bench misses
by 92 to 94% at every corner.

The drawn switch added to Cf
----------------------------

The first drawing of tgate coupled a to b by 1.36 fF, mostly through the
full-height Metal1 over the switch's contacts. In S_rst that sits in
parallel with Cf, and the gain fell from 3.989 to 3.962 at tt and from 3.977
to 3.948 at fast, against 3.94. The contacts now cover 40% of the switch's
width, the coupling is 0.80 fF, and the gain is 3.973 at tt and 3.960 at
fast (``signoff sim signoff/enkolo.toml gain``, extracted core and tgate).

The tail ran high on a slow ramp at the top of the supply
---------------------------------------------------------

With ss devices at 1.32 V and 85 C and worst-case passives, a 1 ms supply
ramp left the tail current 2.53% above its settled value 5 us after the
supply crossed 1.08 V on the schematic core and 2.90% on the extracted one
(``signoff sim crossings/enkolo.toml startup --corner slow_hot_high``),
against the startup row's 2%. The row ran the 1 ms ramp only at tt, slow
and fast, and slow ends its ramp at 1.08 V, so no run had slow devices at
the top of the supply range. A DC sweep of vdd on the schematic column in
reset (scratch deck) gave the same figure, 49.66 uA at 1.09 V against
48.53 uA at 1.32 V, so it was no start-up transient.

In the same sweep the multiplier's branch drains sat at 0.81 V there,
0.10 V above the OTA's tail node. At 1.087 V the branch cascodes XM2 and XM4 had about 95 mV
across them and left saturation, and their unit sources ran at 0.181 V
against the tail's 0.195 V, so vbp no longer copied the tail's own supply
dependence. The drains sit at VGS(XM5) plus the drop of 5 uA across XR1
and XR2, and that drop rises with temperature.

These were tried, each as a DC sweep of vdd on the schematic column in
reset (tail current at 1.09 V against 1.32 V, scratch deck):

- XR1 and XR3 shortened from 98 um to 90, 80, 70 and 60 um, with XR6
  lengthened to keep the shunt between the drains: +1.10, +0.26, -0.14 and
  -0.35% at ss, 1.32 V, 85 C. From 70 um down every corner and crossing
  stayed within -0.56%.
- 71 um with XR6 kept at 100 um or lengthened to 154 um: -0.17 and -0.11%
  there, and the regulation loop's margin 80.2 and 76.6 deg at slow on the
  schematic core (``signoff sim signoff/enkolo.toml bias_loop --schematic``).

Fix: XR1 and XR3 are 71 um with XR6 kept, drawn as five 14.2 um segments in
the same resistor array. In the DC sweep at 1.09 V the drains sit at
0.65 V at tt and 0.73 V at ss and 85 C, at most 45 mV above the tail node
when hot and up to 130 mV below it when cold. The startup bench now reads 0.81% there with the 1 ms
ramp on the extracted core (``make startup``), and the row
startup_slow_hot_high in crossings/enkolo.toml keeps the case.

The noise estimate's frozen part was low
---------------------------------------

The noise bench took the part frozen when the switches open as
(1 + 1/G) v(inp) - v(inn), swept to 10 GHz. Charge conservation on inn
gives Gn (v(inp) - v(inn)) + v(out) instead, with Gn the amplify noise
gain. The bench's form left out the reset switch's noise frozen on Cf and
took Gn as 1 + G, while the OTA's input, the switch and the wiring add
about 80 to 190 fF on inn, so Gn is 5.35 to 6.04 (extracted core, noise
bench at tt, slow and fast). The switches' noise on their
own small capacitances had also not converged at 10 GHz. An ideal column
with a known kT/C (tests/cases/noise_known.spice) read 23.3 uV against
55.7 uV.

Fix: the bench measures Gn in amplify with a source in series with the
OTA's inp, takes the frozen part from one .noise run of the corrected
combination, and sweeps to 100 GHz with each spectrum's 1/f^2 tail added
above it. The kit's MIM model has a 55 mOhm series resistor, which makes
every node's noise white above about 100 GHz, so a longer sweep never
converges. The ideal column now reads 55.8 uV. The row's figure is the
parts summed as independent, and the Cauchy-Schwarz bound of the cross
terms, from the corrected parts, is printed beside it. At fast the frozen
part rose from 168 to 237 uV and the row's figure from 196 uV without the
bound to 258 uV (``signoff sim signoff/enkolo.toml noise``, extracted
core, 85 C).

bank_column held an ideal probe
-------------------------------

bank_gradient read each column's share of the gate line through a 0 V
source between vsn and local_bias inside bank_column, which the bank
netlist placed 64 times. The source changed no figure, but the product
netlist held an ideal element, and a drawn bank would not have matched it
in LVS. No check looked for independent sources in the product cells.

Fix: tests/test_netlist.py fails while any file under cells/ holds an
ideal source, switch, line or code model. The probe is gone, and
bank_gradient is a command bench (enkolo/bank_gradient.py) that finds
XM35 in the schematic or extracted local_bias by its nets and probes its
current in columns 0, 32 and 63.

# enkolo

enkolo is a column amplifier for a CMOS image-sensor readout on IHP SG13G2. Each column
takes a pixel's reset and signal levels from the column line and hands four times their
difference to a 1 pF ADC sampling capacitor. It is a switched-capacitor gain-of-4 stage
around a two-stage Miller OTA whose nulling resistor is a triode NMOS, biased so that its
on-resistance tracks the inverse transconductance of the output driver. It runs from
1.08 to 1.32 V and -40 to 85 C, and settles to 0.1% of a 0.6 V step within 500 ns.

```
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
```

core holds the OTA and its bias, as a bank of one: the bank's shared bias
(bank_bias) and one column's local references and reset buffers (local_bias).
S_cm and Cp copy S_rst and Cs + Cf on the non-inverting input, so the reset
switch's charge and the input devices' gate leakage reach both inputs alike.
In the bank of 64 columns (doc/bank.rst) one bank_bias feeds every column's
local_bias.

## Blocks

| cell | file | contents |
|---|---|---|
| ota | cells/ota.spice | PMOS input pair in four halves for a cross-quad, self-cascode NMOS mirror, self-cascode NMOS driver M6, PMOS load M7, amplify compensation Cc1 with the tracked triode Rz1, reset compensation Cc2 with Rz2 switched in while rst is high, constant cascoded tail |
| bank_bias | cells/bank_bias.spice | beta multiplier with rppd, cascoded and regulated by a 6 uA amplifier with a slew boost that drives vbp, with start-up; vbpc for the cascodes; the gate line vbn with its own source return vsn, one per bank |
| local_bias | cells/local_bias.spice | per column: M7's gate vbp_out mirrored from the gate line, the tracking chain and stack whose top is vtrack, rst and rst_b made from rst_in through paths of equal delay, vcm's decoupling |
| core | cells/core.spice | bank_bias, one local_bias and ota, a bank of one; drawn in layout/ (doc/layout.rst) |
| tgate | cells/tgate.spice | CMOS transmission gate with half-size dummies clocked in antiphase; drawn in layout/ |
| column | cells/column.spice | network (Cs, Cf, S_rst and the replica S_cm and Cp) and core; bank_column, the bank's strip of network, local_bias, ota and supply decoupling |
| bank | cells/bank.spice | 64 bank_column strips and one bank_bias on the rails and lines, typed out by enkolo/bank_netlist.py |
| pixel | benches/pixel.spice | bench source-follower pixel with its column sink and column-line load |

### Ports of the column

| port | use |
|---|---|
| vdd, vss | 1.08 to 1.32 V supply and ground |
| pix | column line from the pixel |
| vcm | 0.3 V common-mode reference |
| rst_in | reset phase, high in reset; local_bias makes rst and rst_b from it |
| out | to the ADC's sampling capacitor |

## Results

The core and the switch tgate are drawn in Magic (doc/layout.rst), and every
bench simulates their extracted netlists (capacitance only) inside the
schematic column, while the capacitors and bench pixel stay schematic. The extracted figures
below come from one `signoff run signoff/enkolo.toml` of this version
(`make test`). The schematic figures come from `make schematic` of this
version, which runs the same benches at the rows' corners with the schematic
core and switch. Corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C,
worst-case passives) and fast (ff, 1.32 V, 85 C, best-case passives). Each
cell gives schematic / extracted.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| closed-loop gain | 3.94 to 4.06 | 3.989 / 3.973 | 3.990 / 3.977 | 3.978 / 3.960 |
| settling error at 500 ns, 0.6 V step (mV) | 0.6 | 0.016 / 0.007 | 0.004 / 0.009 | 0.206 / 0.344 |
| loop phase margin, worst state (deg) | 60 | 75.4 / 72.5 | 72.6 / 69.2 | 74.4 / 73.5 |
| offset sigma, 40 samples (mV) | 2.5 | 0.21 / 0.19 | 0.19 / 0.20 | n/a |
| bias error 5 us after 1.08 V, 1 us and 1 ms ramps (%) | 2 | 0.01, 0.40 / 0.02, 0.40 | 0.01, 0.00 / 0.02, 0.00 | 0.00, 0.42 / 0.00, 0.41 |
| input-referred noise at 85 C, estimate (uV rms) | 300 | 224 / 226 | 211 / 212 | 251 / 258 |
| power (mW) | 0.15 | 0.124 / 0.124 | n/a | n/a |
| own row: bias regulation loop phase margin (deg) | 60 | 82.0 / 77.7 | 80.2 / 74.2 | 79.9 / 77.1 |
| own row: replica density error, 0.3 V out (%) | -3 to 3 | -0.66 / -0.66 | +1.75 / +1.75 | -1.59 / -1.59 |
| transfer error against 4 x the pixel step, both referred to the dark cycle (mV) | 9 | 1.71 / 4.02 | 1.44 / 3.56 | 3.31 / 5.97 |
| model agreement at 500 ns, model against extracted (mV) | 0.2 | 0.008 | 0.010 | 0.002 |
| own row: model's settling time against the transistors' (%) | -10 to 10 | -5.2 | -7.8 | -6.5 |
| stretch: offset sigma (mV) | 1.2 | 0.21 / 0.19 | 0.19 / 0.20 | n/a |
| stretch: settling error at 400 ns (mV) | 0.6 | 0.007 / 0.006 | 0.018 / 0.030 | 0.226 / 0.377 |

The specification holds offset at tt and slow and power at tt alone, so the cells
marked n/a are not run. A sigma from 40 samples has a standard error of about
11%. The drawn switch couples its two sides by 0.8 fF, which in S_rst adds to
Cf and lowers the gain by about 0.4%, so the extracted gain sits below the
schematic's and its transfer error above (doc/failures.rst). The power rose
from 0.115 to 0.124 mW with bank_bias's 6 uA amplifier, which serves one
column in the core and 64 in the bank. With the 1 ms ramp the bias error is
at most 0.97% at the MOS corners that end at 1.32 V, cold and hot (`make
startup`, extracted core, doc/crossings.rst). The noise estimate's frozen
part now carries the reset switch's charge on Cf and the measured noise
gain (next paragraph but one).
The model's rows compare the model with the extracted core at each corner
(next section). The model agreement row takes the
extracted column's signed error 500 ns after amplify begins (its output then,
less its own output 3 us later) and the model's signed error at the same
time, driven by the same column line, and gives the magnitude of their
difference, so a model that errs on the other side of the final value reads
the sum of the two errors.

The drawn core is judged on its own by `signoff run signoff/core.toml`, whose
last line on this version is SIGNOFF PASS: no error in the kit's DRC, an LVS
match, a loop phase margin of 72.5, 69.2 and 73.6 degrees at tt, slow and
fast on the extracted core, and no violation of LU.b or the wide-metal
spacing rules from our own script (enkolo/rules.py). The core is 187.9 um
wide and 154.8 um high (core.area_um2 = 29083); the OTA strip within it is
30.0 x 154.8 um, bank_bias 75.5 x 92.0 um and local_bias 64.9 x 101.2 um.

![layout of core](doc/core_layout.png)

Other figures of the same extracted run:

| figure | tt | slow | fast |
|---|---|---|---|
| amplify crossover at 0.3 / 0.6 / 0.9 V out (MHz) | 14.3 / 13.9 / 13.3 | 17.0 / 16.0 / 14.0 | 9.5 / 10.0 / 9.9 |
| amplify phase margin at 0.3 / 0.6 / 0.9 V out (deg) | 89.6 / 89.6 / 89.5 | 85.9 / 88.0 / 91.1 | 90.9 / 90.1 / 89.7 |
| reset crossover (MHz) and phase margin (deg) | 23.7, 72.5 | 27.9, 69.2 | 18.1, 73.5 |
| loop gain at 1 kHz in amplify, 0.3 / 0.6 / 0.9 V out (dB) | 49.8 / 52.2 / 48.3 | 53.6 / 54.7 / 45.4 | 35.6 / 45.7 / 44.4 |
| dark cycle after a 0.5 V over-range cycle (mV) | 0.003 | 0.002 | 0.002 |
| large-signal overshoot of the 0.6 V step (mV) | 102 | 142 | 0 |
| lowest V(n1) during the step (V) | 0.14 | 0.05 | 0.31 |
| vbp / vbpc / vtrack excursion during the step (mV) | 0.1 / 0.7 / 56 | 0.1 / 1.4 / 88 | 0.1 / 0.3 / 21 |
| tail current (uA) | 45.0 | 31.2 | 62.0 |
| tracking-stack margin (mV) | 245 | 83 | 381 |
| replica density error at 0.3 / 0.6 / 0.9 V out (%) | -0.7 / -1.7 / -3.7 | +1.8 / +0.2 / -3.7 | -1.6 / -2.3 / -3.6 |
| noise: frozen part / amplify / ADC kT/C (uV rms) | 206 / 90 / 19 | 192 / 87 / 19 | 237 / 98 / 19 |
| noise: amplify noise gain Gn, and the upper end with the cross terms' bound (uV rms) | 5.53, 279 | 5.35, 263 | 6.04, 316 |

The loop gain at 1 kHz, the lowest point of the loop bench's sweep, is not
yet the DC gain at fast, where its phase there is still +21 to +23 degrees.

The noise row is an estimate: ngspice has no periodic noise analysis and its
devices are silent in a transient, so the figure is summed from .noise in
the reset and amplify states, with the double sample's weighting and the
ADC's kT/C (enkolo/noise.py). When the switches open, the charge left on inn
puts Gn (v(inp) - v(inn)) + v(out) on the output, where Gn is the amplify
noise gain. The bench measures Gn with a source in series with the OTA's
inp (5.53, 5.35 and 6.04 at tt, slow and fast, extracted) and takes this
frozen part from one .noise run, so that its parts keep their correlation. The sweeps
end at 100 GHz, where the switches' kT/C has converged, and each spectrum's
1/f^2 tail above that is added (at most 2.1% of a part), because the kit's
MIM model makes every node's noise white beyond it. The row's figure sums
the parts as independent. The frozen part and the amplify sample share
only the core's own noise, whose two samples are uncorrelated above
1/(2 pi 500 ns), and below that the double sample's weighting carries
their correlation. The bench prints beside it the Cauchy-Schwarz bound of
the cross terms, which would need the two samples fully correlated at
every frequency: 279, 263 and 316 uV at tt, slow and fast. The known-answer
test of tests/test_measure.py runs the same deck and sum on an ideal column
whose kT/C is known.

The replica MT2 copies the driver M6 at a quarter of its width, and the
replica bench holds their current densities within 3% with the output at
0.3 V, the reset level, where the loop has its least margin. Toward 0.9 V
M7's own drain conductance moves M6's current away from the replica by up
to 3.7% at these corners and 8.3% at the fast_hot_low crossing
(doc/crossings.rst, doc/design_review.rst R14). At that crossing the gain
is 3.942, 0.002 above the specification's 3.94, and the transfer error
8.36 mV against 9 (`make crossings`): the drawn switch's 0.8 fF beside Cf
took 0.4% of the gain's margin.

## Model

enkolo/model.py is a behavioural model of one column in amplify, written as
the node equations of the two-stage OTA in the column's feedback. Every
parameter comes from block runs of the core at the same corner, made by the
model bench (enkolo/model_bench.py, a command bench of signoff/enkolo.toml):

- the loop gain in the column's own feedback (benches/loop.spice), to which
  the small-signal elements are fitted (among them Rz, gm6 and the driver's
  gate-drain capacitance), with the Miller capacitor's own value and the
  output impedance for the absolute scale (benches/model.spice)
- Cs, Cf, the OTA's input capacitance and the ADC load from the currents into
  each port, and the OTA's input noise from .noise
- the first stage's current against its input with n1 held, whose slope is
  the model's gm1, its sinking limit near ground and Rz against its source
  level (benches/model_stage.spice)
- M6's current against V(n1) and the slew rate from a large step
  (benches/model_step.spice), and the inputs' leakage from the drift of a held
  output (benches/model_hold.spice)

The model is then driven with the column line of the column's own settling
deck and set against its output. The figures below are from the run that
made the results table (extracted core). The model's read noise is a
simpler sum than the noise bench's (white OTA noise through each closed loop
and the kT/C terms, at 27, -40 and 85 C). It carries neither the reset
switch's charge on Cf nor the measured noise gain, so it reads well below
the noise bench's estimate. The model reaches 0.6 mV 5.2%, 7.8% and 6.5%
early at tt, slow and fast. Its closed-loop gain is the core's
with the schematic network, without the drawn switch's 0.8 fF beside Cf.

| figure | tt | slow | fast |
|---|---|---|---|
| signed settling error at 500 ns, transistors / model (mV) | 0.007 / 0.015 | -0.009 / 0.001 | -0.344 / -0.342 |
| signed settling error at 250 ns, transistors / model (mV) | 0.034 / 0.055 | 1.962 / 0.784 | -0.423 / -0.374 |
| time to 0.6 mV, transistors / model (ns) | 199.0 / 188.7 | 279.5 / 257.8 | 123.4 / 115.5 |
| loop crossover at 0.9 V out, transistors / fit (MHz) | 13.3 / 14.4 | 14.0 / 14.9 | 9.9 / 10.5 |
| loop phase margin at 0.9 V out, transistors / fit (deg) | 89.6 / 87.4 | 91.2 / 87.6 | 89.7 / 89.2 |
| zero over crossover z / fc, 0.9 V out | 0.84 | 0.58 | 1.49 |
| second pole over crossover p2 / fc, 0.9 V out | 2.14 | 1.75 | 2.77 |
| closed-loop gain | 3.986 | 3.980 | 3.978 |
| read noise at the corner's temperature (uV rms) | 136 | 121 | 151 |

The planted circuit fault short_sampling_cap (tests/faults) leaves one of
the four Cs units out of the network. The gain row catches it (2.994 at tt),
and the model bench prints the moved figures before its settling deck gives
up on the short step: Cs 600 fF instead of 800, a closed-loop gain of 2.991
and a loop crossover of 16.1 MHz at tt (`signoff sim` of the gain and model
benches on a patched copy of the previous version). The CI fault run of this
version catches it on the gain row. The planted fault
swapped_regulation_inputs swaps the inputs of bank_bias's regulation
amplifier, and the startup row misses on it by 92 to 94% at every corner.

`make tracking` runs the model bench at the three corners and five
crossings, once as built and once with the Rz gates held at vtrack's tt
level, and records z / fc, p2 / fc and the phase margin in
doc/tracking.rst. In its run on the previous version (the single column with
a bias of its own, before bank_bias and local_bias), with tracking the
transistors' margin stayed between 84.8 and 94.3 degrees; held at the tt
level it fell to 43 degrees at slow and 35 at slow_fast_passives. That run,
`make estimate` (a 1024-column bank drawn from the 40-sample offset run and
the model, doc/estimate.rst) and `make datasheet` (the curves of
doc/datasheet.rst) have not been rerun on this version, apart from the
noise and start-up curves. `make crossings` and `make startup` have
(doc/crossings.rst).

What is not done yet stands in signoff/pending and is printed by every CI run:
the residual rst to rst_b skew, the bank's own layout, and the digital
CDS's cells, rows and review findings.

## The bank of 64 columns

doc/bank.rst describes the bank: one bank_bias and 64 strips of network,
local_bias, OTA and supply decoupling at a 30 um pitch, on TopMetal2 rails
fed from both ends through bond wires. `signoff run signoff/bank.toml` runs
its rows at tt, slow and fast with every leaf extracted (figures from
`make test` on this version):

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| bank_kick: worst of 63 stepping columns at 500 ns (mV) | 0.6 | 0.086 | 0.045 | 0.223 |
| bank_kick: dark column beside them at 500 ns (mV) | 0.3 | 0.085 | 0.048 | 0.250 |
| bank_startup: bias error 5 us after a 1 us ramp (%) | 2 | 0.13 | 0.05 | 0.38 |
| bank_bias_loop: phase margin with 64 tails (deg) | 60 | 81.2 | 83.4 | 80.6 |
| bank_power: analog power per column (mW) | 0.15 | 0.093 | n/a | n/a |
| bank_gradient: spread of the gate-line current, columns 0, 32, 63 (%) | 1 | 0.20 | 0.19 | 0.22 |
| dark output's spread, columns 0, 32, 63 (mV) | none | 1.3 | 0.8 | 2.6 |

The analog bank draws 0.093 mW a column at tt, against 0.115 mW for the
single column of the previous version with a bias of its own. Each drawn
leaf also has a configuration of its own with one row: signoff/ota.toml (the
loop's phase margin with the schematic bias), signoff/local_bias.toml (the
tracking stack's margin), signoff/bank_bias.toml (the regulation loop with
48.3 pF on vbp) and signoff/tgate.toml (the switch's on-resistance at 0.3 V).

## Set-up and use

Two commands do all the set-up on a fresh machine, from the project's root.
Each makes a Python environment in build/venv on its first run and draws
the drawn cells into build/gds. `make tt` runs every bench with a row once
at tt, keeps the logs in build/tt and prints one table of the rows with their
limits, figures and status as signoff printed them, and whether the core in
each was the extracted layout or the schematic. It takes about ten minutes.

    make tt      # every row at the typical corner, as one table
    make test    # pytest, then signoff run on each configuration in signoff/

CI runs `.ci/run`, which installs the Debian and Python packages it needs and
then runs `make test`. `make layout` draws ota, bank_bias, local_bias and the
core into build/gds, `make picture` renders doc/core_layout.png from the
core, `make schematic` runs the benches on the schematic core, and `make
thresholds` prints the threshold of the kit's low-voltage devices against
length at each corner (doc/thresholds.rst). `make crossings` runs the
shortest benches at the crossings of the ranges, and `make startup` the
start-up bench with both ramps at the corners that end at 1.32 V
(doc/crossings.rst).

The project needs these tools, which are not installed by it: ngspice, Magic,
the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command.
Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the list in
signoff/pending, and that list is printed at the end of every CI run.

## Documents

- doc/design_review.rst: the faults found in the plan and its changes, with their fixes and tests
- doc/failures.rst: design failures met so far, with their causes and fixes
- doc/thresholds.rst: the threshold sweep behind the headroom budget
- doc/crossings.rst: the shortest benches at the crossings of the ranges and the start-up at 1.32 V (`make crossings`, `make startup`)
- doc/layout.rst: the drawn core, its matching and the checks on it
- doc/datasheet.rst: the datasheet, with its curves
- doc/tracking.rst: the zero and second pole with and without tracking (`make tracking`)
- doc/estimate.rst: the 1024-column estimate (`make estimate`)
- doc/bank.rst: the bank of 64 columns, its netlist, benches and figures

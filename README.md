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
| tgate | cells/tgate.spice | CMOS transmission gate with half-size dummies clocked in antiphase |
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

The core is drawn in Magic (doc/layout.rst) and every bench simulates its
extracted netlist (capacitance only) inside the schematic column, while the
switches, capacitors and bench pixel stay schematic. The extracted figures
below come from one `signoff run signoff/enkolo.toml` of this version
(`make test`). signoff marks rows whose deck holds the schematic switch
"met on the schematic", though the core in them is extracted. The schematic
figures come from `make schematic`, which runs the same benches at the rows'
corners with the schematic core. Corners are tt (1.2 V, 27 C), slow (ss,
1.08 V, -40 C, worst-case passives) and fast (ff, 1.32 V, 85 C, best-case
passives). Each cell gives schematic / extracted.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| closed-loop gain | 3.94 to 4.06 | 3.989 / 3.989 | 3.990 / 3.991 | 3.978 / 3.978 |
| settling error at 500 ns, 0.6 V step (mV) | 0.6 | 0.016 / 0.007 | 0.004 / 0.009 | 0.189 / 0.323 |
| loop phase margin, worst state (deg) | 60 | 72.4 / 69.9 | 76.4 / 73.4 | 69.6 / 68.9 |
| offset sigma, 40 samples (mV) | 2.5 | 0.27 / 0.19 | 0.25 / 0.16 | n/a |
| bias error 5 us after 1.08 V, 1 us and 1 ms ramps (%) | 2 | 0.00, 0.37 / 0.00, 0.36 | 0.00, 0.00 / 0.00, 0.00 | 0.00, 0.71 / 0.00, 0.87 |
| input-referred noise at 85 C, estimate (uV rms) | 300 | 169 / 168 | 163 / 162 | 179 / 177 |
| power (mW) | 0.15 | 0.115 / 0.115 | n/a | n/a |
| own row: bias regulation loop phase margin (deg) | 60 | 84.9 / 81.7 | 85.5 / 81.3 | 81.7 / 79.4 |
| own row: replica density error, 0.3 V out (%) | -3 to 3 | -0.58 / -0.58 | +1.93 / +1.93 | -1.55 / -1.54 |
| transfer error over the readout sequence (mV) | 9 | 1.72 / 1.65 | 1.44 / 1.38 | 3.28 / 3.28 |
| model agreement at 500 ns, model against extracted (mV) | 0.2 | 0.008 | 0.008 | 0.008 |
| own row: model's settling time against the transistors' (%) | -10 to 10 | -4.7 | -6.8 | +5.8 |
| stretch: offset sigma (mV) | 1.2 | 0.27 / 0.19 | 0.25 / 0.16 | n/a |
| stretch: settling error at 400 ns (mV) | 0.6 | 0.006 / 0.008 | 0.022 / 0.037 | 0.209 / 0.355 |

The specification holds offset at tt and slow and power at tt alone, so the cells
marked n/a are not run. A sigma from 40 samples has a standard error of about
11%, which accounts for much of the gap between the two offset columns: with
200 samples at tt (`signoff sim signoff/enkolo.toml offset --corner tt --samples
200`, with and without `--schematic`) the sigma is 0.23 mV on the schematic
and 0.20 mV extracted. The model's rows compare the model with the extracted
core at each corner (next section). The model agreement row takes the
extracted column's signed error 500 ns after amplify begins (its output then,
less its own output 3 us later) and the model's signed error at the same
time, driven by the same column line, and gives the magnitude of their
difference, so a model that errs on the other side of the final value reads
the sum of the two errors.

The drawn core is judged on its own by `signoff run signoff/core.toml`, whose
last line on this version is SIGNOFF PASS: no error in the kit's DRC, an LVS
match, a loop phase margin of 69.9, 73.4 and 68.9 degrees at tt, slow and
fast on the extracted core, and no violation of LU.b or the wide-metal
spacing rules from our own script (enkolo/rules.py). The core is 187.9 um
wide and 154.8 um high (core.area_um2 = 29083); the OTA strip within it is
30.0 x 154.8 um, bank_bias 75.5 x 92.0 um and local_bias 64.9 x 101.2 um.

![layout of core](doc/core_layout.png)

Other figures of the same extracted run:

| figure | tt | slow | fast |
|---|---|---|---|
| amplify crossover at 0.3 / 0.6 / 0.9 V out (MHz) | 12.8 / 12.6 / 12.2 | 13.9 / 13.2 / 11.9 | 9.2 / 9.7 / 9.6 |
| amplify phase margin at 0.3 / 0.6 / 0.9 V out (deg) | 88.0 / 87.6 / 87.2 | 89.8 / 90.0 / 90.4 | 88.4 / 87.5 / 87.2 |
| reset crossover (MHz) and phase margin (deg) | 19.9, 69.9 | 21.8, 73.4 | 16.5, 68.9 |
| dark cycle after a 0.5 V over-range cycle (mV) | 0.009 | 0.002 | 0.023 |
| large-signal overshoot of the 0.6 V step (mV) | 104 | 142 | 0.4 |
| lowest V(n1) during the step (V) | 0.14 | 0.05 | 0.31 |
| vbp / vbpc / vtrack excursion during the step (mV) | 0.1 / 0.7 / 57 | 0.2 / 1.4 / 92 | 0.05 / 0.3 / 22 |
| tail current (uA) | 45.2 | 31.3 | 61.7 |
| tracking-stack margin (mV) | 231 | 71 | 366 |
| replica density error at 0.3 / 0.6 / 0.9 V out (%) | -0.6 / -1.6 / -3.6 | +1.9 / +0.3 / -3.6 | -1.5 / -2.3 / -3.5 |
| noise: reset sample / amplify / ADC kT/C (uV rms) | 152 / 88 / 19 | 147 / 85 / 19 | 160 / 94 / 19 |

The noise row is an estimate: ngspice has no periodic noise analysis and its
devices are silent in a transient, so the figure is summed from .noise in the
reset and amplify states, with the double sample's weighting and the ADC's
kT/C (enkolo/noise.py). The noise frozen on inp and on inn when the switches
open is one charge, so it comes from one .noise run of the combination that
reaches the output. The cross terms between that frozen part and the amplify
sample, and below 318 kHz between inn's and inp's parts, are not known from
magnitudes alone. The row's figure adds their Cauchy-Schwarz bound, so the
estimate leans high, by at most the difference between noise_uv and
noise_independent_uv that the bench prints beside it.

The replica MT2 copies the driver M6 at a quarter of its width, and the
replica bench holds their current densities within 3% with the output at
0.3 V, the reset level, where the loop has its least margin. Toward 0.9 V
M7's own drain conductance moves M6's current away from the replica by up
to 3.6% at these corners and 8.2% at the fast_hot_low crossing
(doc/crossings.rst, doc/design_review.rst R14).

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
and the kT/C terms, at 27, -40 and 85 C), and the bench's estimate at 27 C
is 152 uV rms at tt (doc/estimate.rst). The model reaches 0.6 mV 4.7% and 6.8%
early at tt and slow and 5.8% late at fast. It was 11.6% late at fast until
the first stage's sinking share stopped counting the mirror's output
conductance twice (doc/failures.rst, "The model settled late at fast").

| figure | tt | slow | fast |
|---|---|---|---|
| settling error at 500 ns, transistors / model (mV) | 0.007 / 0.015 | 0.009 / 0.001 | 0.323 / 0.331 |
| settling error at 250 ns, transistors / model (mV) | 0.003 / 0.038 | 1.390 / 0.583 | 0.407 / 0.361 |
| time to 0.6 mV, transistors / model (ns) | 191.7 / 182.6 | 267.4 / 249.3 | 106.6 / 112.8 |
| loop crossover at 0.9 V out, transistors / fit (MHz) | 12.2 / 13.1 | 11.9 / 12.9 | 9.6 / 10.1 |
| loop phase margin at 0.9 V out, transistors / fit (deg) | 87.2 / 85.9 | 90.4 / 88.1 | 87.2 / 86.9 |
| zero over crossover z / fc, 0.9 V out | 1.06 | 0.80 | 1.73 |
| second pole over crossover p2 / fc, 0.9 V out | 2.15 | 1.74 | 2.74 |
| closed-loop gain | 3.986 | 3.980 | 3.979 |
| read noise at the corner's temperature (uV rms) | 132 | 115 | 147 |

The planted circuit fault short_sampling_cap (tests/faults) leaves one of
the four Cs units out of the network. The gain row catches it (2.994 at tt),
and the model bench prints the moved figures before its settling deck gives
up on the short step: Cs 600 fF instead of 800, a closed-loop gain of 2.991
and a loop crossover of 16.1 MHz at tt (`signoff sim` of the gain and model
benches on a patched copy).

`make tracking` runs the model bench at the three corners and five
crossings, once as built and once with the Rz gates held at vtrack's tt
level, and records z / fc, p2 / fc and the phase margin in
doc/tracking.rst. With tracking the transistors' margin stays between 84.8
and 94.3 degrees; held at the tt level it falls to 43 degrees at slow and 35
at slow_fast_passives. `make estimate` draws a 1024-column bank from the 40-sample
offset run and the model (doc/estimate.rst), and `make datasheet` makes the
curves of doc/datasheet.rst.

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
| bank_kick: worst of 63 stepping columns at 500 ns (mV) | 0.6 | 0.086 | 0.044 | 0.230 |
| bank_kick: dark column beside them at 500 ns (mV) | 0.3 | 0.084 | 0.048 | 0.255 |
| bank_startup: bias error 5 us after a 1 us ramp (%) | 2 | 0.11 | 0.06 | 0.33 |
| bank_bias_loop: phase margin with 64 tails (deg) | 60 | 79.1 | 81.7 | 78.3 |
| bank_power: analog power per column (mW) | 0.15 | 0.094 | n/a | n/a |
| bank_gradient: spread of the gate-line current, columns 0, 32, 63 (%) | 1 | 0.20 | 0.19 | 0.22 |
| dark output's spread, columns 0, 32, 63 (mV) | none | 1.3 | 0.9 | 2.6 |

The analog bank draws 0.094 mW a column at tt, against 0.115 mW for the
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
core into build/gds, `make picture` renders doc/core_layout.png from the core, `make schematic` runs the benches on the
schematic core, and `make thresholds` prints the threshold of the kit's
low-voltage devices against length at each corner (doc/thresholds.rst).

The project needs these tools, which are not installed by it: ngspice, Magic,
the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command.
Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the list in
signoff/pending, and that list is printed at the end of every CI run.

## Documents

- doc/design_review.rst: the faults found in the plan and its changes, with their fixes and tests
- doc/failures.rst: design failures met so far, with their causes and fixes
- doc/thresholds.rst: the threshold sweep behind the headroom budget
- doc/crossings.rst: the shortest benches at the crossings of the ranges (`make crossings`)
- doc/layout.rst: the drawn core, its matching and the checks on it
- doc/datasheet.rst: the datasheet, with its curves
- doc/tracking.rst: the zero and second pole with and without tracking (`make tracking`)
- doc/estimate.rst: the 1024-column estimate (`make estimate`)
- doc/bank.rst: the bank of 64 columns, its netlist, benches and figures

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

core holds the OTA and its bias. S_cm and Cp copy S_rst and Cs + Cf on the
non-inverting input, so the reset switch's charge and the input devices' gate leakage
reach both inputs alike.

## Blocks

| cell | file | contents |
|---|---|---|
| ota | cells/ota.spice | PMOS input pair in four halves for a cross-quad, self-cascode NMOS mirror, self-cascode NMOS driver M6, PMOS load M7, amplify compensation Cc1 with the tracked triode Rz1, reset compensation Cc2 with Rz2 switched in while rst is high, constant cascoded tail |
| bias | cells/bias.spice | beta multiplier with rppd, cascoded and regulated by an amplifier that drives vbp, with start-up; vbpc for the cascodes; the tracking stack whose top is vtrack |
| core | cells/core.spice | ota and bias joined; the cell to be drawn |
| tgate | cells/tgate.spice | CMOS transmission gate with half-size dummies clocked in antiphase |
| column | cells/column.spice | network (Cs, Cf, S_rst and the replica S_cm and Cp) and core |
| pixel | benches/pixel.spice | bench source-follower pixel with its column sink and column-line load |

### Ports of the column

| port | use |
|---|---|
| vdd, vss | 1.08 to 1.32 V supply and ground |
| pix | column line from the pixel |
| vcm | 0.3 V common-mode reference |
| rst, rst_b | reset phase (high in reset) and its complement |
| out | to the ADC's sampling capacitor |

## Results

All figures below are from one `signoff run signoff/enkolo.toml` of this version
(`make test`), with core and tgate simulated from their schematics (no layout is
drawn yet) at tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, worst-case passives) and
fast (ff, 1.32 V, 85 C, best-case passives). The rows marked extracted in the
specification are judged here on the schematic until the core is drawn.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| closed-loop gain | 3.94 to 4.06 | 3.989 | 3.990 | 3.978 |
| settling error at 500 ns, 0.6 V step (mV) | 0.6 | 0.020 | 0.001 | 0.185 |
| loop phase margin, worst state (deg) | 60 | 75.3 | 71.8 | 67.6 |
| offset sigma, 40 samples (mV) | 2.5 | 0.21 | 0.19 | n/a |
| bias error 5 us after 1.08 V, 1 us and 1 ms ramps (%) | 2 | 0.05, 0.24 | 0.02, 0.00 | 0.03, 0.87 |
| input-referred noise at 85 C, estimate (uV rms) | 300 | 171 | 165 | 179 |
| power (mW) | 0.15 | 0.112 | n/a | n/a |
| own row: bias regulation loop phase margin (deg) | 60 | 82.0 | 80.4 | 83.2 |
| transfer error over the readout sequence (mV) | 9 | 1.71 | 1.44 | 3.27 |
| model agreement at 500 ns (mV) | 0.2 | not built | not built | not built |
| stretch: offset sigma (mV) | 1.2 | 0.21 | 0.19 | n/a |
| stretch: settling error at 400 ns (mV) | 0.6 | 0.022 | 0.009 | 0.192 |

The specification holds offset at tt and slow and power at tt alone, so the cells
marked n/a are not run. The model's agreement row is not met because the model
is not built yet.

Other figures of the same run:

| figure | tt | slow | fast |
|---|---|---|---|
| amplify crossover at 0.3 / 0.6 / 0.9 V out (MHz) | 15.9 / 15.3 / 14.4 | 23.4 / 22.4 / 19.8 | 10.2 / 10.7 / 10.6 |
| amplify phase margin at 0.3 / 0.6 / 0.9 V out (deg) | 93.3 / 93.6 / 93.9 | 77.9 / 81.6 / 88.3 | 92.4 / 91.8 / 91.4 |
| reset crossover (MHz) and phase margin (deg) | 19.9, 75.3 | 30.8, 71.8 | 16.0, 67.6 |
| dark cycle after a 0.5 V over-range cycle (mV) | 0.008 | 0.005 | 0.001 |
| large-signal overshoot of the 0.6 V step (mV) | 93 | 136 | 0.1 |
| lowest V(n1) during the step (V) | 0.15 | 0.05 | 0.30 |
| tail current (uA) | 45.2 | 31.4 | 61.7 |
| tracking-stack margin (mV) | 232 | 85 | 356 |
| noise: reset sample / amplify / ADC kT/C (uV rms) | 155 / 90 / 19 | 148 / 89 / 19 | 162 / 95 / 19 |

The noise row is an estimate: ngspice has no periodic noise analysis and its
devices are silent in a transient, so the figure is summed from .noise in the
reset and amplify states, with the double sample's weighting and the ADC's
kT/C (enkolo/noise.py).

What is not done yet stands in signoff/pending and is printed by every CI run:
the drawn and extracted core, the Python model and its agreement row, the
1024-column estimate, the datasheet, the planted faults still missing, our own
script for two of the kit's layout rules, and the rst/rst_b skew case of the
design review.

## Set-up and use

Two commands do all the set-up on a fresh machine, from the project's root.
Each makes a Python environment in build/venv on its first run.

    make tt      # runs the column at the typical corner and prints its figures
    make test    # pytest, then signoff run on each configuration in signoff/

CI runs `.ci/run`, which installs the Debian and Python packages it needs and
then runs `make test`. `make thresholds` prints the threshold of the kit's
low-voltage devices against length at each corner (doc/thresholds.rst).

The project needs these tools, which are not installed by it: ngspice, the
IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command. Only a
`signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is on the list in signoff/pending, and that
list is printed at the end of every CI run.

## Documents

- doc/design_review.rst: the faults found in the plan and its changes, with their fixes and tests
- doc/failures.rst: design failures met so far, with their causes and fixes
- doc/thresholds.rst: the threshold sweep behind the headroom budget
- doc/crossings.rst: the shortest benches at the crossings of the ranges (`make crossings`)

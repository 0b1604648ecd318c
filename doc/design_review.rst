Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification and the plan. They worked concrete cases by hand and reported
the faults R1 to R7, each with its failing case. A second reading of the plan
added R8 and R9. The first simulations then broke two parts of the plan (R10
and R11), and the changes made for them were reviewed in the same way, which
found R12 and R13. Reading the landed netlists before the layout found R14
and R15, and later runs found R16 and R17. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - 
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Reset state (rst high) at slow: the OTA is a unity follower with Cs on
       its output and S_rst in the loop, and the margin works out at 23 to 45
       degrees. The loop bench looked only at amplify.
     - High
     - rst cuts the tail to a sixth, with the pair and mirror kept in weak
       inversion. S_rst's NMOS is under 500 Ohm at slow. p3 is placed at
       100 MHz or more.
     - ``loop`` bench, state ``reset`` at every corner; phase_margin_deg is
       the smallest margin over all states.
   * - R2
     - Full-scale step at slow: with M6 cut off, M7 charges C2 and Cc
       together, n1 collapses and must recover. Settling took 450 to 485 ns.
     - High
     - fc raised to 15 MHz with M7 at 20 uA, slew budgeted as I7 / (C2 + Cc)
       at slow, n1 recovery budgeted.
     - ``settling`` bench prints error_400ns_mv, n1_min_v and overshoot_mv at
       every corner.
   * - R3
     - A 10 um Rz put up to 0.9 pF of gate on n1, so p3 fell to 12 to 16 MHz
       and the margin to about 50 degrees.
     - High
     - Rz and MT3 at L = 2 um, half of Rz's gate counted in C1, the tracking
       stack redone with thresholds measured at that length.
     - ``make thresholds`` (doc/thresholds.rst); the ``startup`` bench prints
       the tracking-stack margin at every corner.
   * - R4
     - Amplify at slow with the output at 0.9 V: M6's DIBL and M7's output
       conductance move V(n1) away from the replica MT2, so Ron drops and
       the zero moves up. The loop bench held the output at 0.3 V only.
     - Medium
     - M6 at L = 1 um so V(n1) moves little over the output range.
     - ``loop`` bench holds the output at 0.3, 0.6 and 0.9 V in amplify at
       every corner.
   * - R5
     - Fast corner, 1 ms ramp: the start-up reference was taken mid-ramp, so
       a strongly supply-dependent bias passed. At slow the crossing of
       1.08 V may never be detected.
     - High
     - The reference is taken 100 us after the ramp ends, and the crossing
       time is computed as tramp x 1.08 / vdd.
     - ``startup`` bench, both ramps, every corner.
   * - R6
     - The model agreement row was empty at tt and fast, and at slow the
       transistor figure itself was not resolved at ngspice's default
       tolerance.
     - Medium
     - Settling runs at reltol 1e-5 with vntol 1 uV and a 0.5 ns maximum
       step, checked once by halving the step.
     - ``settling`` bench prints step_check_uv. The ``model`` bench prints
       the model's and the transistors' settling error at 250 and 500 ns at
       every corner, and the locked row model_agreement holds the 500 ns
       difference (0.008 mV at tt, slow and fast, extracted core).
   * - R7
     - The noise budget left out the switch's kT/C and the reset state.
     - Medium
     - Noise is summed from .noise in reset (switch on, tail cut) and in
       amplify, with a CDS weighting between the two samples and the ADC's
       kT/C.
     - ``noise`` bench prints each part and the total at 85 C, every corner.
   * - R8
     - A start-up circuit that fails leaves the bias at zero current; the
       5 us reading and the final reading are then equal, and the row passes
       on a dead column.
     - High
     - The startup bench also runs the column with the bias forced into its
       running state, and compares the ramped run's final tail current and
       vtrack with that run.
     - ``startup`` bench prints final_mismatch_pct, and bias_error_pct
       includes it. The planted fault ``dead_startup`` gated the start-up
       off. An earlier version of this record said that the bench failed
       on it at every corner, but in the CI fault run of the single
       column's bias it passed at fast with the 1 ms ramp (0.897%), so
       there the bias started without its start-up circuit. bank_bias has
       a second path, its slew boost, and gating the kick off no longer
       stops it: with XM32's source on vdd the bench passes at every
       corner with both ramps, and with XM30's gate on vdd it passes at
       slow (1 us ramp) and fast (1 ms ramp) (``signoff sim
       signoff/enkolo.toml startup`` on patched copies). The planted fault
       is now ``swapped_regulation_inputs``, the regulation amplifier's
       inputs swapped, on which the bench misses by 92 to 94% at every
       corner with both ramps.
   * - R9
     - Fast corner, 1 ms ramp: a plain beta multiplier and tail move the tail
       current by 4 to 11% between 1.087 and 1.32 V, against the 2% row.
     - High
     - The tail is cascoded from vbpc. The beta multiplier's mirrors are
       cascoded the same way, and an amplifier holds their drains equal by
       driving vbp, so the tail's own supply dependence is copied into vbp.
     - ``startup`` bench at every corner with both ramps (0.41% at fast,
       1 ms ramp, extracted core), and ``make startup`` at the corners that end at 1.32 V
       (R16). The regulation amplifier is a feedback loop of its own,
       so the ``bias_loop`` bench measures its phase margin by Tian's method
       in a copy of the bias with the amplifier's output split from vbp, and
       the own row ``bias_loop_stability`` holds it to 60 degrees.
   * - R10
     - Cutting the tail to a sixth in reset moved the output by -88 mV at tt
       when rst fell, with no pixel step (schematic, scratch column bench): the tail node stepped by 70 to
       80 mV and coupled the inn-side gate charge onto inn, and the stored
       offset differed from the amplify offset (doc/failures.rst).
     - High
     - The tail stays constant. A second Miller branch (Cc2 with its own
       tracked Rz2) joins only while rst is high and slows the reset loop.
     - ``column`` bench (transfer_error_mv, recovery_error_mv) and ``loop``
       bench, state ``reset``, at every corner.
   * - R11
     - Fast corner: gate leakage of the switch's dummy and the pair into inn,
       about 0.3 nA, drifted the output by -1.5 mV/us through Cf, and the
       settling figure read 3.9 mV (schematic, scratch bench).
     - High
     - inp is sampled through a copy of S_rst onto a copy of Cs + Cf, so both
       inputs take the same leakage and switch charge.
     - ``settling`` bench at every corner.
   * - R12
     - The noise frozen on inp by the replica switch reaches the output with
       the noise gain, about 5, for the part of it that inn does not follow
       in reset (most of it, since the switch's bandwidth is far above the
       loop's). Taken as gain 1 it would be 17 uV instead of about 89 uV
       (the reviewer's hand check).
     - Low
     - Counted by the bench: the frozen part is one .noise run of
       Gn (v(inp) - v(inn)) + v(out), so the untracked part of the inp
       sample carries the amplify noise gain Gn (R17).
     - ``noise`` bench (noise_frozen_uv, noise_gain) at every corner.
   * - R13
     - The replica's charge cancellation depends on rst and rst_b being
       aligned. The reviewer's hand check gave 13.6 mV/ns of skew at the
       output at ff (8.4 at tt), so a 0.1 ns spread in a bank gives about
       0.34 mV of column offset at the input.
     - Low (medium for a bank)
     - Not fixed yet. The phases come from the bench; deriving rst_b inside
       each column belongs with the 64-column bank.
     - ``skew`` bench: three columns with rst_b 0.25 ns early, aligned and
       late. On the schematic it gives 7.0, 2.0 and 14.2 mV/ns at tt, slow
       and fast (skew_slope_mv_per_ns). It has no row, and the case stays in
       signoff/pending as ``rst_skew``.
   * - N1
     - An over-range pixel clips the output and pulls the Cc node below
       ground at the next reset.
     - Low
     - None needed if the next dark cycle reads correctly.
     - ``column`` bench runs a 0.5 V cycle followed by a dark cycle, prints
       recovery_error_mv, and the dark cycle counts in transfer_error_mv.
   * - R14
     - The tracking replica MT2 was fed from the beta multiplier through one
       mirror chain and the driver M6 through another, so its current
       density differed from M6's by +11% at tt, +25% at slow and +6% at
       fast with the output at 0.3 V (schematic, scratch replica bench on the
       previous version). Rz then tracked 1/gm6 less closely than designed.
     - Medium
     - M7's gate bias moved into the bias block, and MT1 takes its current
       from XM37, one unit of M7 on M7's own gate, through a self-cascode
       NMOS mirror into MT1's low-density diode XM40. The corrected current
       lowered Rz2, so Rz2 was narrowed from 5.9 to 4.6 um.
     - ``replica`` bench prints I(M6) / I(MT2) against the width ratio with
       the output at 0.3, 0.6 and 0.9 V, and the own row
       ``replica_density`` holds the 0.3 V figure within 3% at every corner
       (-0.66, +1.75 and -1.59% at tt, slow and fast, extracted core,
       ``signoff run signoff/enkolo.toml``). At the crossings the worst is
       +2.69% (slow_fast_passives, ``make crossings``). With the
       output at 0.9 V, M7's own drain conductance moves I(M6) by up to
       -8.3% (fast_hot_low), which the replica can't follow. That figure is
       printed and has no row.
   * - R15
     - The bias carried 3.5 pF of MIM, 200 um2 of MOS gate decoupling vbp
       (XM12) and a 400 um rppd, and Cc2 was 2.4 pF, none of it sized against its
       purpose before the layout.
     - Low
     - Each part was shrunk until its own check moved: the vbp decoupling
       XM12 to 100 um2 (1.1 pF at tt), the follower-gate capacitor XC2 to 0.6 pF, the
       vbpc capacitor XC3 to 0.15 pF and XR6 to 100 um. Cc2 was cut to
       1.8 pF, but the extracted reset margin then fell to 61.2 degrees at
       slow_fast_passives, so it stays at 2.4 pF, drawn as three 23.1 um
       units that fit the OTA strip. A capacitor on vtrack was tried and left out, because
       0.34 pF only cut the 60 mV excursion of vtrack on a full-scale edge
       (tt, schematic) to 42 mV. That excursion comes from Rz's channel charge as n1
       collapses, and settling holds its rows with it.
     - ``startup`` bench with the 1 us ramp, the own row
       ``bias_loop_stability`` (74.2 deg or more, extracted), the
       ``settling`` bench's printed vbp, vbpc and vtrack excursions, the
       ``loop`` bench's reset state (69.2 deg or more at tt, slow and fast and
       62.8 at the crossings, extracted), and
       ``make crossings``.
   * - R16
     - ss, 1.32 V, 85 C, 1 ms ramp: the multiplier's cascodes left
       saturation at 1.087 V and the tail read 2.9% high (extracted).
     - High
     - XR1 and XR3 from 98 to 71 um.
     - Row ``startup_slow_hot_high``, ``make startup``.
   * - R17
     - The frozen noise omitted S_rst's charge on Cf and took Gn as 1 + G.
       An ideal column read 23 against 56 uV.
     - Medium
     - Frozen part Gn (v(inp) - v(inn)) + v(out), Gn measured, 100 GHz
       sweep.
     - Known-answer test, ``noise`` bench.

The bank of 64 columns
----------------------

The plan for the bank of 64 columns with digital CDS was reviewed in the
same way, and the review found B1 to B10. B4, B7, B8 and B9 concern the
analog bank and are dealt with below. B1, B2, B3, B5, B6 and B10 concern the
conversion, which is not built yet, and stand in signoff/pending until it
is. Building the bank found B11, and a test of the product cells B12.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - 
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B4
     - Slow, 1 us ramp, 64 OTAs on the single column's bias: 48 pF on vbp
       makes the regulation loop slow, and its 1.4 uA amplifier slews it
       slowly. The tail was still 234% off 5 us after the crossing and
       reached 2% only after 15.7 us.
     - High
     - bank_bias's amplifier runs at about 6 uA, a boost pulls vbp and vbpc
       down and lifts the gate line only while the loop is far off, and the
       start-up kicks vbp and vbpc together until vbp nears its level.
       The vbp decoupling of a bank of one was doubled to keep that loop's
       margin (doc/failures.rst).
     - ``bank_startup``: 0.13, 0.05 and 0.38% at tt, slow and fast.
       ``bank_bias_loop``: 81.2, 83.4 and 80.6 deg. The own row
       ``loaded_loop`` of signoff/bank_bias.toml with 48.3 pF on vbp. The
       single column's ``startup`` and ``bias_loop_stability`` rows on the
       redrawn core. All from ``make test`` on this version.
   * - B7
     - The tracking stack sits between its own column's rails, and its 7 mV
       of margin at slow_hot would not survive about 3 mV of drop on each
       rail and 1.5 mV across each bond wire.
     - High
     - MT3 widened from 4.5 to 5.2 um at the same 2 um length as Rz1 and
       Rz2. A longer MT3 would have meant longer Rz devices.
     - The startup bench's stack margin at the slow_hot crossing: 32.5 mV
       on the extracted core (``make crossings``). The own row
       ``stack_margin`` of signoff/local_bias.toml, at least 15 mV at every
       corner at -40 and 85 C (32.7 mV at slow and 85 C, extracted, ``make
       test``).
   * - B8
     - A gate line referenced to vss at bank_bias would see the centre
       column's vss about 1.9 mV higher, 7% less current for M7's gate
       diode and the tracking stack at -40 C.
     - Medium
     - The gate line vbn runs beside its own source return vsn, which
       starts at bank_bias's vss tap and carries only the mirror currents.
     - ``bank_gradient``: the current each column takes from the gate line
       spreads by 0.20, 0.19 and 0.22% over columns 0, 32 and 63 at tt, slow
       and fast (row: 1%).
   * - B9
     - Summed at the plan's own rates, the bank's benches take at least
       115 CPU minutes, not 31.
     - Medium
     - Every bench is timed and the times are summed in doc/bank.rst. The
       bank decks converge currents to 100 pA, which cut the kick at slow
       from 831 to 111 s.
     - The CPU table of doc/bank.rst: at most 162 CPU minutes for the
       bank's configuration on the machine of this version's run. The whole
       of ``.ci/run`` took 39 minutes on its 8 cores, 220 minutes of user
       time, on a machine about half as fast as the previous one.
   * - B11
     - Found while building: every column's current steps when rst falls,
       and the bank had no decoupling between vdd and vss behind the bond
       wires. The rails rang 30 to 60 mV and the dark output spread by 15.5
       mV along the bank at tt and 26.6 mV at fast.
     - High
     - 500 um2 of NMOS gate (6.3 pF) between vdd and vss in every strip.
     - ``bank_gradient`` prints the dark output's spread over columns 0, 32
       and 63: 1.3, 0.8 and 2.6 mV at tt, slow and fast. ``bank_kick``
       prints the rails' excursion, now about 18 mV at the rst edge.
   * - B12
     - bank_column held a 0 V source probing the gate line's current, an
       ideal element in the product netlist that a drawn bank's LVS would
       refuse.
     - Low
     - The probe is gone. bank_gradient reads XM35's current.
     - tests/test_netlist.py, ``bank_gradient``.

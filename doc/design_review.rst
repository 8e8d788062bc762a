Design review
=============

This table tracks every finding of the plan's design review (*Design review of the Tarsel
plan*), of the second review of the plan's cases, of its third review and of its review of the
changed linear stage, with what covers it in this repository.
A row whose test or run does not exist yet says so, and names the part that will bring it.
Each of those parts is also an open row of ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - The loop budget left out the 200 ohm load, whose low output-stage gain (about 1.5)
       scales the UGF by about 0.6. A follower model then fell just short of 40 MHz of
       closed-loop bandwidth at tt and at ss 85 C.
     - blocker
     - The UGF formula carries the load factor and the output-gate capacitance, Gm comes
       from gm/ID tables, and the tails and lvt pairs are sized up.
     - The ``tian`` and ``acl`` benches hold the phase margin and bandwidth rows on the
       schematic at every corner (``signoff run signoff/linamp.toml``: 58.31 deg at ff -40 C
       and 62.10 MHz at 1.5 V, ss 85 C, the worst). ``agreement-ugf`` in
       ``tests/agreement.test`` holds the bench's UGF at tt within 10 % of the sizing's
       prediction. The rows after extraction come with the layout.
   * - 2
     - With a 400 uA output stage and about 20 dB of loop gain, THD at 5 MHz came out near
       -35 dBc, short of -40 dBc.
     - blocker
     - THD is budgeted as open-loop distortion over loop gain with 3 dB of margin, and the
       loop gain is bought with input Gm.
     - The ``thd`` bench holds the THD row on the schematic at every corner (-44.41 dBc at
       ss 85 C, the worst; -48.39 dBc at tt). ``agreement-thd`` holds it at tt within 3 dB of
       the sizing's prediction. The row after extraction comes with the layout.
   * - 3
     - Without gm control the two input pairs hand over inside the THD swing, so Gm doubles
       near mid-supply and THD rose to about -31 dBc in a behavioural model.
     - blocker
     - A gm control steers the tail current and holds Gm within 1.2:1 from 0.4 V to 1.4 V.
     - None yet. The ``icmr`` bench and its ``gm_ratio`` row (``bench:icmr``,
       ``linamp:spec:gm_ratio``) will bring it.
   * - 4
     - Output cascode branches of 15 uA cut off every cycle, because the output gates need
       about 65 uA at 5 MHz. The slew formula also counted one tail and one capacitor.
     - blocker
     - Branches of about 80 uA at tt with summing sources near 130 uA, and slew taken as
       the smaller current over both Miller capacitors.
     - The ``thd`` bench prints the least branch current in the sine over its quiescent
       value (0.83 to 0.89 over the corners on the schematic), and the ``icmr`` bench's
       ``branch_min_ratio`` row holds the least over the common-mode sweep at 0.75 or more
       (0.952 at ff 85 C, its least). ``tests/step.test`` holds the rising slew at tt
       (55.84 V/us) to 0.45 to 0.70 of the p tail's current into both compensation arrays.
   * - 5
     - A constant-gm reference without its start-up device still solves to the live state
       at DC but stays dead on a slow supply ramp, and no bench would notice.
     - serious
     - A ``startup`` bench with 1 us and 100 us ramps and a locked ``startup`` row.
     - The ``startup`` bench holds the locked row on the schematic at every corner (0.9944
       to 1.0083), with both ramps and a release from a reference held dead. The
       ``no_startup`` fault of ``signoff/linamp.toml`` is caught; see U4.
   * - 6
     - An alternating D A B A B D mirror leaves the A and B centroids one unit apart, so
       every correct mirror would fail the centroid check.
     - serious
     - Symmetric orders only, with two units a side at the least.
     - Covered. ``lib/order.tcl`` draws only symmetric orders and refuses the rest with the
       reason (``tests/order.test``). ``check/geometry.tcl`` reads the A and B gates of the
       extracted layout and passes all twelve mirror and pair cells at their three parameter
       sets (``make check``, and the ``geometry-real-*`` cases of ``tests/geometry.test``).
       ``geometry-centroid-x-past`` and ``geometry-centroid-y-past`` flag a centroid
       0.0051 um off, ``geometry-centroid-swapped`` flags D A B A B D, and the
       ``swapped_unit`` fault of ``signoff/primitives.toml`` is caught.
   * - 7
     - An analog configuration without any bench-measured row ends in a spec error, so the
       primitives could never sign off.
     - serious
     - A locked characterisation table for the primitives, one bench each.
     - ``signoff run signoff/primitives.toml`` ends in ``SIGNOFF PASS``. The four rows are
       measured by ``benches/mirror.sp``, ``benches/pair.sp``, ``benches/ladder.sp`` and
       ``benches/mimcap.sp`` on the extracted cells and met at all five corners.
   * - 8
     - Halving the output pfet moves the 0.9 V bandwidth only from 99 to 90 MHz at
       ss 85 C, so that fault cannot fail the bandwidth row there.
     - serious
     - ``acl`` measures at 0.3 V, 0.9 V and 1.5 V output. A fault that still passes stays
       a listed miss.
     - Partly. The ``acl`` bench measures at the three levels, and the sizing predicts the
       halved pfet to fail the bandwidth row at 1.5 V at four corners. The
       ``pfet_half_bandwidth`` fault (``fault:pfet_half_bandwidth``) comes with the layout.
   * - 9
     - With the output strapped to VDD a tiny leak left a fundamental of 0.16 uV, and
       ``fourier`` read -124 dBc, so the shorted-output fault could pass THD.
     - serious
     - The ``thd`` bench compares the fundamental with the input and prints
       ``thd_dbc = 0`` when it is more than 1 dB off.
     - Partly. The ``thd`` bench prints ``thd_dbc = 0`` by this rule, and
       ``tests/benches.test`` and ``tests/sizing_measure.test`` check the rule each side of
       1 dB. The sizing predicts the shorted output to fail THD this way at every corner. The
       ``out_short_thd`` fault (``fault:out_short_thd``) comes with the layout.
   * - 10
     - Opening one of the two Miller arrays left 84 deg of phase margin in an ideal model,
       so the Miller-open fault may not fail phase margin.
     - serious
     - The fault removes the via stack joining the arrays' OUT-side strap to OUT. A fault
       that still passes stays a listed miss.
     - None yet. The ``miller_open_phase_margin`` fault will bring it.
   * - 11
     - With 60 deg or more of phase margin a 20 mV step overshoots by 0.16 % or less, so a
       phase margin read from the overshoot is noise at the slow corners.
     - minor
     - A piecewise rule: within 5 deg where the overshoot is 1 % or more, otherwise the
       probe must read 70 deg or more. reltol is 1e-5.
     - Replaced by the transform rule of U3, which compares overshoots without a phase
       margin reading; reltol is 1e-5 in the ``step`` and ``crosscheck`` benches. The rule
       of this row is not built.

Second review
-------------

These cases were found by reading the plan and the specification. Read against the plan's
budgets and bench definitions, each holds for the plan as written. None was simulated,
because the amplifier and its benches are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - S1
     - The 80 uA output cascode branch holds only near mid-range. Once the gm control gives
       the nfet pair the whole 200 uA tail, each branch is left with about 30 uA (22 uA at
       ss -40 C) and cuts off in the THD sine, and the class-AB bias moves with the input.
     - blocker
     - Each summing source must carry 80 uA plus half of the steered nfet tail, so that the
       branch current stays near 80 uA over the input range. To be checked from 0.4 V to
       1.4 V input at every corner.
     - The ``icmr`` bench sweeps the common mode from 0.3 V to 1.5 V, and its
       ``branch_min_ratio`` row holds the least right branch current from 0.4 V to 1.4 V over
       its value at 0.9 V at 0.75 or more: 0.952 at ff 85 C, its least, on the schematic.
   * - S2
     - The bandwidth row can pass while the output stops short of 0.3 V or 1.5 V, because
       the -3 dB point is taken against a closed-loop gain that is no longer unity.
     - serious
     - ``acl`` must print ``bw_mhz = 0`` for any level where OUT is more than 10 mV from its
       target or the low-frequency gain is more than 0.5 dB from unity.
     - The ``acl`` bench applies the rule (``benches/linamp/post.tcl``), and
       ``tests/benches.test`` checks it on made-up sweeps 9.9 mV and 10.1 mV from the level
       and 0.49 dB and 0.51 dB from unity. On the schematic OUT lies within 7.2 mV of every
       level at every corner.
   * - S3
     - The start-up ratio reads 1 when both the ramp and the operating point find the
       zero-current state, so a dead reference passes the row.
     - serious
     - The operating point is steered to the live state with a nodeset, and the bench
       prints ``bias_ratio = 0`` unless the reference current lies within 7.4 uA to 12.6 uA.
     - The ``startup`` bench steers its operating point with a nodeset, and every operating
       point landed live, with and without the nodeset, so these runs cannot show that the
       nodeset steers. The ratio prints 0 outside the window of T7, and
       ``tests/startup.test`` checks its edges and a dead reference.

Third review
------------

The third review simulated the first sizing whole, found the faults below, and changed the
linear stage. The figures quoted here are those of ``sizing/linamp_prediction.txt`` as
``make sizing`` writes it, and of ``signoff run signoff/linamp.toml`` on the schematic (no
layout), both from the change that drew the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - T1
     - The sizing script's closed-form loop and THD model was optimistic on THD by 6.6 dB to
       11.5 dB and pessimistic on phase margin by 12 deg against the whole amplifier.
     - blocker
     - The closed-form model is gone. Every predicted figure is a transistor-level run of the
       whole amplifier under the benches' conditions, and only the reference resistor comes
       from a closed form (``doc/linamp_sizing.md``).
     - ``make sizing`` runs the whole follower at the five corners, and
       ``tests/agreement.test`` compares its tt column with signoff's benches on the
       schematic: supply current 1.0971 against 1.097 mA, UGF 111.41 against 111.5 MHz, phase
       margin 65.09 against 65.1 deg, THD -48.39 against -48.3 dBc.
   * - T2
     - At ff 85 C the top summing source and its cascode did not fit above the output gate:
       the cascode had 0.095 V of VDS against 0.24 V of VDSAT, and the DC loop gain fell to
       24 dB.
     - blocker
     - The output pfet runs at L 0.42 um with 19 fingers, and the cascode gate line is raised
       (its diode 9/2 x 3).
     - The prediction's least signal-path saturation margin at 0.9 V, 57.3 mV (the summing
       mirror at ss -40 C; the top summing source keeps 64.9 mV at ff 85 C) against 50 mV, and
       its DC loop gain, 38.3 dB at ff 85 C against 38 dB. ``sizing-margin-separate`` in ``tests/sizing.test`` checks one margin against a
       separate operating point.
   * - T3
     - Miller capacitors from OUT to the gates slowed the loop at the ss corners and made the
       first stage carry the gates' swing; no value met -40 dBc with 50 deg everywhere.
     - blocker
     - Cascode Miller compensation: 1.2 pF from OUT to the top folding node and 1.0 pF to the
       bottom one.
     - signoff's ``tian`` and ``thd`` rows on the schematic at every corner (58.31 deg at
       ff -40 C and -44.41 dBc at ss 85 C, the worst). Opening the top array is predicted to
       fail phase margin at every corner (9.8 deg to 26.5 deg). The
       ``miller_open_phase_margin`` fault comes with the layout.
   * - T4
     - The constant-gm reference spread the bias from 0.70 to 1.38 of its tt value, which
       starved ss -40 C and put ff 85 C at the supply limit.
     - serious
     - A Vgs/R reference for every bias current.
     - The prediction's reference current over tt, 0.858 (ss 85 C) to 1.194 (ff -40 C)
       against 0.85 to 1.2, and its supply current, 1.357 mA at ff 85 C against 1.45 mA
       (1.366 mA from the ``op`` bench on the schematic).
   * - T5
     - The follower's common-mode swing cost 3 dB to 7 dB of THD through the p tail's output
       resistance and the gm control's undecoupled reference.
     - serious
     - The p tail is cascoded, and the gm control's reference carries 2 pF of MIM to VSS.
     - The prediction's THD cost of the common-mode swing, the follower against the pairs
       held at 0.9 V, 1.60 dB at ss -40 C against 2 dB. ``sizing-thd-fourier`` checks the held
       THD against ngspice's own ``fourier`` of the same run.
   * - T6
     - OUT stopped 20 mV short of 0.3 V at ff 85 C, because the top cascode fell into triode
       with the output pfet at its least current.
     - serious
     - The top summing sources run at L 1 um and the floating class-AB pfet at L 0.5 um.
     - The prediction's OUT error and bandwidth at 0.3 V, 7.2 mV and 263.3 MHz at ff 85 C,
       and signoff's ``acl`` row on the schematic at every corner.
   * - T7
     - The start-up window of S3 (7.4 uA to 12.6 uA) would refuse a healthy reference at the
       corners where the first sizing put it.
     - serious
     - The window is 0.5 to 2 times the tt design current.
     - The ``startup`` bench prints 0 unless the reference current lies within 5.75 uA to
       23 uA; ``tests/startup.test`` checks both edges. The schematic puts the reference at
       9.86 uA (ss 85 C) to 13.72 uA (ff -40 C), inside that window.

Review of the changed linear stage
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - U1
     - At both ff corners the reference point rang at 410 MHz to 560 MHz with OUT between
       0.33 V and 0.7 V, where the class-AB nfet cuts off at heavy sinking current.
     - blocker
     - A damper of 766 ohm of res_high_po and 1.5 pF of MIM between the output gates, and
       0.2 pF from the n cascodes' gate line to VSS.
     - The ``stability`` bench's rows on the schematic at every corner: one 0 dB crossing at
       every level, at least 53.56 deg and 6.50 dB (ff -40 C), as the prediction (53.5 deg,
       6.50 dB). The ``step`` bench's ripple row holds 20 mV steps held at 0.42 V and 0.62 V
       at 1 mV or less (0.0105 mV at ss 85 C, its most).
   * - U2
     - No planned bench would have seen U1: fourier looks only to the tenth harmonic, and the
       closed-loop and loop-gain benches ran at 0.9 V only.
     - serious
     - The THD reading is 0 where the residual past ten harmonics exceeds -50 dBc, and
       peaking is held at 3 dB or less.
     - The ``thd`` bench applies the residual rule and the ``peaking`` row holds the ``acl``
       bench's peaking, 1.91 dB at ff -40 C, its most, on the schematic. The prediction's
       residual is -54.2 dBc at ss -40 C, its worst. ``measure-distortion-residual`` in
       ``tests/sizing_measure.test`` and the THD cases of ``tests/benches.test`` check the
       rule with a 500 MHz tone each side of -50 dBc.
   * - U3
     - The two-pole mapping from overshoot to phase margin fails the healthy reference point,
       because cascode compensation makes a loop of more than two poles.
     - serious
     - The cross-check transforms the measured responses numerically instead.
     - The ``crosscheck`` bench, with ``tests/step.test`` checking the transform on a two-pole
       response. The rise-time ratio meets its row at every corner (0.936 to 0.958), but the
       overshoot that T / (1 + T) implies at ff 85 C (15.18 %) is 3.31 points over the step's
       (11.87 %), so ``crosscheck_phase_margin`` misses there and stands in pending. The
       closed-loop AC from INP implies 12.42 %: the follower has a path from its input that
       the loop gain does not hold.
   * - U4
     - The ``no_startup`` fault passes both supply ramps, because the reference leaves its dead
       state by itself on a ramp.
     - serious
     - The start-up bench adds a reference held dead at full supply and then released.
     - The ``startup`` bench's release case, and the ``no_startup`` fault of
       ``signoff/linamp.toml``, which takes the start-up branch out of the schematic. Without
       the branch both ramps still start the reference at every corner, and the release
       case reads 0 at tt, ss 85 C, ss -40 C and ff -40 C. At ff 85 C the released reference
       comes up by itself from leakage in about 0.5 us, so the plan's "stays dead without the
       branch" does not hold there in these models. The branch's own current once live
       (up to 2 uA) is not measured.
   * - U5
     - Two budget rows were quoted as met at 22.97 dB against 23 dB and at 50.2 deg on a
       coarse grid.
     - minor
     - Figures are quoted unrounded against their targets.
     - The prediction prints each figure with its target at every corner and lists every miss
       with its figure. ``sizing-report-edges`` in ``tests/sizing.test`` checks each target
       row on its bar and just past it.


Design review
=============

This table tracks every finding of the plan's design review (*Design review of the Tarsel
plan*) and of the second review of the plan's cases, with what covers it in this repository.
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
     - None yet. The sizing script (``sizing:gmid``) and the ``tian`` and ``acl`` benches
       (``bench:tian``, ``bench:closed_loop_ac``) will bring it.
   * - 2
     - With a 400 uA output stage and about 20 dB of loop gain, THD at 5 MHz came out near
       -35 dBc, short of -40 dBc.
     - blocker
     - THD is budgeted as open-loop distortion over loop gain with 3 dB of margin, and the
       loop gain is bought with input Gm.
     - None yet. The ``thd`` bench (``bench:thd``) and the sizing script's prediction will
       bring it.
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
     - None yet. The ``thd`` bench's ``branch_min_ratio`` row and the ``step`` bench
       (``linamp:spec:branch_min_ratio``, ``bench:step``) will bring it.
   * - 5
     - A constant-gm reference without its start-up device still solves to the live state
       at DC but stays dead on a slow supply ramp, and no bench would notice.
     - serious
     - A ``startup`` bench with 1 us and 100 us ramps and a locked ``startup`` row.
     - None yet. The ``startup`` bench and the ``no_startup`` fault (``bench:startup``,
       ``fault:no_startup``) will bring it.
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
     - None yet. The ``acl`` bench and the ``pfet_half_bandwidth`` fault
       (``bench:closed_loop_ac``, ``fault:pfet_half_bandwidth``) will bring it.
   * - 9
     - With the output strapped to VDD a tiny leak left a fundamental of 0.16 uV, and
       ``fourier`` read -124 dBc, so the shorted-output fault could pass THD.
     - serious
     - The ``thd`` bench compares the fundamental with the input and prints
       ``thd_dbc = 0`` when it is more than 1 dB off.
     - None yet. The ``thd`` bench and the ``out_short_thd`` fault (``bench:thd``,
       ``fault:out_short_thd``) will bring it.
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
     - None yet. The ``crosscheck`` bench and the tests of its arithmetic
       (``crosscheck:bandwidth``, ``crosscheck:phase_margin``) will bring it.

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
     - None yet. The ``thd`` bench's ``branch_min_ratio`` row and a branch-current sweep over
       the input range (``linamp:spec:branch_min_ratio``) will bring it.
   * - S2
     - The bandwidth row can pass while the output stops short of 0.3 V or 1.5 V, because
       the -3 dB point is taken against a closed-loop gain that is no longer unity.
     - serious
     - ``acl`` must print ``bw_mhz = 0`` for any level where OUT is more than 10 mV from its
       target or the low-frequency gain is more than 0.5 dB from unity.
     - None yet. The ``acl`` bench (``bench:closed_loop_ac``) will bring it, with a test
       case on each side of both limits.
   * - S3
     - The start-up ratio reads 1 when both the ramp and the operating point find the
       zero-current state, so a dead reference passes the row.
     - serious
     - The operating point is steered to the live state with a nodeset, and the bench
       prints ``bias_ratio = 0`` unless the reference current lies within 7.4 uA to 12.6 uA.
     - None yet. The ``startup`` bench and the ``no_startup`` fault (``bench:startup``,
       ``fault:no_startup``) will bring it.

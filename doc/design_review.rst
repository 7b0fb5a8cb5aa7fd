Design review
=============

The plan for wardedrows was reviewed once against the specification before any
design work began. That review gave eleven findings, and the plan now carries a
fix for each. A second review of the plan, by reading only (issue 5), gave three
more cases. Its cases 1, 2 and 3 are rows 12, 13 and 14 below. They apply to
the plan as written and are carried as rules that sdffv_1 and its benches must
follow.

Nothing in either review has been simulated by this project yet. The figures in
the failing cases are the reviews' own, and each stands until the run named
beside it confirms or replaces it. Severities 1 to 11 are the first review's.
Rows 12 to 14 are rated here on the same scale.

Findings
--------

Every open row names the ``signoff/pending`` rows that carry it.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 18 18

   * - No.
     - Severity
     - Failing case
     - Fix or rule
     - Test or run
     - State today
   * - 1
     - high
     - sdffv_1 sampled D at T0, T1 and T2 after the edge, which gave a hold of T_s2 plus LA's hold (over 1 ns at typical, about 2 ns at slow). The path Q0 to maj3_1 to inv_1 to D0 in tmr_counter is about 0.95 ns, so LA and LB would take the new value and the counter would miscount.
     - A data delay line of Δ ≥ T_s2 + T_s3 + LB's hold follows the scan multiplexer, so every sample is taken before the edge and hold is negative. The block flow times the routed block in OpenSTA at both corners and fails on negative slack.
     - ``sampling`` edge-change case, Liberty hold re-simulated by ``arcs``, and the block's own STA at both corners.
     - Open, sdffv_1 not drawn yet and the block's STA not written (``library:sdffv_1``, ``wardedrows:spec:*``, ``wardedrows:arcs``, ``block:timing``).
   * - 2
     - high
     - A bypass multiplexer driven by SE gave SE a hold of T_s2. SE falling 0.5 ns after the last shift edge reopened LA and LB onto D, and the vote (1, 0, 0) stored 0.
     - The bypass is left out. The data delay line makes it unnecessary.
     - ``arcs`` on SE setup and hold for both stored levels.
     - Open, sdffv_1 not drawn yet (``library:sdffv_1``, ``wardedrows:arcs``).
   * - 3
     - medium
     - Setup stated at the 2-of-3 failure point (about −1.2 ns) let STA accept data so late that Q moved about 1.2 ns after the stated clock-to-Q. A T_xpulse pulse could then win the vote.
     - Setup is stated at the first push-out of Q, where PH2 stops catching the value. STA with our Liberty alone then keeps all three samples equal.
     - ``arcs`` at the stated setup (and disturbed 30 % short of it), and the ``sampling`` late-data case.
     - Open, sdffv_1 not drawn yet (``library:sdffv_1``, ``wardedrows:arcs``, ``wardedrows:spec:*``).
   * - 4
     - high
     - One-site gaps in two rows that share a rail, offset by one site, put ThickGateOx and NWell corners 0.48 µm apart (TGO.e 0.86 µm, NW.b 0.62 µm). Placement padding does not prevent this.
     - No padding. Until the fill cell exists, the block's stream-out adds a ThickGateOx band over every row and an NWell band over the PMOS half of every row in the top cell.
     - ``routed`` DRC on the block.
     - Open, the block is not routed yet (``wardedrows:routed``).
   * - 5
     - high
     - ngspice accepted a strike current into a net that does not exist (``x1.gone``) without an error, so a renamed or flattened storage net read as "above 2.0 pC", the best class.
     - The critical-charge bench fails when a listed net is missing from the extracted netlist, when the node is off its rail before the strike, or when the struck node does not cross VDD/2 at 2.0 pC.
     - Unit test with a misspelled net, which must fail.
     - Open, the bench is not written yet (``wardedrows:spec:*``).
   * - 6
     - medium
     - Bisecting from 0 to 2.0 pC down to a 5 fC step ended at [15.6, 19.5] fC for the 16.5 fC hand case, outside the plan's own 2 % check.
     - Log-scale bisection from 1 fC to 2.0 pC until the bracket is within 1 %. The lower end is reported.
     - Unit test on a bare 10 fF node, which must come within 2 % of 16.5 fC.
     - Open, the bench is not written yet (``wardedrows:spec:*``).
   * - 7
     - high
     - The critical-charge search needed about 800 runs a corner at about 2 s each (24 to 47 minutes on two cores), and the copies-tied fault ran it again. The stage table summed to exactly 60 minutes.
     - 2.0 pC is tried first (one run for a hardened node), strike times follow each node's class, and a corner takes about 300 runs. The copies-tied fault uses a one-strike probe, constraint tables are 2 × 2, and the budget keeps 12 minutes of margin.
     - Stage times in every issue's closing note and in the CI log.
     - Running for the stages that exist, since ``.ci/run`` prints each stage's time. The run count waits for the bench (``wardedrows:spec:*``, ``fault:copies_tied``).
   * - 8
     - high
     - PH1 built as a plain latch at 0.8/1.6 µm reaches about 88 fC at typical and 63 fC at slow, and about 116 fC at slow at twice the width. All are below the 0.15 pC target.
     - PH1's devices are folded to about three times a plain latch, and PH1 is sized on the schematic at the slow corner before it is drawn.
     - ``qcrit_single`` row at both corners.
     - Open, sdffv_1 not drawn yet (``library:sdffv_1``, ``wardedrows:spec:*``).
   * - 9
     - medium
     - The row stack left out TGO.a (0.27 µm) at the bottom and sides and NW.e1 at the sides, so every cell would fail its own DRC.
     - The stack is 7.47 µm, which fits 18 tracks of 0.42 µm with 0.09 µm to spare. The side insets are 0.27 µm to the ptap ring and 0.62 µm to the ntap ring. Devices are upsized by folding only.
     - ``tests/test_template.py`` recomputes the stack from the rule table, and 17 tracks must fail. ``drc`` on every cell.
     - Covered. The test gives 7.47 µm and rejects 17 tracks, and ``drc`` in ``signoff run`` passes on inv_1 and nand2_1.
   * - 10
     - medium
     - Sign-off's default vector spacing of 2 ns fell inside sdffv_1's sampling window at the slow corner. ``logic`` would fail, and the D/SI-swap fault could then catch nothing.
     - sdffv_1's ``[[cell]]`` entry sets ``step_ns = 10`` with its reason.
     - ``logic`` on sdffv_1 at both corners, and the D/SI-swap ``[[fault]]``.
     - Open, sdffv_1 not drawn yet (``library:sdffv_1``, ``wardedrows:logic``, ``fault:d_si_swapped``).
   * - 11
     - medium
     - Sign-off counts a fault whose build fails as no catch. A generator that judged copy spacing itself would stop the copies-too-close build before the ``separation`` row ran.
     - The generator keeps copies apart only as a placement constraint and never judges the distance. The fault's patch changes the cell record.
     - The copies-too-close ``[[fault]]``.
     - Open, sdffv_1 and the spacing check not built yet (``fault:copies_too_close``, ``check:separation``).
   * - 12
     - high
     - Sync2 is Sync1 delayed by T_s3. A strike on the Sync1 chain while CLK is high therefore reaches Sync2 as well, LA and LB both reopen and store the new D, and one strike corrupts two of the three copies.
     - Sync2 is taken from the CLK pin through its own chain of T_s2 + T_s3 delay and shares no stage with Sync1. The critical-charge bench strikes every generator node during the high phase.
     - ``qcrit`` rows at both corners, with every generator node struck while CLK is high.
     - Open, sdffv_1 not drawn yet (``library:sdffv_1``, ``wardedrows:spec:*``).
   * - 13
     - high
     - Critical charge is measured only on storage nodes. A 0.15 pC strike on an internal voter node just before CLK falls gives a wrong voter output that PH1 captures, so Q is wrong for a whole cycle although all three copies are right.
     - The bench strikes every internal node (voter, clock drivers, scan multiplexer, delay line) at its sensitive time, which for the voter is CLK's fall. Every non-storage node must reach 0.15 pC and is counted in ``qcrit.single_min_pc``. The voter is sized for this.
     - ``qcrit_single`` row at both corners, with the non-storage nodes listed.
     - Open, sdffv_1 not drawn yet (``library:sdffv_1``, ``wardedrows:spec:*``).
   * - 14
     - medium
     - Hold stated at the loss of Q (about −1.2 ns) lets STA pass data that changes after LB has sampled. LB then takes the next bit, and the vote has no redundancy left for the rest of the cycle.
     - Liberty hold is stated where LB first takes the changed data. If sign-off accepts only the loss-of-Q hold, the difference is applied as hold uncertainty in the block's STA and in the datasheet's timing rules. The sampling bench changes D at several times before the edge, not only at 0 ns.
     - ``sampling`` with D changed before the edge, ``arcs`` on hold, and the block's own STA.
     - Open, sdffv_1 not drawn yet and the block's STA not written (``library:sdffv_1``, ``wardedrows:spec:*``, ``block:timing``).

Confirmed without change
------------------------

The first review found no fault in the flip-flop's timing at the slow corner
(T_s2 + T_s3 + T_xedcu of about 4.3 ns against the 12.5 ns half period), in the
bound of T_maxdelay against T_s2 − T_xedcu, in the 2.71 µm vertical drain
spacing between the NMOS and PMOS groups, or in the collection constant of
0.010369 pC/µm. These values are the review's. The ``sampling`` bench, the
spacing check and the test that derives the constant again will measure them
when they exist (``wardedrows:spec:*``, ``check:separation``,
``check:qcoll_constant``).

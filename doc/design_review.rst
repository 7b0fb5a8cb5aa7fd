Design review
=============

The table holds the findings of three reviews of the plan. The first, made
against the specification before any design work began, gave rows 1 to 11. A
second review, by reading only (issue 5), gave rows 12 to 14, which are carried
as rules that sdffv_1 and its benches must follow. The third covered the router
and the changes to sdffv_1 that followed rows 12 to 14, and gave rows 15 to 20.
Row 21 was found while the router was built.

The figures in the failing cases of rows 1 to 20 are the reviews' own, and none
of them has been simulated by this project yet. Each stands until the run named
beside it confirms or replaces it. Severities are the reviews' own, except rows
12 to 14 and 21, which are rated here on the same scale.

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
     - Partly covered. ``block/timing.tcl`` times the routed block at both corners in ``make test`` and fails on negative setup or hold slack, and ``tests/test_block.py`` checks it 10 ps either side of each limit. The block has no flip-flop yet, so the case itself waits for sdffv_1 (``library:sdffv_1``, ``wardedrows:spec:*``).
   * - 2
     - high
     - A bypass multiplexer driven by SE gave SE a hold of T_s2. SE falling 0.5 ns after the last shift edge reopened LA and LB onto D, and the vote (1, 0, 0) stored 0.
     - The bypass is left out. The data delay line makes it unnecessary.
     - ``arcs`` on SE setup and hold for both stored levels.
     - Open, sdffv_1 not drawn yet (``library:sdffv_1``). ``arcs`` passes for the drawn cells and will judge sdffv_1 once it is listed.
   * - 3
     - medium
     - Setup stated at the 2-of-3 failure point (about −1.2 ns) let STA accept data so late that Q moved about 1.2 ns after the stated clock-to-Q. A T_xpulse pulse could then win the vote.
     - Setup is stated at the first push-out of Q, where PH2 stops catching the value. STA with our Liberty alone then keeps all three samples equal.
     - ``arcs`` at the stated setup (and disturbed 30 % short of it), and the ``sampling`` late-data case.
     - Open, sdffv_1 not drawn yet (``library:sdffv_1``, ``wardedrows:spec:*``). Superseded by row 19.
   * - 4
     - high
     - One-site gaps in two rows that share a rail, offset by one site, put ThickGateOx and NWell corners 0.48 µm apart (TGO.e 0.86 µm, NW.b 0.62 µm). Placement padding does not prevent this.
     - No padding. Until the fill cell exists, the block's stream-out adds a ThickGateOx band over every row and an NWell band over the PMOS half of every row in the top cell.
     - ``routed`` DRC on the block.
     - Closed. ``block/stream.py`` adds both bands, and ``routed`` passes DRC and LVS on the block in ``make test``. A trial stream-out of the same routed block with the bands left out gave TGO.e and NW.b errors at (54.96, 45.36) µm in the kit's deck. ``tests/test_block.py`` checks that the bands follow the row flips.
   * - 5
     - high
     - ngspice accepted a strike current into a net that does not exist (``x1.gone``) without an error, so a renamed or flattened storage net read as "above 2.0 pC", the best class.
     - The critical-charge bench fails when a listed net is missing from the extracted netlist, when the node is off its rail before the strike, or when the struck node does not cross VDD/2 at 2.0 pC.
     - Unit test with a misspelled net, which must fail.
     - Covered on the schematic. ``check_nets`` fails the bench on a net of the record that the netlist lacks, and ``test_misspelled_net_fails`` strikes p1mm. A node that moves less than VDD/2 at 2.0 pC fails the bench, tested just either side of the limit. Row 16 replaces the rail check. Sign-off judges the bench once sdffv_1 is drawn (``wardedrows:spec:*``).
   * - 6
     - medium
     - Bisecting from 0 to 2.0 pC down to a 5 fC step ended at [15.6, 19.5] fC for the 16.5 fC hand case, outside the plan's own 2 % check.
     - Log-scale bisection from 1 fC to 2.0 pC until the bracket is within 1 %. The lower end is reported.
     - Unit test on a bare 10 fF node, which must come within 2 % of 16.5 fC.
     - Covered. ``test_critical_charge_of_a_bare_capacitor_by_hand`` searches a bare 10 fF node to 1 % from 1 fC and gets 16.43 fC, 0.4 % under 16.5 fC, in 11 runs. As row 17 says, the bench itself starts at the node's target and stops at 5 %, and ``make qcrit-study`` runs the 1 % search outside CI.
   * - 7
     - high
     - The critical-charge search needed about 800 runs a corner at about 2 s each (24 to 47 minutes on two cores), and the copies-tied fault ran it again. The stage table summed to exactly 60 minutes.
     - 2.0 pC is tried first (one run for a hardened node), strike times follow each node's class, and a corner takes about 300 runs. The copies-tied fault uses a one-strike probe, constraint tables are 2 × 2, and the budget keeps 12 minutes of margin.
     - Stage times in every issue's closing note and in the CI log.
     - Running. The bench prints its run count, and doc/qcrit.rst gives the runs and the wall time of each corner with a two-core estimate. The copies-tied fault waits for the layout (``fault:copies_tied``).
   * - 8
     - high
     - PH1 built as a plain latch at 0.8/1.6 µm reaches about 88 fC at typical and 63 fC at slow, and about 116 fC at slow at twice the width. All are below the 0.15 pC target.
     - PH1's devices are folded to about three times a plain latch, and PH1 is sized on the schematic at the slow corner before it is drawn.
     - ``qcrit_single`` row at both corners.
     - Met on the schematic. The critical charge at CLK's fall was the weakest point of PH1, and PH1 at three and four times missed 0.15 pC at slow. At five times, with clock inverters twice as wide, ``make qcrit`` meets ``qcrit_single`` at both corners (doc/qcrit.rst). Sign-off judges it once sdffv_1 is drawn (``library:sdffv_1``, ``wardedrows:spec:*``).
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
     - ``qcrit`` rows at both corners, with every generator node struck while CLK is high; the structure test of ``tests/test_sampling.py``.
     - Covered on the schematic. ``cells/sdffv_1.cdl`` takes Sync1 and Sync2 from CLK through two chains, and ``test_sync_chains_start_at_clk_and_share_no_net`` finds no shared net. ``make qcrit`` strikes every generator node while CLK is high, and none upsets Q up to 2.0 pC at either corner. The ``shared_sync_stage`` fault feeds both chains from Sync1's first stage in a copy, and the bench then finds s1a upsetting Q below 0.15 pC, which ``signoff run`` shows caught. Sign-off judges the rows once sdffv_1 is drawn (``wardedrows:spec:*``).
   * - 13
     - high
     - Critical charge is measured only on storage nodes. A 0.15 pC strike on an internal voter node just before CLK falls gives a wrong voter output that PH1 captures, so Q is wrong for a whole cycle although all three copies are right.
     - The bench strikes every internal node (voter, clock drivers, scan multiplexer, delay line) at its sensitive time, which for the voter is CLK's fall. Every non-storage node must reach 0.15 pC and is counted in ``qcrit.single_min_pc``. The voter is sized for this.
     - ``qcrit_single`` row at both corners, with the non-storage nodes listed.
     - Met on the schematic. Every net of the record is a node with its class's strike time, and the voter and clock nodes are in the table of doc/qcrit.rst. The voter at twice maj3_1's width needed no change, and the clock inverters were doubled with PH1. Sign-off judges it once sdffv_1 is drawn (``library:sdffv_1``, ``wardedrows:spec:*``).
   * - 14
     - medium
     - Hold stated at the loss of Q (about −1.2 ns) lets STA pass data that changes after LB has sampled. LB then takes the next bit, and the vote has no redundancy left for the rest of the cycle.
     - Liberty hold is stated where LB first takes the changed data. If sign-off accepts only the loss-of-Q hold, the difference is applied as hold uncertainty in the block's STA and in the datasheet's timing rules. The sampling bench changes D at several times before the edge, not only at 0 ns.
     - ``sampling`` with D changed before the edge, ``arcs`` on hold, and the block's own STA.
     - On the schematic (doc/sdffv_1.rst). The sampling bench finds the hold at LB, −0.698 ns at typical and −1.127 ns at slow. The cell record states −0.65 and −1.10 ns, and at both corners LB keeps its value at the stated hold and takes the change 30 % earlier. The edge case changes D at the edge itself and no sample takes it. Still open on the extracted netlist, in ``arcs`` and in the block's STA, because sdffv_1 is not drawn yet (``library:sdffv_1``, ``wardedrows:spec:*``).
   * - 15
     - high
     - Tiles could not be joined. Metal2 ran only vertically and a tile's horizontal Metal1 is blocked by strip bars, straps and gate pads, so nets between tiles need the middle band. In each of the 40,320 orders of sdffv_1's eight tiles, some tile has three nets passing over it (CLK, Md and PH2's output over LA in the best order). A tile routed first with no track held back blocks the band, and a wider cell gains columns but no tracks.
     - Horizontal Metal2 is allowed in the middle band only. Tiles are ordered for the fewest crossings, and each crossing is given a reserved track before any tile is routed. More crossings than the band holds is a placement failure.
     - The tiled sdffv_1 build, and a tiled test case with more crossings than the band holds, which must fail in placement.
     - Partly built. The grid router has horizontal Metal2 only on the middle-band rows, between the two gate-contact rows. After width and breaks, the placer minimises the most nets over any site edge and then their summed span. Tiles, reserved tracks, the tiled sdffv_1 and the over-full tiled test case are not built yet (``library:sdffv_1``).
   * - 16
     - high
     - The bench failed a node more than 10 % from its rail before the strike. A node inside a series stack sits about one threshold from its rail (an sg13_hv_nmos passing a 1 charged 5 fF to 73 % of VDD at typical and 71 % at slow). Every common voter has such a node in the (new, old, old) state, so every voter would fail.
     - The level before the strike is taken from a run without the strike. The bench fails on a missing net, or on a node that moves by less than VDD/2 at 2.0 pC. This replaces the rail check of row 5.
     - Unit tests with a misspelled net and with a stack node.
     - Covered. The level before the strike comes from a run without a strike, and ``test_stack_node_levels_come_from_the_unstruck_run`` finds PH1's NMOS stack node at about 0.74 of VDD, struck toward VSS, and PH2's floating PMOS stack node below VSS, struck toward VDD. The misspelled-net test is that of row 5.
   * - 17
     - high
     - With every net listed, the search took about 760 runs a corner. Of these, 160 were first runs and about 600 bisected some 15 single-point nets at ten runs each. A corner took 25 minutes on two cores, while all checks together have 18 minutes.
     - The worst strike time is chosen once on the schematic and kept in the cell record. Each search starts at the node's target and stops at 5 %, which gives about 300 runs a corner. The 1 % sweep over every strike time is a study target and is not run in CI.
     - Stage times in the closing notes and in the CI log.
     - Running. Each class's worst share of its window comes from a sweep at typical and is kept in ``cells/sdffv_1.yaml``. doc/qcrit.rst gives the runs and wall time of each corner.
   * - 18
     - medium
     - Strike times on the Sync stages followed D rather than Md. At slow, D changing at T0 + 1 ns reaches Md at T0 + 9 ns, so a strike at T0 + 6 ns reopened LA onto the old value and read as above 2.0 pC, even for a shared stage.
     - Each Sync stage is struck between Md's change and CLK's fall, moved earlier by the stage's delay to its Sync net.
     - A ``[[fault]]`` whose two Sync chains share their first stage, which must upset.
     - Covered on the schematic. Generator windows run from Md's change, read in the run without a strike, to CLK's fall, less the node's delay to the first Sync net it reaches. The ``shared_sync_stage`` fault is caught (row 12).
   * - 19
     - medium
     - Setup stated at PH2 (about 8.3 ns at slow) is not disturbed when D arrives 30 % short of it, because LA and LB still take D and Q is only late. ``arcs`` would therefore judge the setup pessimistic, and the LB hold of row 14 as well.
     - Setup and hold carry ``differs`` with this reason, and the ``sampling`` bench checks both. PH2 must take D at the stated setup and miss it 30 % later, and LB must keep its value when D changes at the stated hold and take it 30 % earlier. The locked ``window_edges`` row holds this at 0 cases.
     - ``sampling`` setup and hold cases at both corners.
     - On the schematic (doc/sdffv_1.rst). ``window_edges`` reads 0 of 8 cases at both corners, with setup stated at 3.20 and 5.20 ns. Judged by sign-off once sdffv_1 is drawn (``library:sdffv_1``, ``wardedrows:spec:*``).
   * - 20
     - high
     - A first trial of a plain grid router in z3 routed cells of six to eight devices in 0.07 to 90 s. The mirror majority gate was unsat at up to two sites over its least width, and a transmission-gate latch was still undecided after 600 s.
     - Each net is a set of path flows in z3, with one unit path from its first terminal to each other terminal and, for a port, to one Metal2 node for the pin. The model is pure Boolean (QF_FD). A negotiated-congestion maze route proposes the elements of every net, and z3 first searches with those as assumptions, dropping each unsat core, and then without them. The placer lines up the two halves by minimising the nets over any site edge, and horizontal Metal2 is allowed in the middle band.
     - ``tests/test_cases.py`` builds fifteen cases, the first nine and oai21, and2, a four-finger inverter, a two-stage buffer, a transmission-gate latch with feedback and a cell with two groups in each half. Also ``tests/test_route.py``, and ``scripts/router_effort.py`` for the effort table of the router note.
     - Covered. Every case and maj3_1 builds at its least width on the first attempt, and ``drc``, ``lvs`` and abutment pass on all sixteen cells through a scratch sign-off configuration.
   * - 21
     - low
     - The rule table held M1.e and M2.e with the deck's printed messages, which give the width condition as 0.15 µm and 0.195 µm, and the router review assumed that long Metal2 runs in the band need every other track. The deck applies M1.e only next to a line wider than 0.30 µm and M2.e only above 0.39 µm, because it shrinks and regrows the metal by half the width and prints that half. Read as printed, every Metal1 and Metal2 wire of ours (0.21 and 0.20 µm) would be held to the wide-metal spacing, which costs half the band.
     - The importer reads the width and run conditions from the deck into the rule table (``M1.e.width``, ``M1.e.run`` and the like). The router applies the wide spacing only next to a shape wider than the condition, which means the rails and ring metal. Our re-check measures M1.e and M2.e the way the deck does.
     - ``tests/test_rules.py`` (conditions against the deck read a second way), ``tests/test_route.py`` (spacing just past the width), ``tests/test_recheck.py`` (M1.e and M2.e probes) and ``drc`` on every cell.
     - Covered.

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

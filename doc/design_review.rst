Design review
=============

The table holds the findings of four reviews of the plan. The first, made
against the specification before any design work began, gave rows 1 to 11. A
second review, made by reading the plan only, gave rows 12 to 14, which sdffv_1
and its benches must follow as rules. The third covered the router and the
changes to sdffv_1 that followed rows 12 to 14, and gave rows 15 to 20. Row 21
was found while the router was built. The fourth covered the tiles, the
extracted benches and the budgets and gave rows 22 to 28. A fifth, by one
reviewer who had no part in it, covered the tiles as drawn (joins on Metal3,
split groups, poly straps, kept routes) by reading, hand counts and runs of
its own in a copy of the project, and gave rows 29 to 37. Row 38 is a fault found on the
extracted cell. Rows 22 to 26 were
worked by reading, and rows 27 and 28 come from ngspice decks of the review's
own on the sdffv_1 schematic, run outside the project.

The failing cases of every row but 21 hold the reviews' figures, worked on the
plan as it stood at each review, and they are not updated here. Where the project has measured a
quantity of the same case since, the last column points at the note that gives
the figure with the run that made it. Severities are the reviews' own, except
rows 12 to 14 and 21, which are rated here on the same scale.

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
     - Partly covered. ``block/timing.tcl`` times the routed block at both corners in ``make test`` and fails on negative setup or hold slack, and ``tests/test_block.py`` checks it 10 ps either side of each limit. The block has no flip-flop yet, so the case itself waits for sdffv_1 in the block (``wardedrows:routed:uses/sdffv_1``).
   * - 2
     - high
     - A bypass multiplexer driven by SE gave SE a hold of T_s2. SE falling 0.5 ns after the last shift edge reopened LA and LB onto D, and the vote (1, 0, 0) stored 0.
     - The bypass is left out. The data delay line makes it unnecessary.
     - ``arcs`` on SE setup and hold for both stored levels.
     - Open. sdffv_1 is drawn but has no Liberty, so ``arcs`` cannot judge it yet (``wardedrows:arcs:sdffv_1/*``).
   * - 3
     - medium
     - Setup stated at the 2-of-3 failure point (about −1.2 ns) let STA accept data so late that Q moved about 1.2 ns after the stated clock-to-Q. A T_xpulse pulse could then win the vote.
     - Setup is stated at the first push-out of Q, where PH2 stops catching the value. STA with our Liberty alone then keeps all three samples equal.
     - ``arcs`` at the stated setup (and disturbed 30 % short of it), and the ``sampling`` late-data case.
     - Open, no Liberty yet (``wardedrows:arcs:sdffv_1/*``). Superseded by row 19.
   * - 4
     - high
     - One-site gaps in two rows that share a rail, offset by one site, put ThickGateOx and NWell corners 0.48 µm apart (TGO.e 0.86 µm, NW.b 0.62 µm). Placement padding does not prevent this.
     - No padding. Until the fill cell exists, the block's stream-out adds a ThickGateOx band over every row and an NWell band over the PMOS half of every row in the top cell.
     - ``routed`` DRC on the block.
     - Closed. ``block/stream.py`` adds both bands, and ``routed`` passes DRC and LVS on the block in ``make test``. A stream-out of the same routed block with the bands left out, tried once outside ``make test``, gave TGO.e and NW.b errors at (54.96, 45.36) µm in the kit's deck. ``tests/test_block.py`` checks that the bands follow the row flips.
   * - 5
     - high
     - ngspice accepted a strike current into a net that does not exist (``x1.gone``) without an error, so a renamed or flattened storage net read as "above 2.0 pC", the best class.
     - The critical-charge bench fails when a listed net is missing from the extracted netlist, when the node is off its rail before the strike, or when the struck node does not cross VDD/2 at 2.0 pC.
     - Unit test with a misspelled net, which must fail.
     - Covered on the schematic. ``check_nets`` fails the bench on a net of the record that the netlist lacks, and ``test_misspelled_net_fails`` strikes p1mm. A node that moves less than VDD/2 at 2.0 pC fails the bench, tested just either side of the limit. Row 16 replaces the rail check. Sign-off runs the bench on the extracted cell, whose netlist holds every probed net.
   * - 6
     - medium
     - Bisecting from 0 to 2.0 pC down to a 5 fC step ended at [15.6, 19.5] fC for the 16.5 fC hand case, outside the plan's own 2 % check.
     - Log-scale bisection from 1 fC to 2.0 pC until the bracket is within 1 %. The lower end is reported.
     - Unit test on a bare 10 fF node, which must come within 2 % of 16.5 fC.
     - Covered. ``test_critical_charge_of_a_bare_capacitor_by_hand`` searches a bare 10 fF node to 1 % from 1 fC and must come within 2 % of 16.5 fC. Its result is in doc/qcrit.rst (Search). As row 17 says, the bench itself starts at the node's target and stops at 5 %, and ``make qcrit-study`` runs the 1 % search outside CI.
   * - 7
     - high
     - The critical-charge search needed about 800 runs a corner at about 2 s each (24 to 47 minutes on two cores), and the copies-tied fault ran it again. The stage table summed to exactly 60 minutes.
     - 2.0 pC is tried first (one run for a hardened node), strike times follow each node's class, and a corner takes about 300 runs. The copies-tied fault uses a one-strike probe, constraint tables are 2 × 2, and the budget keeps 12 minutes of margin.
     - Stage times printed by ``.ci/run``, kept in the stage table of doc/characterisation.rst.
     - Partly met. The bench prints its run count, and doc/qcrit.rst (Figures) gives the runs of each corner on the schematic. The two-core time of every stage and the plan's budget, whose margin line is now 10 minutes, are in doc/characterisation.rst (CI stages and their two-core budget). The copies-tied fault and its probe wait for the layout (``fault:copies_tied``).
   * - 8
     - high
     - PH1 built as a plain latch at 0.8/1.6 µm reaches about 88 fC at typical and 63 fC at slow, and about 116 fC at slow at twice the width. All are below the 0.15 pC target.
     - PH1's devices are folded to about three times a plain latch, and PH1 is sized on the schematic at the slow corner before it is drawn.
     - ``qcrit_single`` row at both corners.
     - Met on the schematic and on the extracted cell. PH1 is five times a sample latch, with clock inverters twice as wide, because three and four times missed 0.15 pC at slow (doc/qcrit.rst, Sizing). ``make qcrit`` meets ``qcrit_single`` at both corners (doc/qcrit.rst, Figures). The layout took p1m at slow to 0.1442 pC, so PH1's keeper PMOS takes CLK since 3af99c0, and on the extracted cell p1m gives 0.3370 pC at slow and 0.5051 pC at typical (doc/qcrit.rst, PH1's keeper). ``make qcrit`` has not been run on the schematic since that change.
   * - 9
     - medium
     - The row stack left out TGO.a (0.27 µm) at the bottom and sides and NW.e1 at the sides, so every cell would fail its own DRC.
     - The stack is 7.47 µm, which fits 18 tracks of 0.42 µm with 0.09 µm to spare. The side insets are 0.27 µm to the ptap ring and 0.62 µm to the ntap ring. Devices are upsized by folding only.
     - ``tests/test_template.py`` recomputes the stack from the rule table, and 17 tracks must fail. ``drc`` on every cell.
     - Covered. The test rebuilds the stack of doc/template.rst (Vertical stack) and rejects 17 tracks, and ``drc`` in ``signoff run`` passes on every drawn cell.
   * - 10
     - medium
     - Sign-off's default vector spacing of 2 ns fell inside sdffv_1's sampling window at the slow corner. ``logic`` would fail, and the D/SI-swap fault could then catch nothing.
     - sdffv_1's ``[[cell]]`` entry sets ``step_ns = 10`` with its reason.
     - ``logic`` on sdffv_1 at both corners, and the D/SI-swap ``[[fault]]``.
     - Open. sdffv_1 has no Verilog model yet (``wardedrows:logic:sdffv_1/*``, ``fault:d_si_swapped``).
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
     - Covered on the schematic. ``cells/sdffv_1.cdl`` takes Sync1 and Sync2 from CLK through two chains, and ``test_sync_chains_start_at_clk_and_share_no_net`` finds no shared net. ``make qcrit`` strikes every generator node while CLK is high, and doc/qcrit.rst (Figures) gives their critical charge at both corners. The ``shared_sync_stage`` fault feeds both chains from Sync1's first stage in a copy, and one strike on s1a at 0.15 pC (``make qcrit-probe PROBE=s1a``, doc/qcrit.rst, Shared-stage fault) then upsets Q where the intact cell holds, which ``signoff run`` shows caught. Sign-off judges the rows on the extracted cell, where every generator node meets 0.15 pC at both corners.
   * - 13
     - high
     - Critical charge is measured only on storage nodes. A 0.15 pC strike on an internal voter node just before CLK falls gives a wrong voter output that PH1 captures, so Q is wrong for a whole cycle although all three copies are right.
     - The bench strikes every internal node (voter, clock drivers, scan multiplexer, delay line) at its sensitive time, which for the voter is CLK's fall. Every non-storage node must reach 0.15 pC and is counted in ``qcrit.single_min_pc``. The voter is sized for this.
     - ``qcrit_single`` row at both corners, with the non-storage nodes listed.
     - Met on the schematic. Every net of the record is a node with its class's strike time, and the voter and clock nodes are in the table of doc/qcrit.rst. The voter at twice maj3_1's width needed no change, and the clock inverters were doubled with PH1. Sign-off judges it on the extracted cell, where the bench found no miss at either corner after PH1's keeper took CLK (doc/qcrit.rst, PH1's keeper).
   * - 14
     - medium
     - Hold stated at the loss of Q (about −1.2 ns) lets STA pass data that changes after LB has sampled. LB then takes the next bit, and the vote has no redundancy left for the rest of the cycle.
     - Liberty hold is stated where LB first takes the changed data. If sign-off accepts only the loss-of-Q hold, the difference is applied as hold uncertainty in the block's STA and in the datasheet's timing rules. The sampling bench changes D at several times before the edge, not only at 0 ns.
     - ``sampling`` with D changed before the edge, ``arcs`` on hold, and the block's own STA.
     - On the schematic. The sampling bench finds the hold at LB, and ``cells/sdffv_1.yaml`` states it rounded outward to 50 ps (doc/sdffv_1.rst, Sampling figures). At both corners LB keeps its value at the stated hold and takes the change 30 % earlier. The edge case changes D at the edge itself and no sample takes it. On the extracted cell the record states the hold for D rising and for D falling apart, from its own run, and ``window_edges`` is met at both corners with 0.1 ns input ramps (doc/sdffv_1.rst, Extracted cell). With CLK and D each from one inv_1, a probe outside the project's benches found LB taking D that changes at the stated hold at typical in both senses and at slow for D falling (``miss:sampling_hold_inv1_clock``). ``arcs`` and the block's STA wait for the Liberty (``wardedrows:arcs:sdffv_1/*``).
   * - 15
     - high
     - Tiles could not be joined. Metal2 ran only vertically and a tile's horizontal Metal1 is blocked by strip bars, straps and gate pads, so nets between tiles need the middle band. In each of the 40,320 orders of sdffv_1's eight tiles, some tile has three nets passing over it (CLK, Md and PH2's output over LA in the best order). A tile routed first with no track held back blocks the band, and a wider cell gains columns but no tracks.
     - Horizontal Metal2 is allowed in the middle band only. Tiles are ordered for the fewest crossings, and each crossing is given a reserved track before any tile is routed. More crossings than the band holds is a placement failure.
     - The tiled sdffv_1 build, and a tiled test case with more crossings than the band holds, which must fail in placement.
     - Covered, by a changed fix. A trial of band joins left the PH2 tile unsat at 12 to 15 sites, so the joins run on Metal3 rows over the tiles instead, one row a join, ordered by CP-SAT for the fewest joins over a boundary (doc/router.rst, Tiles). sdffv_1 is built as 15 tiles and passes DRC and LVS in ``signoff run``. ``tests/cases/tiles/busy_1`` has 17 joins at one tile against 15 rows and fails in the tile order, naming the tile and the nets, before any tile is routed (``tests/test_tiles.py``). Rows 29 to 37 come from the review of this change.
   * - 16
     - high
     - The bench failed a node more than 10 % from its rail before the strike. A node inside a series stack sits about one threshold from its rail (an sg13_hv_nmos passing a 1 charged 5 fF to 73 % of VDD at typical and 71 % at slow). Every common voter has such a node in the (new, old, old) state, so every voter would fail.
     - The level before the strike is taken from a run without the strike. The bench fails on a missing net, or on a node that moves by less than VDD/2 at 2.0 pC. This replaces the rail check of row 5.
     - Unit tests with a misspelled net and with a stack node.
     - Covered. The level before the strike comes from a run without a strike, and ``test_stack_node_levels_come_from_the_unstruck_run`` requires PH1's NMOS stack node between 0.55 and 0.85 of VDD, struck toward VSS, and PH2's floating PMOS stack node below VSS, struck toward VDD. The misspelled-net test is that of row 5.
   * - 17
     - high
     - With every net listed, the search took about 760 runs a corner. Of these, 160 were first runs and about 600 bisected some 15 single-point nets at ten runs each. A corner took 25 minutes on two cores, while all checks together have 18 minutes.
     - The worst strike time is chosen once on the schematic and kept in the cell record. Each search starts at the node's target and stops at 5 %, which gives about 300 runs a corner. The 1 % sweep over every strike time is a study target and is not run in CI.
     - Stage times printed by ``.ci/run``, kept in the stage table of doc/characterisation.rst.
     - Partly met. Each class's worst share of its window comes from a sweep at typical and is kept in ``cells/sdffv_1.yaml``. doc/qcrit.rst gives the runs of each corner (Figures), and doc/characterisation.rst the stage's two-core time. ``make qcrit-study`` runs the 1 % sweep at typical, and at slow it stops before the end (``miss:qcrit_study_slow``).
   * - 18
     - medium
     - Strike times on the Sync stages followed D rather than Md. At slow, D changing at T0 + 1 ns reaches Md at T0 + 9 ns, so a strike at T0 + 6 ns reopened LA onto the old value and read as above 2.0 pC, even for a shared stage.
     - Each Sync stage is struck between Md's change and CLK's fall, moved earlier by the stage's delay to its Sync net.
     - A ``[[fault]]`` whose two Sync chains share their first stage, which must upset.
     - Covered on the schematic. Generator windows run from Sync2's rise, read in the run without a strike, to CLK's fall, less the node's delay to the first Sync net it reaches (doc/qcrit.rst, Strike windows). The ``shared_sync_stage`` fault is caught (row 12).
   * - 19
     - medium
     - Setup stated at PH2 (about 8.3 ns at slow) is not disturbed when D arrives 30 % short of it, because LA and LB still take D and Q is only late. ``arcs`` would therefore judge the setup pessimistic, and the LB hold of row 14 as well.
     - Setup and hold carry ``differs`` with this reason, and the ``sampling`` bench checks both. PH2 must take D at the stated setup and miss it 30 % later, and LB must keep its value when D changes at the stated hold and take it 30 % earlier. The locked ``window_edges`` row holds this at 0 cases.
     - ``sampling`` setup and hold cases at both corners.
     - On the schematic. ``window_edges`` is met at both corners with the setup and hold of ``cells/sdffv_1.yaml`` (doc/sdffv_1.rst, Sampling figures). On the extracted cell the schematic's values gave 4 wrong cases at each corner. Setup and hold are now stated for each sense of D from the extracted run, and the row is met at both corners with 0.1 ns input ramps (doc/sdffv_1.rst, Extracted cell). With CLK and D each from one inv_1, LB takes D that changes at the stated hold, which is the ``hold_at`` case, at typical in both senses and at slow for D falling (``miss:sampling_hold_inv1_clock``, row 14).
   * - 20
     - high
     - A first trial of a plain grid router in z3 routed cells of six to eight devices in 0.07 to 90 s. The mirror majority gate was unsat at up to two sites over its least width, and a transmission-gate latch was still undecided after 600 s.
     - Each net is a set of path flows in z3, with one unit path from its first terminal to each other terminal and, for a port, to one Metal2 node for the pin. The model is pure Boolean (QF_FD). A negotiated-congestion maze route proposes the elements of every net, and z3 first searches with those as assumptions, dropping each unsat core, and then without them. The placer lines up the two halves by minimising the nets over any site edge, and horizontal Metal2 is allowed in the middle band.
     - ``tests/test_cases.py`` builds fifteen cases, the first nine and oai21, and2, a four-finger inverter, a two-stage buffer, a transmission-gate latch with feedback and a cell with two groups in each half. Also ``tests/test_route.py``, and ``scripts/router_effort.py`` for the effort table of the router note.
     - Covered for routing. Every case and maj3_1 builds at its least width on its first attempt and passes our re-check (doc/router.rst, Effort). ``signoff run`` passes ``drc``, ``lvs`` and ``abutment`` on the three library cells. The cases are not in ``signoff/wardedrows.toml``, so the kit's DRC and LVS were run on them once, through a scratch sign-off configuration that the repository does not keep.
   * - 21
     - low
     - The rule table held M1.e and M2.e with the deck's printed messages, which give the width condition as 0.15 µm and 0.195 µm, and the router review assumed that long Metal2 runs in the band need every other track. The deck applies M1.e only next to a line wider than 0.30 µm and M2.e only above 0.39 µm, because it shrinks and regrows the metal by half the width and prints that half. Read as printed, every Metal1 and Metal2 wire of ours (0.21 and 0.20 µm) would be held to the wide-metal spacing, which costs half the band.
     - The importer reads the width and run conditions from the deck into the rule table (``M1.e.width``, ``M1.e.run`` and the like). The router applies the wide spacing only next to a shape wider than the condition, which means the rails and ring metal. Our re-check measures M1.e and M2.e the way the deck does.
     - ``tests/test_rules.py`` (conditions against the deck read a second way), ``tests/test_route.py`` (spacing just past the width), ``tests/test_recheck.py`` (M1.e and M2.e probes) and ``drc`` on every cell.
     - Covered.

   * - 22
     - high
     - The copies-too-close patch could not fail. The storage strip of PH2, LA and LB is the second strip of its row, 1.30 µm (NMOS) and 1.25 µm (PMOS) inside the ring's outer edge, so LA's group beside LB's at the ring spacing gives 2.81 and 2.71 µm, and one tile with two rings still 2.71 µm, all over 2.5 µm.
     - The patch moves LB's devices into LA's groups, one ring and one row, where the least-width order shares md and puts the storage strips about 1.2 µm apart. Copy spacing constrains only the tile and group order, never the device order inside a group.
     - ``make separation`` on the order with LA beside LB prints at least 2.71 µm, and the ``copies_too_close`` fault fails ``copy_separation`` at about 1.2 µm.
     - Open. sdffv_1 is drawn, and its tile order keeps PH2, LA and LB at least one tile apart (doc/router.rst, Tiles). The spacing check, ``make separation`` and the fault's patch are not built yet (``check:separation``, ``fault:copies_too_close``, ``wardedrows:spec:copy_separation``). The order with LA beside LB can now only be drawn with a ``floorplan`` (row 37).
   * - 23
     - medium
     - A second sign-off configuration for the drawn sdffv_1 ended SIGNOFF FAIL. Pending rows reach only a run of the same name or configuration file, so ``wardedrows:`` rows covered nothing in ``wardedrows-sdffv_1``. ``routed`` failed because the block had no sdffv_1, and ``--only`` ends PARTIAL, which ``make test`` rejects.
     - sdffv_1 joins ``signoff/wardedrows.toml`` when it is drawn. Its drawn checks must pass, and its ``logic``, ``liberty``, ``arcs`` and ``routed`` items and each unmet spec row are listed by narrowing the locked rows to those items.
     - ``signoff run`` ends SIGNOFF OPEN with only those narrowed rows open for sdffv_1.
     - Covered. sdffv_1 is in ``signoff/wardedrows.toml`` and passes drc, lvs, pex, lef, original and abutment. Its ``logic``, ``liberty`` and ``arcs`` items, ``routed:uses/sdffv_1`` and its unmet spec rows are narrowed rows of ``signoff/pending``, and ``signoff/sdffv_1.toml`` serves only ``make sampling`` and ``make qcrit`` on the schematic, outside ``make test``.
   * - 24
     - high
     - sdffv_1's Liberty needs 98 clock-to-Q runs, 96 setup and hold searches of 7 to 10 runs and about 32 pulse-width runs, 800 to 1,090 runs at 2 s each. That is 13 to 18 minutes on two cores, where 5.9 minutes are left in the 10-minute line.
     - The run count is in the plan. A constraint run ends when the deciding storage node settles (about Δ + 2 ns), later searches start from a neighbour's value with a narrow bracket, and the characteriser prints its runs and time for each cell.
     - ``make characterise`` under ``taskset -c 0,1`` prints sdffv_1's runs and minutes within the line.
     - Open. sdffv_1 is drawn but not characterised. The characteriser has no setup, hold or pulse-width runs yet and prints no run count or time (``wardedrows:liberty:sdffv_1/*``).
   * - 25
     - high
     - Each minute of sdffv_1's build cost about six minutes of CI. The ring fault's ``make rings`` depends on the phony ``cells`` target and rebuilt every cell twice (the clean and the patched copy), and three faults change sdffv_1's record or CDL. At a 5-minute build the faults took about 24 minutes and CI about 69.
     - Tile placements and routes are kept in ``build/``, keyed on the tile's inputs and the placer and router sources, and ``signoff run`` copies ``build/`` into each fault's copy, so a fault re-routes only the tiles that its patch touches. ``make rings`` depends on the GDS files, not on ``cells``.
     - A unit test in which a rebuild with nothing changed re-routes no tile and a changed router source re-routes all, and the seconds of the faults check in ``report.json`` on two cores.
     - Open. ``make rings`` depends on the GDS files, each rebuilt only when its cell's sources, ``rules/``, a module that the build imports or the venv is newer (``tests/test_setup.py``). ``signoff run`` copies ``build/`` with its file times, and in its run at fb8f021 the ring fault's clean copy built no cell and its patched copy rebuilt all three. Tile placements and routing attempts are kept in ``build/tiles/`` (doc/router.rst, Tiles), and ``tests/test_tiles.py`` shows that a rebuild routes no tile and that a changed router source routes every tile. A fault that changes one tile still re-routes the tiles whose joins move (row 32). The three faults of sdffv_1's record or CDL wait for their issues (``fault:copies_too_close``, ``fault:copies_tied``, ``fault:d_si_swapped``).
   * - 26
     - medium
     - The 440 µm² target was out of reach of every lever named. The NMOS half holds 74 fingers with 75.1 µm of gate length (49 µm in 16 long fingers), so one unbroken row in one ring is about 95.6 µm, 200 sites or 726 µm². Balancing the rows saves at most 4 sites, and one line stage of L ≈ 6.7 µm about 39.
     - The target stands and needs a change of circuit: delay moved into the idle PMOS half (about 72 sites), as long-channel PMOS or as PMOS gate capacitance on short stages, or a shorter Δ. The build reports its width against the floor and the target.
     - A unit test that computes the floor from the CDL and the rule table, and the width, floor and target in doc/sdffv_1.rst once the cell is drawn.
     - Covered as a report, the target open. ``tests/test_area.py`` computes the floor from the CDL and the rule table, 218 sites (791 µm²) rather than the review's 200, because only five NMOS nets may share a diffusion without a contact. The build reports its width against the floor and the target, and doc/sdffv_1.rst (Layout) gives 293 sites, 1063 µm², against both. The circuit is unchanged.
   * - 27
     - medium
     - The PH1 class's strike times are 1.15 ns apart at slow, and PH1 hands over within about 100 ps of CLK's fall. A strike on p1m 50 ps after CLK's fall at slow gave 0.159 to 0.164 pC, up to 3 % under the bench's 0.163 pC at its grid time, so the margin over 0.15 pC is about 6 %, not 8 %.
     - Where a class's sweep has its least value at a window edge or between two shares far apart, the study refines the time around it, and the record keeps the refined share.
     - The study's refined share for the storage-single class, and ``qcrit`` on the extracted cell at both corners.
     - Open. ``make qcrit-study`` searches eleven fixed shares and refines no time (doc/qcrit.rst, Study), and at slow it stops before the end (``miss:qcrit_study_slow``). On the schematic at slow, p1m struck from 0 to 500 ps after CLK's fall gave 0.1594 pC at worst with the old keeper and 0.2837 pC with the keeper on CLK (doc/qcrit.rst, PH1's keeper). On the extracted cell at slow, p1m gives 0.3370 pC at its grid time.
   * - 28
     - high
     - The class strike times are chosen once at typical and used at slow as well. A line-only deck placed a strike so that its pulse at Md covers LA's and LB's closing times (width T_s3, 1.14 ns at typical and 1.88 ns at slow) and found the line's weakest node (d3, state 1) at about 0.156 pC at typical and 0.146 pC at slow, where the bench's share 0.5 reports 0.225 pC and above 2.0 pC.
     - Strike times are found at each corner. For the line and multiplexer classes the strike is first placed from the mechanism, so that its pulse reaches Md just before LA closes, using the delay from the node to Md that the run without a strike gives at that corner, and the search refines around it. A node that then misses 0.15 pC is a listed miss, and the line is sized again. The study must finish at slow.
     - ``qcrit`` on the extracted cell at both corners with strike times for each corner, and the study at both corners.
     - Open. ``cells/sdffv_1.yaml`` keeps one share for each class, from the sweep at typical (doc/qcrit.rst, Strike times), and the bench places no strike from the mechanism. ``make qcrit-scan`` strikes every multiplexer and line node at 0.15 pC every 50 ps of its window on the extracted cell (doc/qcrit.rst, Strike-time scan). Without LD it found six line nodes at slow that upset Q, d3 at 1 down to 0.1334 pC, which is the review's case (row 38). With LD no line or LD node upsets Q at slow, and the multiplexer class and the typical case at 50 ps have not run again (``miss:qcrit_scan_line_slow``, ``miss:qcrit_scan_line_typ``). The slow study stops before the end (``miss:qcrit_study_slow``). On the extracted cell the line's nodes meet 0.15 pC at both corners at the typical shares, which proves nothing of the review's case.
   * - 29
     - medium
     - A kept placement ignored the tile's ports. sdlat_1 with an internal net of one tile added to its port line rebuilt from a kept ``build/`` failed (the old placement shared the net without a contact), where a fresh build passed.
     - The placement key holds the tile's ports.
     - A rebuild after a port change re-places that tile.
     - Fixed in the key (``wardedrows/tiles.py``). ``tests/test_tile_keys.py`` adds an internal net of the latch tile to sdlat_1's port line and finds the latch tile's placement key changed and the other two the same.
   * - 30
     - medium
     - The keys left out ``template.py`` and ``cell.py``, which derive the pitches, tracks and terminals that the placer and router read.
     - Both are among the placer's and the router's sources.
     - A changed template module re-places and re-routes every tile.
     - Fixed in the key. Only the router-source case is tested (``tests/test_tiles.py``).
   * - 31
     - low
     - CP-SAT minimises the joins over a boundary, but the row check counts joins that meet a tile. Five tiles with four nets on three rows had an order that fits, and ``order_tiles`` chose one that needs four rows and failed.
     - The joins that meet a tile become a constraint of the order, or its first term.
     - The review's five-tile case orders on three rows.
     - Open. sdffv_1 needs at most 9 of its 15 rows.
   * - 32
     - medium
     - A fault that touches one tile re-routes several. The order and the rows are solved again on every build, so other tiles' join rows move: the copies-too-close record re-routed 7 of 14 tiles (52.6 s on two cores) and the shared-stage record 6 of 15 (79.2 s). The order solve took 46,603 of its 100,000 conflicts.
     - Keep the order and rows, and give unchanged joins their old rows.
     - The faults check's seconds in report.json, and a test that a change inside one tile re-routes only the tiles whose joins changed.
     - Open. The faults check's seconds are in the closing note of this issue.
   * - 33
     - low
     - ``tests/faults/shared_sync_stage.patch`` applied only with fuzz after the groups were split.
     - The patch is written again against the split record.
     - Every fault patch passes ``git apply --check``.
     - Covered (``tests/test_setup.py``).
   * - 34
     - low
     - The ring fault now opens the first ring of every tile, 15 rings in sdffv_1, so it no longer shows that one open ring in a long cell is found.
     - Say so in the patch, or open one ring of the whole cell.
     - The rings check on the patched sdffv_1 reports the open rings it was given.
     - Partly covered. The patch says that it opens the first ring of every tile.
   * - 35
     - low
     - Metal3 joins are obstruction in the LEF. Two of CLK's three pin pieces have every Metal3 track over their height blocked, one of them by CLK's own join. Via2 is not in the LEF, and a block Via2 keeps V2.b from a cell Via2 only through the Metal3 spacing to the obstruction, with nothing to spare.
     - CLK's join goes into its pin, and Via2 into the obstructions.
     - The block flow with sdffv_1 instances routes and passes the kit's DRC.
     - Open until sdffv_1 is in the block (``wardedrows:routed:uses/sdffv_1``).
   * - 36
     - low
     - Every probe of the record is in every tile's placement key, so one changed probe re-places all 15 tiles.
     - Key each tile on the probes of its own nets.
     - Part of row 29's test.
     - Fixed. Each tile's placer settings name only the probes of its own nets (``tiles.tile_jobs``), and ``tests/test_tile_keys.py`` adds or drops a probe of sdlat_1, in both orders of the list, and finds only the placement key of the tile that holds its net changed.
   * - 37
     - low
     - The separation check does not exist, so rows 11 and 22 cannot be checked. The order with LA beside LB can only be drawn with a floorplan, because the order keeps copies apart.
     - Row 22's run uses a fixed floorplan once the check exists.
     - ``make separation`` on both, and the copies-too-close fault.
     - Open (``check:separation``).
   * - 38
     - high
     - Line strikes at slow carried the next value to Md before LA and LB closed (0.128 pC).
     - D after the hold never passes LD while LA or LB is open.
     - ``make qcrit-scan``.
     - Fixed (doc/qcrit.rst, Strike-time scan).

Confirmed without change
------------------------

The first review found no fault in the flip-flop's timing at the slow corner
(T_s2 + T_s3 + T_xedcu of about 4.3 ns against the 12.5 ns half period), in the
bound of T_maxdelay against T_s2 − T_xedcu, in the 2.71 µm vertical drain
spacing between the NMOS and PMOS groups, or in the collection constant of
0.010369 pC/µm. These values are the review's. The sampling bench measures the
first two on the schematic (doc/sdffv_1.rst, Sampling figures), and sign-off
judges them on the extracted cell (doc/sdffv_1.rst, Sampling figures). ``tests/test_qcrit.py``
derives the collection constant again (doc/qcrit.rst, Strike). The drain spacing
follows from the vertical stack of doc/template.rst, which ``tests/test_template.py``
recomputes from the rule table, and the copy-spacing check that will measure it
in sdffv_1 is not written yet (``check:separation``).

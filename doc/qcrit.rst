Critical charge
===============

The critical-charge bench strikes every internal net of sdffv_1 with a double-exponential current
and finds the least charge that leaves Q wrong at the next clock edge. ``benches/qcrit sdffv_1``
runs ``python -m wardedrows.qcrit``, the command bench ``qcrit`` of signoff. Until sdffv_1 is
drawn, ``make qcrit`` runs it on the schematic through ``signoff sim signoff/sdffv_1.toml qcrit
--schematic`` at both corners, and sign-off keeps its rows under the locked pending row.

Strike
------

The strike is I(t) = Q / (τf − τr) × (exp(−t/τf) − exp(−t/τr)) with τr = 20 ps and τf = 200 ps.
It leaves a node at 1 toward VSS, as through an n-diffusion, and enters a node at 0 from VDD, as
through a p-diffusion. The source is a PWL of 41 corners over 1.6 ns (eight fall constants), scaled
so that it carries exactly Q. ngspice puts a breakpoint at every corner, so the pulse is resolved
under the run's largest time step of 100 ps (Time step, below). An EXP source with the same
constants delivered 2.4 % too much charge into a bare 10 fF node at a 50 ps step, and the PWL
delivers it within 0.02 %.

Every run uses Gear integration and a 1 TΩ shunt on every node (``rshunt``). A node struck far past
its critical charge swings to about 10 V past a rail, because the kit's junctions do not clamp it.
With trapezoidal integration two runs at 2.0 pC on voter stack nodes stopped with "timestep too
small" on a neighbouring net, the second even with the shunt, and both ran through with Gear. The
shunt draws 3.3 pA at VDD. The hand check below uses the same options.

LET follows from Q_coll = 0.01036 × LET × t, in pC with LET in MeV·cm²/mg and the collection depth
t = 2 µm (Novel Flip-Flop Designs Tolerant to Soft-Errors and Crosstalk Effects, section 1.2.2,
equation 1.1). ``tests/test_qcrit.py`` derives 0.01036 pC/µm again from the electron charge, the
density of silicon (2.33 g/cm³) and 3.6 eV a pair, and gets 0.010369, within 0.1 %.

Vectors and upsets
------------------

Each node is struck in both states of the stored bit. D holds the state from the start, CLK rises
at T0 = 12 ns, and D takes the other value 0.5 ns after T0, past every hold, so that latches which
reopen find the next cycle's value. An upset is a Q more than 10 % of VDD from the stored state's
rail at the next rising edge, T0 + 25 ns.

A run without a strike comes first for each state. It gives each node's level at its strike time,
which sets the strike's sense. A node inside a series stack sits about one threshold from its rail,
and a floating node keeps the level that coupling left it at, so no rail is assumed. The same run
gives the clock and Sync events that bound the windows below. A second run without a strike for each
state, the delay run, gives the multiplexer and line nodes' delays to Md (below).

Strike windows
--------------

Every net of the record's ``probes`` is a node, with its class. Each class is struck at one share
of its window, the worst share of a sweep at typical that is kept in the record's ``qcrit``
section.

.. list-table::
   :header-rows: 1

   * - class
     - window at the node
   * - storage copy (PH2, LA, LB)
     - Sync2's rise to CLK's fall, while all three copies hold
   * - storage single (PH1)
     - CLK's fall to 1 ns before the next rising edge
   * - voter
     - the last 1 ns before CLK's fall
   * - clock (PH2 and PH1's clock inverters)
     - Sync2's fall, when LA and LB have reopened, to 1 ns before the next rising edge
   * - generator (both Sync chains)
     - Sync2's rise, when all three copies have closed, to CLK's fall, both less the node's delay to
       the first Sync net it reaches
   * - multiplexer, delay line
     - 2 ns before T0 to Sync2's rise at Md, less the node's delay to Md

A generator node's Sync net is found by tracing the netlist forward from the node through generator
nets. In an RC extraction the trace reads every piece of wire that resistors join to a named net
as that net, and it fails when a group of pieces holds two net names or none. The node's delay
is read on CLK's rise in the run without a strike. The window used to open at Md's change to the
next cycle's value. It now opens at Sync2's rise, because the line latch LD (doc/sdffv_1.rst,
Circuit) keeps Md from changing before CLK's fall.

LD's nodes (``ldm``, ``ldo``, ``ldfn``, ``ldfp``) are of the delay-line class. A multiplexer or
line node's delay to Md is read in the delay run, in which D takes the other value
1 ns after CLK's fall (``DELAY_DATA_NS``), from the node's first change after D's to Md's next
change. D changes there while CLK is low, so a clocked stage in the line passes it at once and the
delay holds no wait for CLK's fall. A node that does not change there (the SE inverter output, and
the stack nodes on the SI side) takes the multiplexer output's delay.

The delay run made every multiplexer and line strike earlier, md's own excepted, against the
delays read on D's change after T0. We ran ``python -m wardedrows.qcrit sdffv_1 --netlist NETLIST
--corner CORNER --workers 4`` at f41e745 (before) and at ef711d5 (after), on the schematic at
typical and on ``build/extracted/sdffv_1.spice`` from ``make extract`` at both corners. The strikes
moved by 104 to 121 ps at typical on both netlists and by 123 to 181 ps at slow on the extracted
cell. In the schematic's runs at typical, mdn changed within 3 ps of the same time after D in both
runs, but md followed mdn after about 40 ps in the run without a strike and after 160 ps in the
delay run. PH2, LA and LB have closed when Md changes in the first and are open in the second, so
in the delay run Md's last stage drives three latch inputs. While a line strike is judged, the
latches close one after another, so neither delay holds exactly. The figures that changed are
below (pC).

.. list-table::
   :header-rows: 1

   * - node
     - schematic, typical, before
     - after
     - extracted, slow, before
     - after
   * - mx
     - 0.6440
     - 0.8902
     - above 2.0
     - above 2.0
   * - mnd
     - 1.3894
     - above 2.0
     - above 2.0
     - above 2.0
   * - d1
     - 0.2753
     - 0.1836
     - 0.9270
     - 1.5688
   * - d2
     - 0.2248
     - 0.1764
     - 0.4296
     - 0.6440
   * - d3
     - 0.3236
     - 0.1912
     - 0.7271
     - 1.0466
   * - d4
     - above 2.0
     - 0.4474
     - 1.0466
     - 1.6336

No other node's figure changed, and no node misses its target in either run. On the extracted cell
at typical every multiplexer and line node stayed above 2.0 pC. ``single_min_pc`` on the schematic
at typical fell from 0.2248 to 0.1764 pC (d2), and on the extracted cell it stayed at 0.3962 pC at
typical and 0.2985 pC at slow. The generator strikes moved earlier with their window, by 1.05 to
1.06 ns on the schematic at typical and 0.30 to 0.54 ns on the extracted cell, and every generator
node stayed above 2.0 pC.

Search
------

Each node and state is searched on its own. The first round runs the node's target and 2.0 pC.
With no upset at either, the node is reported as above 2.0 pC. Otherwise a log-scale bisection
runs between the highest charge with no upset and the lowest with one, from 1 fC where the target
upsets, until the two are within 5 %, and the lower end is reported. The node's critical charge is
the least over its states. Targets are 0.77 pC for a node of a storage copy (LET 37.2 MeV·cm²/mg)
and 0.15 pC for every other node (LET 7.2). ``qcrit.redundant_min_pc`` is the least over the
storage copies and ``qcrit.single_min_pc`` the least over the rest. Where no node of a group upsets,
the figure is printed as 2.0.

The bench fails and prints no figure when a net of the record is not in the netlist, when a node
struck with 2.0 pC moves less than half of VDD toward the other rail, when Q fails to hold the
state in a run without a strike, when an event of a window is missing, when a waveform is read
outside its simulated time, or when a run fails. ngspice accepts a current source into a net that
does not exist, so a renamed net would otherwise read as above 2.0 pC.

The tests of ``tests/test_qcrit.py`` check the search against thresholds just past the target,
the ceiling and the 1 fC floor, the least and the table with values in both orders, bad records, a
misspelled net, a missing netlist, the movement and upset limits on both sides, reads past a run
that stops 0.1 ns before the next edge, and the stack nodes of PH1 and PH2 at their own levels. The hand check strikes a bare 10 fF node at 3.3 V with
no restoring device, searched to 1 %, and the search must return C × VDD / 2 = 16.5 fC within 2 %.
It returns 16.43 fC, 0.4 % under, in 11 runs.

Strike times
------------

The shares in ``cells/sdffv_1.yaml`` come from ``python -m wardedrows.qcrit sdffv_1 --sweep`` at
typical, on the sized schematic, searched to 5 % at eleven shares from 0 to 1, and were committed
with the sweep at ae77704. Each class's share is the one with its least critical charge, the first
share on a tie. The record keeps the whole sweep. The sweep is of the circuit before the line
latch LD and has not been run again, so the multiplexer and line are judged at both corners by the
strike-time scan instead.

.. list-table::
   :header-rows: 1

   * - class
     - share
     - where
     - least over the sweep (pC)
   * - storage copy
     - 0
     - Sync2's rise (no share upsets)
     - above 2.0
   * - storage single
     - 0
     - CLK's fall
     - 0.244, against 0.396 at every later share
   * - voter
     - 0.7
     - 0.3 ns before CLK's fall
     - 0.485, the same at 0.8 and 0.9
   * - clock
     - 0
     - Sync2's fall
     - 0.324 at every share
   * - generator
     - 0
     - Md's change (no share upsets)
     - above 2.0
   * - multiplexer
     - 0.5
     - Md 0.23 ns after T0
     - 0.644, and above 2.0 at every share but 0.5 and 0.8
   * - delay line
     - 0.5
     - Md 0.23 ns after T0
     - 0.225, with 0.244 at 0.4 and 0.234 at 0.7

The generator sweep was made on the earlier generator window, which opened at Md's change.
The line and the multiplexer are sensitive only where the pulse that reaches Md spans two samples,
so their sweep is uneven. A finer study of those classes is the first use of ``make qcrit-study``.

Sizing
------

The first schematic (``cells/sdffv_1.cdl`` at 493bc9a) missed on its delay line and came close on
PH1 and its clock inverters, so we sized it at the slow corner as below. Each row is a run of the
bench's code on the classes shown, at the shares given, to 5 %. The runs were made outside
``make`` on working states before ae77704 that are not kept, with trapezoidal integration, which
the bench has since replaced by Gear. The sized circuit's figures are those of the next section.

.. list-table::
   :header-rows: 1

   * - circuit
     - corner, shares
     - least critical charge (pC)
     - result
   * - first schematic: line stages N 0.3/3, P 0.3/1; clock inverters 1×; PH1 3×
     - typical, every class at 0.5
     - line d2 0.059, d4 0.063, d1 and d3 0.087; clock ckn 0.176; PH1 p1m 0.244; voter vo 0.618
     - four line nodes miss
   * - the same
     - typical, six shares from 0 to 1 (the sweep of ``--sweep``)
     - line 0.074 at 0.4; PH1 0.139 at 0 (CLK's fall); clock 0.176; voter 0.413 at 0.8 and 1
     - line and PH1 miss
   * - line stages 4× (N 1.2/3, P 1.2/1); clock inverters 2×; PH1 3×
     - slow; PH1 and clock at 0, voter at 0.8, line and multiplexer at 0.5
     - PH1 p1m 0.114, p1fn 0.133; clock ckn 0.199; voter vo 0.287; line md 0.890, others above 2.0
     - PH1 misses
   * - the same
     - typical, same shares
     - PH1 p1m 0.150; clock ckn 0.287; voter vo 0.413; line d2 0.244; multiplexer mx 0.644
     - met, PH1 on its target
   * - as above, PH1 4× (N 3.2/0.45, P 6.4/0.4)
     - slow; PH1, clock and voter as above
     - PH1 p1m 0.139; clock ckn 0.216; voter vo 0.311
     - PH1 misses
   * - as above, PH1 5× (N 4.0/0.45, P 8.0/0.4), chosen
     - slow; PH1, clock and voter as above
     - PH1 p1m 0.163; clock ckn 0.225; voter vo 0.337
     - met

The line was the weakest part of the first schematic. Its stages hold their nodes
with about 10 µA, so a strike of 60 fC keeps a stage switched for longer than T_s3, and the pulse
that reaches Md then spans two of the three samples. Widening a stage raises both the current that
restores the node and the gate load that sets the delay, so the delay stays and the critical
charge grows. The line's stages keep the Sync stage's channel lengths and so still track the
chains over the corners.

PH1 is most sensitive at CLK's fall, while its transmission gate closes and its keeper has not yet
taken over. p1m at 1, struck toward VSS, is the weakest node there. Twice-wide clock inverters
shorten that handover, and PH1 at five times a sample latch reaches 0.15 pC at slow. Design
review row 27 gives a strike time between the shares of the sweep at which the margin is smaller.
The layout later took p1m under 0.15 pC at slow, and the keeper's PMOS switch now takes CLK
(PH1's keeper, below).
The voter at twice maj3_1's width stays above 0.28 pC at every step, so it was left as it is.

Figures
-------

``make qcrit`` at ae77704 gave the figures below on the schematic. Every node reaches its
target at both corners, and the bench listed no miss.

.. list-table::
   :header-rows: 1

   * - figure
     - row
     - typical
     - slow
   * - ``redundant_min_pc``
     - at least 0.77 pC
     - no upset up to 2.0 pC (printed as 2.0)
     - no upset up to 2.0 pC (printed as 2.0)
   * - ``single_min_pc``
     - at least 0.15 pC
     - 0.225 pC (d2), LET 10.9
     - 0.163 pC (p1m), LET 7.8
   * - runs
     -
     - 288
     - 258

The table below holds every node. A node with no upset shows the strike time of its state 0.

.. list-table::
   :header-rows: 1

   * - node
     - class
     - target (pC)
     - typical: pC, state, strike (ns after T0)
     - slow: pC, state, strike (ns after T0)
     - least LET (MeV·cm²/mg)
   * - p2m
     - storage copy
     - 0.77
     - above 2.0, 2.449
     - above 2.0, 4.027
     - above 96.5
   * - p2o
     - storage copy
     - 0.77
     - above 2.0, 2.449
     - above 2.0, 4.027
     - above 96.5
   * - p2fn
     - storage copy
     - 0.77
     - above 2.0, 2.449
     - above 2.0, 4.027
     - above 96.5
   * - p2fp
     - storage copy
     - 0.77
     - above 2.0, 2.449
     - above 2.0, 4.027
     - above 96.5
   * - lam
     - storage copy
     - 0.77
     - above 2.0, 2.449
     - above 2.0, 4.027
     - above 96.5
   * - lao
     - storage copy
     - 0.77
     - above 2.0, 2.449
     - above 2.0, 4.027
     - above 96.5
   * - lafn
     - storage copy
     - 0.77
     - above 2.0, 2.449
     - above 2.0, 4.027
     - above 96.5
   * - lafp
     - storage copy
     - 0.77
     - above 2.0, 2.449
     - above 2.0, 4.027
     - above 96.5
   * - lbm
     - storage copy
     - 0.77
     - above 2.0, 2.449
     - above 2.0, 4.027
     - above 96.5
   * - lbo
     - storage copy
     - 0.77
     - above 2.0, 2.449
     - above 2.0, 4.027
     - above 96.5
   * - lbfn
     - storage copy
     - 0.77
     - above 2.0, 2.449
     - above 2.0, 4.027
     - above 96.5
   * - lbfp
     - storage copy
     - 0.77
     - above 2.0, 2.449
     - above 2.0, 4.027
     - above 96.5
   * - p1m
     - storage single
     - 0.15
     - 0.2438, 1, 12.500
     - 0.1626, 1, 12.500
     - 7.8
   * - p1o
     - storage single
     - 0.15
     - 0.6706, 0, 12.500
     - 0.5260, 0, 12.500
     - 25.4
   * - p1fn
     - storage single
     - 0.15
     - 1.1349, 0, 12.500
     - 1.1818, 0, 12.500
     - 54.8
   * - p1fp
     - storage single
     - 0.15
     - above 2.0, 12.500
     - above 2.0, 12.500
     - above 96.5
   * - s1a
     - generator
     - 0.15
     - above 2.0, 2.677
     - above 2.0, 3.941
     - above 96.5
   * - s1b
     - generator
     - 0.15
     - above 2.0, 3.337
     - above 2.0, 5.014
     - above 96.5
   * - sync1n
     - generator
     - 0.15
     - above 2.0, 3.445
     - above 2.0, 5.207
     - above 96.5
   * - sync1
     - generator
     - 0.15
     - above 2.0, 3.503
     - above 2.0, 5.292
     - above 96.5
   * - s2a
     - generator
     - 0.15
     - above 2.0, 1.541
     - above 2.0, 2.057
     - above 96.5
   * - s2b
     - generator
     - 0.15
     - above 2.0, 2.147
     - above 2.0, 3.061
     - above 96.5
   * - s2c
     - generator
     - 0.15
     - above 2.0, 2.708
     - above 2.0, 3.991
     - above 96.5
   * - s2d
     - generator
     - 0.15
     - above 2.0, 3.337
     - above 2.0, 5.014
     - above 96.5
   * - sync2n
     - generator
     - 0.15
     - above 2.0, 3.445
     - above 2.0, 5.206
     - above 96.5
   * - sync2
     - generator
     - 0.15
     - above 2.0, 3.503
     - above 2.0, 5.292
     - above 96.5
   * - vo
     - voter
     - 0.15
     - 0.4851, 1, 12.200
     - 0.3509, 1, 12.200
     - 16.9
   * - vn1
     - voter
     - 0.15
     - above 2.0, 12.200
     - above 2.0, 12.200
     - above 96.5
   * - vn2
     - voter
     - 0.15
     - above 2.0, 12.200
     - above 2.0, 12.200
     - above 96.5
   * - vp1
     - voter
     - 0.15
     - above 2.0, 12.200
     - above 2.0, 12.200
     - above 96.5
   * - vp2
     - voter
     - 0.15
     - above 2.0, 12.200
     - above 2.0, 12.200
     - above 96.5
   * - ckn
     - clock
     - 0.15
     - 0.3236, 1, 14.924
     - 0.2248, 1, 16.465
     - 10.9
   * - ck
     - clock
     - 0.15
     - 0.3654, 1, 14.924
     - 0.2753, 1, 16.465
     - 13.3
   * - seb
     - multiplexer
     - 0.15
     - above 2.0, -2.589
     - above 2.0, -3.495
     - above 96.5
   * - mx
     - multiplexer
     - 0.15
     - 0.6440, 0, -2.589
     - above 2.0, -3.495
     - 31.1
   * - mnd
     - multiplexer
     - 0.15
     - 1.3894, 0, -2.769
     - above 2.0, -3.763
     - 67.1
   * - mns
     - multiplexer
     - 0.15
     - above 2.0, -2.589
     - above 2.0, -3.495
     - above 96.5
   * - mpd
     - multiplexer
     - 0.15
     - above 2.0, -2.549
     - above 2.0, -3.433
     - above 96.5
   * - mps
     - multiplexer
     - 0.15
     - above 2.0, -2.589
     - above 2.0, -3.495
     - above 96.5
   * - d1
     - delay line
     - 0.15
     - 0.2866, 1, -2.039
     - above 2.0, -2.710
     - 13.8
   * - d2
     - delay line
     - 0.15
     - 0.2248, 0, -1.503
     - above 2.0, -1.764
     - 10.9
   * - d3
     - delay line
     - 0.15
     - 0.3370, 1, -0.846
     - above 2.0, -0.785
     - 16.3
   * - d4
     - delay line
     - 0.15
     - above 2.0, -0.309
     - above 2.0, 0.165
     - above 96.5
   * - d5
     - delay line
     - 0.15
     - above 2.0, 0.111
     - above 2.0, 0.828
     - above 96.5
   * - mdn
     - delay line
     - 0.15
     - above 2.0, 0.174
     - above 2.0, 0.934
     - above 96.5
   * - md
     - delay line
     - 0.15
     - 1.5066, 1, 0.230
     - 0.8902, 1, 1.021
     - 43.0

No node of PH2, LA or LB and no Sync chain node upset Q up to 2.0 pC at either corner, so a single
strike on a copy or on one chain is voted out. The weakest nodes are PH1's storage node p1m at
CLK's fall at slow and the delay line node d2 at typical.

Extracted netlist
-----------------

Sign-off runs the bench on the RC extraction of the drawn cell. In that netlist a net is split into
pieces of wire (931 resistors for sdffv_1), and one struck run took 6.7 s against 1.5 s on the
schematic (one core, the deck ``ck_0_2.00000`` at typical). The bench therefore simulates a reduced
netlist, written by ``netlist.short_wires`` into the run folder (``sdffv_1.wires.spice``).

- Every capacitor is moved from the pieces of its nets to each net's own node, and parallel ones
  are summed. Magic's resistance extraction hangs a net's capacitance on some of its terminal
  pieces, and which pieces changes from one extraction of the same GDS to the next. We ran
  ``signoff run signoff/wardedrows.toml --only pex`` five times on one build, and each of the last
  four sdffv_1 netlists differed from the first. The first two held the same resistors and
  devices (the same graph once the capacitors are left out) and the same capacitor values, but
  with, for example, 0.29 fF from p1fp to p1m on a different end of the 4.3 Ω and 6.0 Ω pieces of
  p1fp. ngspice then gave p1m at slow as 0.1442 pC in some runs and 0.1562 pC in others
  (``.ci/run`` at 8c4d28a). On the net's own node the netlist follows the layout alone. In the
  extraction of ``.ci/run`` at d15229f, every piece that holds capacitance lies within 101 Ω of its
  net's node along its least-resistance path. The largest product is CLK's 6.5 fF piece 83 Ω away,
  0.54 ps. The resistors of over 10 kΩ (110, on VDD and VSS) all lie beside such paths.
- Every pair of pieces that a resistor of less than 30 Ω connects is joined
  (``bench.WIRE_SHORT_OHMS``), keeping the ports and the labelled nets by name. For sdffv_1 409
  resistors are joined and 318 are left, and the same run took 2.1 s on an idle core. A piece holds
  a few fF at most, so each joined resistor stood for well under 0.1 ps. As a second simulation of
  one point, the run without its strike was made on the whole netlist and on the joined one: the 50 %
  points of ck came out 0.4 and 1.6 ps apart. Joining pieces under 3 Ω and under 10 Ω instead moved
  the same edges by 9.5 and 0.2 ps, so differences of this size are the time step's, not the
  resistors'.
- The lines are written in a canonical order with canonical names. A colour refinement of the
  circuit's graph, started from the net names, the device models and parameters and the element
  values, numbers the pieces (NET__wK) and the wire elements. The five extractions above gave one
  reduced netlist, byte for byte after its first line, and ``tests/test_netlist.py`` checks two
  hand-written extractions that list and name the pieces of a net differently and hang its
  capacitance on the other piece.

The table below was made before the capacitors were moved. With them moved, in
``signoff run signoff/wardedrows.toml --only spec`` at 006b86b, every figure of the table came out
the same at both corners except d3 at slow, 0.6983 pC against 0.7271 pC on the whole netlist.

The table gives every node whose critical charge is under 2.0 pC on either netlist, in pC. The
schematic figures are ``make qcrit`` at c5afa15, the extracted ones ``make signoff`` at c3a5ce1,
which simulated the whole RC netlist.

.. list-table::
   :header-rows: 1

   * - node
     - class
     - schematic, typical
     - extracted, typical
     - schematic, slow
     - extracted, slow
   * - p1m
     - storage single
     - 0.2438
     - 0.1991
     - 0.1626
     - 0.1442
   * - p1o
     - storage single
     - 0.6706
     - 0.6440
     - 0.5260
     - 0.5260
   * - p1fn
     - storage single
     - 1.1349
     - 1.5066
     - 1.1818
     - above 2.0
   * - p1fp
     - storage single
     - above 2.0
     - above 2.0
     - above 2.0
     - 1.5066
   * - vo
     - voter
     - 0.4851
     - 0.5051
     - 0.3509
     - 0.3509
   * - ckn
     - clock
     - 0.3236
     - 0.3654
     - 0.2248
     - 0.2753
   * - ck
     - clock
     - 0.3654
     - 0.3962
     - 0.2753
     - 0.3108
   * - mx
     - multiplexer
     - 0.6440
     - above 2.0
     - above 2.0
     - above 2.0
   * - mnd
     - multiplexer
     - 1.3894
     - above 2.0
     - above 2.0
     - above 2.0
   * - d1
     - delay line
     - 0.2866
     - above 2.0
     - above 2.0
     - 0.8902
   * - d2
     - delay line
     - 0.2248
     - above 2.0
     - above 2.0
     - 0.3962
   * - d3
     - delay line
     - 0.3370
     - above 2.0
     - above 2.0
     - 0.7271
   * - d4
     - delay line
     - above 2.0
     - above 2.0
     - above 2.0
     - 1.0051
   * - md
     - delay line
     - 1.5066
     - above 2.0
     - 0.8902
     - 1.0899

Every node of a redundant copy stays above 2.0 pC. The layout moved three figures:

- p1m fell from 0.2438 to 0.1991 pC at typical and from 0.1626 to 0.1442 pC at slow, under the
  0.15 pC target (``wardedrows:spec:qcrit_single``). PH1 is split over three tiles, so p1m runs on
  Metal3 from the transmission gates to the inverter and the feedback stage, and a strike at its
  label meets the restoring devices through that wire. PH1's keeper has since been rewired (PH1's
  keeper, below).
- The delay-line and multiplexer nodes read above 2.0 pC at typical on the extracted cell, where
  the schematic gave 0.22 to 1.51 pC. Their strike times are the typical schematic's shares of the
  window, and the layout moved the line's timing (doc/sdffv_1.rst, Extracted cell), so these strikes
  no longer fall where the node is weakest. The figures show a strike time that is off, not a line
  that is harder (review rows 27 and 28).
- The clock nodes gained 0.03 to 0.05 pC from their wiring.

PH1's keeper
------------

PH1's keeper is a clocked inverter, with MPQ4 and MNQ4 as its switches. MPQ4 used to take ck, so p1m
at 1 lost its pull-up between ckn's rise, which turns the pass PMOS MPQ1 off, and ck's fall, which
turns MPQ4 on. In the schematic's unstruck run at slow, ckn crosses half of VDD 148 ps after CLK's
fall and ck 275 ps after it, and in that gap p1m at 1 is held only by the pass NMOS MNQ1. The strike
at CLK's fall puts most of its charge into that gap. MPQ4 now takes CLK itself, so it turns on
before MPQ1 turns off. Its gate comes off ck, which lightens the inverter that drives ck. At the
opening edge it turns off before the transmission gate turns on, so a new value no longer fights it,
and Q's fall after CLK's rise is faster (doc/sdffv_1.rst, Extracted cell). The change adds no device
and no gate area. CLK now drives 8.0 µm² of gate instead of 4.8 µm².

We looked for the change with the least added gate width that raises p1m at slow by 20 % over
``make qcrit``'s 0.1626 pC on the schematic, to at least 0.195 pC, and leaves every other PH1 node at 0.15
pC or more. Each row below is a run of the bench's code on the schematic of 006b86b with the change
shown, at slow, at the bench's strike times, searched to 2 % (``--resolution 0.02``), with a copy of
the record that keeps only PH1's four nodes. Other nodes are the least of p1o, p1fn and p1fp. A
wider device adds one finger for each 0.8 µm of NMOS or 1.6 µm of PMOS.

.. list-table::
   :header-rows: 1

   * - change to PH1
     - added gate width (µm)
     - p1m (pC)
     - least other PH1 node (pC)
   * - none
     - 0
     - 0.1660
     - 0.5260 (p1o)
   * - MNQ2 4.8
     - 0.8
     - 0.1728
     - 0.5260 (p1o)
   * - MPQ2 9.6
     - 1.6
     - 0.1660
     - 0.5589 (p1o)
   * - MNQ2 4.8, MPQ2 9.6
     - 2.4
     - 0.1728
     - 0.6375 (p1o)
   * - MPQ2 6.4
     - −1.6
     - 0.1800
     - 0.2159 (p1fn)
   * - MNQ1 4.8
     - 0.8
     - 0.1660
     - 0.5477 (p1o)
   * - MNQ1 3.2
     - −0.8
     - 0.1660
     - 0.5155 (p1o)
   * - MPQ1 9.6
     - 1.6
     - 0.1893
     - 0.2365 (p1fn)
   * - MPQ1 11.2
     - 3.2
     - 0.1912
     - 0.5367 (p1o)
   * - MNQ1 4.8, MPQ1 9.6
     - 2.4
     - 0.1782
     - 0.5477 (p1o)
   * - MNQ1 3.2, MPQ1 9.6
     - 0.8
     - 0.1782
     - 0.5155 (p1o)
   * - MNQ2 4.8, MPQ1 9.6
     - 2.4
     - 0.1855
     - 0.5367 (p1o)
   * - MPQ3 9.6
     - 1.6
     - 0.1711
     - 0.5207 (p1o)
   * - MPQ4 9.6
     - 1.6
     - 0.1660
     - 0.5313 (p1o)
   * - MPQ3 and MPQ4 9.6
     - 3.2
     - 0.1711
     - 0.5207 (p1o)
   * - MNQ4 3.2
     - −0.8
     - 0.1626
     - 0.5260 (p1o)
   * - MPQ1 11.2, MPQ3 and MPQ4 9.6
     - 6.4
     - 0.2095
     - 0.2697 (p1fn)
   * - MPQ4 takes CLK (chosen)
     - 0
     - 0.3172
     - 0.3922 (p1o)

Widths are in µm. Sizing alone reached 0.195 pC only with 6.4 µm of added PMOS gate, four fingers.
We read the gains of a wider MPQ1 as its load on ckn, which keeps MPQ1 on later into the strike, and
those of a wider MNQ2 as a lower trip point of PH1's inverter. Neither closes the gap, and a wider
MNQ1 loads ck and lengthens it. At typical the chosen circuit gave p1m 0.4659 pC against 0.2438 pC,
with p1o 0.5999, p1fn 1.1121 and p1fp 0.5155 pC (same runs, at typ). The bench's 5 % search on the
schematic figures of Figures above is from the circuit before the change.

Since the strike times will be derived again, we also struck p1m alone later in the window, with a
copy of the record whose storage-single share places the strike the given time after CLK's fall. The
figures are in pC, at slow, searched to 2 %, and the 0 ps column is the table above.

.. list-table::
   :header-rows: 1

   * - circuit
     - 0 ps
     - 50 ps
     - 100 ps
     - 200 ps
     - 300 ps
     - 500 ps
   * - MPQ4 on ck (006b86b)
     - 0.1660
     - 0.1594
     - 0.1643
     - 0.2116
     - 0.2539
     - 0.2809
   * - MPQ4 on CLK
     - 0.3172
     - 0.3236
     - 0.3046
     - 0.2895
     - 0.2866
     - 0.2837

With MPQ4 on ck, p1m is weakest 50 ps after CLK's fall, 4 % under its figure at the bench's time.
With MPQ4 on CLK it is never under 0.28 pC, about what both circuits give 500 ps after the edge, so
the figure no longer hangs on where in the edge the strike falls.

On the extracted cell
~~~~~~~~~~~~~~~~~~~~~

The table gives every node whose critical charge changed, in pC, from ``python -m wardedrows.qcrit
sdffv_1 --netlist build/signoff/wardedrows/netlists/sdffv_1.spice --corner CORNER --workers 2`` on
the extraction of ``signoff run signoff/wardedrows.toml --only drc,lvs,pex``. The columns with MPQ4
on ck are at 006b86b and those with MPQ4 on CLK at cd4bc10. drc and lvs pass at both. The cell keeps
its tile order (``floorplan`` in the record), so only PH1's tile ph1_c was routed again. Every node
not in the table, the delay line's among them, gave the same figure in both runs, with its strike
time within 3 ps, and no node misses.

.. list-table::
   :header-rows: 1

   * - node
     - MPQ4 on ck, typical
     - MPQ4 on CLK, typical
     - MPQ4 on ck, slow
     - MPQ4 on CLK, slow
   * - p1m
     - 0.1991
     - 0.5051
     - 0.1442
     - 0.3370
   * - p1o
     - 0.6440
     - 0.6184
     - 0.5260
     - 0.4126
   * - p1fn
     - 1.5066
     - 0.5703
     - above 2.0
     - 1.7011
   * - p1fp
     - above 2.0
     - 0.5051
     - 1.5066
     - 0.3509
   * - vo
     - 0.5051
     - 0.5051
     - 0.3509
     - 0.3654
   * - ckn
     - 0.3654
     - 0.3962
     - 0.2753
     - 0.2985
   * - ck
     - 0.3962
     - 1.2814
     - 0.3108
     - 1.9207

``single_min_pc`` is now 0.3962 pC at typical and 0.2985 pC at slow (ckn), and p1m meets its target
at slow by 2.2 times. The keeper's stack nodes p1fn and p1fp lost charge, which we put down to
the keeper now conducting through the closing edge, but each stays above 0.35 pC. ck gained the most,
because it no longer drives the keeper.

Sign-off in ``.ci/run`` at 6402fb3, which strikes with 100 ps steps (Time step, below) on a fresh
extraction, gave every figure of the rewired cell in this table again, at both corners, with no
node missing its target.

With the tile order that CP-SAT chose for the rewired cell (at 3af99c0), p1m gave 0.4851 pC at
typical and 0.3236 pC at slow, but the swapped tiles moved the Sync chains' timing (doc/sdffv_1.rst,
Extracted cell), so the record keeps the earlier order.

Time step
---------

A struck run is limited by its largest time step over most of its length, so its cost follows the
number of time points. With a 50 ps step and the first edge at 16 ns, a run of the extracted cell
took about 1,030 points. The runs now take 100 ps steps and put the first edge at 12 ns, because
nothing before the edge is judged and the earliest strike comes 9.1 ns before it. That strike opens
the multiplexer's window in the strike-time scan on the extracted cell with LD at slow (below), and
it came 7.6 ns before the edge without LD. The bench
fails a strike time under 1 ns into the run. With the edge at 8 ns, the struck runs took about 560
points. On the schematic at typical, the deck ``d2_0_0.15000`` took 600 points with the edge at
8 ns and 620 at 10 ns, and the bench printed the same table with both (81fa737 and ef711d5).

As a second simulation, the bench was run on one extracted netlist (the capacitors moved) with
both settings at both corners: ``signoff run ... --only spec`` at 006b86b with 50 ps and 16 ns,
and ``python -m wardedrows.qcrit sdffv_1 --netlist ...`` at 4e9e272 with 100 ps and 8 ns. Every
strike time relative to T0 moved by 20 ps at most, and every figure of a storage, voter or clock
node came out the same. The line nodes at slow, struck where their figure changes fastest with the
strike time, came out one step of the 5 % search higher (pC):

.. list-table::
   :header-rows: 1

   * - node, slow
     - 50 ps, T0 = 16 ns
     - 100 ps, T0 = 8 ns
   * - d1
     - 0.8902
     - 0.9270
   * - d2
     - 0.3962
     - 0.4296
   * - d3
     - 0.6983
     - 0.7271
   * - d4
     - 1.0051
     - 1.0466
   * - md
     - 1.0899
     - 1.1349

Shared-stage fault
------------------

``tests/faults/shared_sync_stage.patch`` is a deliberate test bug. In a copy it removes the first
stage of the Sync2 chain and feeds the chain from Sync1's first stage ``s1a``, and it drops
``s2a`` from the record. A strike on ``s1a`` then opens LA and LB together onto the next cycle's
value, and they outvote PH2.

The fault is caught by a one-strike probe rather than by the whole bench. ``make qcrit-probe
PROBE=s1a`` runs ``python -m wardedrows.qcrit sdffv_1 --probe s1a`` on the schematic at the
typical corner. It makes the two unstruck runs of the bench, takes ``s1a``'s strike time from its
class's share as the bench does, and strikes it once in each state at its class's target (0.15 pC,
or ``CHARGE``). It prints one line a state and a last line, and it fails when Q is upset. The
``[[fault]]`` entry ``shared_sync_stage`` runs it on a clean copy, which must pass, and on the
patched copy, which must fail with "probe s1a upsets Q". ``tests/test_qcrit.py`` runs the probe on
both copies.

.. list-table:: ``make qcrit-probe PROBE=s1a`` at 4d10ebe, on the intact cell and on a copy patched
   with the fault
   :header-rows: 1

   * - copy
     - state 0
     - state 1
     - verdict
   * - intact
     - Q holds
     - Q holds
     - leaves Q right at 0.150 pC, 4 runs
   * - patched
     - Q upset
     - Q upset
     - upsets Q at 0.150 pC, 4 runs

Run count
---------

Each node takes two runs when neither its target nor 2.0 pC upsets it, and about six more when it
must be bisected. The runs of each corner are in the table of Figures, and in ``make qcrit`` at
ae77704 they took 29.9 minutes of processor time over both corners. The stage's time on two cores
is in the stage table of doc/characterisation.rst.

Study
-----

``make qcrit-study`` searches every node to 1 % at each of the eleven shares of its class's window,
at both corners, outside ``make test``. ``make qcrit-study`` at 1573950 gave the least critical
charge of each class at typical below, in pC. At slow the same run stopped at share 0.8. ngspice
gave "timestep too small" for the voter node vp2 struck with 2.0 pC, even with Gear integration and
the shunt, so no figure of the slow study is given. That failure is the pending row
``miss:qcrit_study_slow``. In a trial on its deck alone, ``reltol=1e-4`` or a 10 GΩ shunt let the
run through, which has not been tried on the other runs.

.. list-table::
   :header-rows: 1

   * - class
     - worst share, 1 %
     - least, 1 %
     - share of the record, 5 %
     - at the record's share, 1 %
   * - storage copy
     - none upsets
     - above 2.0
     - 0
     - above 2.0
   * - storage single
     - 0
     - 0.245
     - 0
     - 0.245
   * - voter
     - 0.8
     - 0.490
     - 0.7
     - 0.503
   * - clock
     - 0.1 to 1
     - 0.325
     - 0
     - 0.327
   * - generator
     - none upsets
     - above 2.0
     - 0
     - above 2.0
   * - multiplexer
     - 0.5
     - 0.654
     - 0.5
     - 0.654
   * - delay line
     - 0.5
     - 0.229
     - 0.5
     - 0.229

The shares in the record are within 3 % of the worst share found at 1 %, for the voter, and within
0.5 % for the clock nodes, whose charge hardly changes over the low phase. The bench's 5 % search
reports the lower end of its bracket, so its figures for d2 and p1m in the node table above lie just
under the 1 % ones here.

Strike-time scan
----------------

The bench strikes each class at one share of its window, and a line node can upset Q between the
shares. ``python -m wardedrows.qcrit sdffv_1 --scan --netlist NETLIST --corner CORNER`` strikes
every node of the classes given by ``--classes`` (by default the multiplexer and the delay line)
in both states, at the class's target, every ``--step`` ns of the class's window (50 ps by
default) with both ends included. It uses the bench's own runs without a strike, vector, solver
and judge. At every time where the target upsets Q, the bench's search then finds the critical
charge, and the least over those times is kept with its time. A node misses when any time upsets
at its target. The command prints a line for each node and state, then ``runs = N`` and a last
line ``misses: NODE_STATE ...`` or ``misses: none``.

Each file of ``tests/cases/qcrit`` is a case with the keys ``cell``, ``corner``, ``classes`` and
``step_ns``. ``make qcrit-scan`` runs every case through ``python -m wardedrows.qcrit_scan`` on
``build/extracted/CELL.spice``, which ``make extract`` writes, and writes
``build/qcrit-scan/CASE.txt``. It fails when a case cannot run and when a case with misses has no
``miss:qcrit_scan_CASE`` row in ``signoff/pending``. It is not part of ``make test``.

A scan takes four runs without a strike, one run for each time of each node and state, and about
eight runs for each time that upsets. The windows on the extracted cell are 7.9 ns long at slow
(160 times) and 5.5 ns at typical (112 times).

Without the line latch LD, ``line_slow`` found six line nodes that upset Q at 0.15 pC, down to
0.1283 pC on d3 and d4 (``make qcrit-scan`` at ef711d5). Each was struck toward the value that the
next cycle's D brought to it, and the early edge ran on down the line to Md before LA and LB
closed. LD now holds that value at ``d1`` while CLK is high (doc/sdffv_1.rst, Timing).

On the cell with LD we ran ``python -m wardedrows.qcrit sdffv_1 --scan --classes "delay line"
--netlist build/extracted/sdffv_1.spice --corner CORNER`` at 0fc91db, with ``--step 0.05`` and six
workers at slow and ``--step 0.1`` and one worker at typical. The delay-line class holds the line's
seven nodes and LD's four. At slow each of the 22 nodes and states was struck at 159 times, 3,502
runs in all, and none upset Q at 0.15 pC. The windows there run from 8.8 ns before T0 (LD's
keeper nodes) to 5.9 ns after it (md). At typical, 1,258 runs every 100 ps found no upset either.
The multiplexer class was not run again, so the two cases of ``make qcrit-scan`` have not run whole
on the cell with LD and their pending rows stay.

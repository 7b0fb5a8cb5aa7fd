sdffv_1
=======

sdffv_1 is the time-sampled, voter-based scan flip-flop of the library, after XTFF2 (Novel
Flip-Flop Designs Tolerant to Soft-Errors and Crosstalk Effects, section 3.2). It takes three
samples of its data, all before the rising edge of CLK, and votes them into the slave latch. A
transient on D that is shorter than the spacing of the samples spoils at most one of them. This
note covers the schematic, ``cells/sdffv_1.cdl``, and its sampling figures, and doc/qcrit.rst
its critical charge. The layout, Liberty and Verilog come later.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - CLK
     - input
     - clock, rising edge
   * - D
     - input
     - data
   * - SI
     - input
     - scan data
   * - SE
     - input
     - scan enable, 1 selects SI
   * - Q
     - output
     - data out
   * - VDD, VSS
     - supply
     - 3.3 V, ground

Circuit
-------

- The scan multiplexer is two tristate inverters and an SE inverter, so its output ``mx`` is the
  inverse of the selected input.
- The data delay line is five delay stages and two plain inverters from ``mx`` to ``md`` (Md), so
  Md follows D, delayed by Δ. Its stages have the Sync stage's channel lengths at four times the
  width, so that a strike on the line cannot hold a stage long enough to spoil two samples
  (doc/qcrit.rst). The fifth stage has 15 % longer channels (N 1.2/3.45 µm, P 1.2/1.15 µm), which
  times the line after LD as described under Timing.
- The line latch LD sits between the first and the second stage. It is PH2's latch with its pass
  PMOS on CLK instead of ck, transparent while CLK is low. While CLK is high it holds the line past
  ``d1``, so the next cycle's value waits at ``d1`` until CLK falls, after LB has closed.
- PH2 is a transmission-gate latch with a clocked feedback inverter. It is transparent while CLK is
  low, clocked by the inverter pair ``ckn`` and ``ck``, which are twice the width of a plain
  inverter because they also clock PH1.
- LA and LB are the same latch, transparent while Sync1 and Sync2 are low. Each of the two Sync chains
  starts at the CLK pin and shares no stage with the other. Sync1 is two delay stages and two
  inverters, and Sync2 four delay stages and two inverters. The inverters give each latch both clock
  phases with sharp edges.
- The voter is the mirror majority gate of maj3_1, at twice its width. It takes the inverted outputs
  of PH2, LA and LB, so its output ``vo`` is the voted Md.
- PH1 is transparent while CLK is high and is five times the width of a sample latch, the least
  that reaches 0.15 pC at the slow corner (doc/qcrit.rst). Its keeper's PMOS switch takes CLK
  rather than ck, so p1m at 1 keeps a pull-up while PH1 closes (doc/qcrit.rst, PH1's keeper). Q is
  buffered from PH1 by one inverter.

The cell has 100 transistors and 94.3 µm² of gate area (the sum of W × L). No resistor or capacitor
device is used, and every device is sg13_hv_nmos or sg13_hv_pmos.

The cell record ``cells/sdffv_1.yaml`` plans 32 groups as 16 tiles, each with an NMOS row and a
PMOS row in rings of their own (Layout, below). The
record lists the three storage nets of the copies (``p2m``, ``lam``, ``lbm``). It also lists every
internal net with its node class (storage copy, storage single, generator, voter, clock,
multiplexer, delay line). Q is driven from PH1's node ``p1o`` by one inverter, so no internal net
is of the output class.

Timing
------

With T0 the rising edge of CLK, PH2 closes at T0, LA at T1 = T0 + T_s2 and LB at T2 = T1 + T_s3.
Through the line, PH2 and LA sample D at T0 − Δ and T1 − Δ. LD closes shortly after T0 and stops
every later change of D at ``d1``. The line after LD is timed so that LD closes just before the
value that LB would take reaches it, so LB's sample is the value that LD holds, D at T0 less the
delay from D to LD. With the bench's 0.1 ns edges on CLK and D every sample is therefore taken
before the edge, the hold at the pin is negative, and a change of D after the hold never enters the
line past LD. Without LD such a change was in the line while LA and LB were open, and a strike on a
line node could carry it to Md early enough for LA and LB to take it (doc/qcrit.rst, Strike-time
scan). The hold is set by LD's closing against D's arrival at LD, and both move with the shape of
the input edges, so the stated hold is for the bench's edges only. A probe outside the project's
benches, on the extraction at be4c5c5, drove CLK and D each from one extracted inv_1. LB then took D
that changes at the stated hold at typical in both senses and at slow for D falling, although the
hold at the pin stayed negative (``miss:sampling_hold_inv1_clock``). With 2.56 ns ramps (20 to 80 %)
on both inputs the same probe found LB keeping its value at the stated hold at both corners.

The spacing of LA's and LB's samples is then the time from LA's sample to LD's closing, which is
less than T_s3. LD must also close before LB's sample passes it, at both corners and in both
senses of D. The sampling bench prints neither figure. Its T_xpulse cases test the spacing, and the
strike-time scan of doc/qcrit.rst tests the order of LD's closing and LB's sample.

- Setup is stated where PH2 stops catching a new value. Before that point all three latches take D,
  and after it the vote still stores D through LA and LB, with Q late. The sampling bench checks
  this setup: PH2 must take D at the stated setup and miss it 30 % later.
- Hold is stated where LB first takes a changed value. A change before it spends one of the three
  copies although Q stays right. The bench checks that LB keeps its value when D changes at the
  stated hold and takes the new one 30 % earlier.
- Between the two limits D must be stable, so STA with these figures keeps all three samples equal.

Delay stages
------------

Both Sync chains switch every cycle, so their energy is the cell's idle energy. A first trial
used an inverter of N 0.6/2.0 µm and P 1.6/2.0 µm as the stage. We compared eighteen other
stages with ``scripts/delay_stages.py``, each timed as a middle stage of an eight-stage chain with
2 fF of wiring on every output. ``scripts/delay_stages.py`` at 493bc9a gave the figures below.
Energy is per 40 MHz cycle at typical, and sites follow the template's diffusion rules for one
stage.

.. list-table::
   :header-rows: 1

   * - stage (W/L in µm)
     - delay typ / slow (ns)
     - slew at slow, rise / fall (ns)
     - energy (fJ)
     - sites
   * - trial inverter, N 0.6/2, P 1.6/2
     - 0.871 / 1.397
     - 1.28 / 0.99
     - 282
     - 6
   * - narrow inverter, N 0.3/2, P 0.6/2
     - 0.910 / 1.455
     - 1.47 / 0.97
     - 133
     - 6
   * - narrow inverter, N 0.3/3, P 0.6/3
     - 1.872 / 2.977
     - 3.02 / 1.94
     - 182
     - 8
   * - current starved, starvers 0.3/4 and 0.9/4
     - 0.406 / 0.667
     - 1.09 / 0.91
     - 69
     - 11.5
   * - two in series, N 2 × 0.3/1, P 2 × 0.6/1
     - 0.906 / 1.453
     - 1.48 / 0.99
     - 139
     - 6.5
   * - thin inverter, N 0.3/2.5, P 0.3/1
     - 0.619 / 1.032
     - 0.90 / 0.85
     - 90
     - 7
   * - thin inverter, N 0.3/3, P 0.3/1 (chosen)
     - 0.737 / 1.230
     - 0.99 / 1.07
     - 98
     - 8
   * - thin inverter, N 0.3/3.5, P 0.3/1.2 (first stage of each chain)
     - 0.976 / 1.629
     - 1.32 / 1.40
     - 110
     - 9

Long channels cost area linearly but give delay roughly with the square of the length, because the
stage loads itself. A channel of 3 µm or more slowed the edges past 1.5 ns at the slow corner, and
there the delay began to depend on the previous cycle. A stage of two devices in series behaved
like one device of the summed length. A current-starved stage spent the least energy, but its
always-on starvers took the most area, 180 to 295 sites for the three chains. We chose the thin
inverter with the narrowest devices and a short PMOS. Its rise and fall are balanced, its slew
stays near 1 ns at slow, and it costs a third of the trial stage's energy.

Placed in the cell, two stages were shorter than in the study, because the stage that drives the
Sync inverters carries a lighter load than a middle stage. The schematic also has no wiring. We
therefore sized the chains in the cell with the sampling bench's timing run, at typical unless
noted:

.. list-table::
   :header-rows: 1

   * - chains (stages, then inverters)
     - T_s2 / T_s3 (ns)
     - energy, D constant / toggling (pJ)
     - result
   * - trial stage, Sync1 2 + 2, Sync2 4 + 2, line 5 + 2
     - 1.147 / 1.605
     - 2.212 / 4.174
     - T_s2 under T_s3
   * - N 0.3/2.5 stage, Sync1 2 + 2, Sync2 4 + 2
     - 1.045 / 0.926
     - not run
     - T_s3 under 1.1 ns
   * - N 0.3/2.5 stage, Sync1 3 + 1, Sync2 5 + 1
     - 1.529 / 0.927
     - not run
     - T_s3 under 1.1 ns
   * - N 0.3/3 stage, Sync1 2 + 2, Sync2 4 + 2
     - 1.209 / 1.134
     - not run
     - T_s2 − T_s3 = 0.075 ns, under 0.15 ns
   * - as above, first stages N 0.3/3.25, P 0.3/1.1
     - 1.267 / 1.134
     - not run
     - T_s2 − T_s3 = 0.133 ns, under 0.15 ns
   * - as above, first stages N 0.3/3.5, P 0.3/1.2 (chosen)
     - 1.327 / 1.134
     - 1.491 / 3.020
     - all met
   * - as above, first stages N 0.3/4, P 0.3/1.3
     - 1.445 / 1.134
     - not run
     - met, T_s2 longer than needed

The chosen chains keep T_s3 3 % over the 1.1 ns aim, which is 10 % over T_xpulse. The slower first
stage of each chain lengthens T_s2 and leaves T_s3, which is the difference of the two chains, as
it was. The data line uses the same stage, five of them, and keeps Δ 0.39 ns over T_s2 + T_s3 at
typical and 0.65 ns at slow. With D constant the cell spends about two thirds of the energy it
spends with the trial stage in the same arrangement.

The critical-charge sizing of doc/qcrit.rst then widened the line's five stages four times, the
clock inverters twice and PH1 from three to five times a sample latch. The Sync chains are as
above. The wider line shortened Δ by about 0.1 ns at typical and 0.2 ns at slow, because its last
stage now drives the first inverter harder, and it spends its extra energy only when D changes.
The figures below are from that circuit.

Area
----

The CP-SAT placer of the build, run on each group alone (seed 1, at most 100 000 conflicts, one
worker), gives the tile widths in sites below. PH1's rows reached no proven optimum at either
size, so PH1 is counted by hand from its fingers: the fewest diffusion breaks are half the nets
that touch an odd number of fingers, less one, and the same count gives the four proven rows of the
delay line exactly. The first column is the first schematic (493bc9a), the second the circuit
after the critical-charge sizing (ae77704).

.. list-table::
   :header-rows: 1

   * - tile
     - NMOS / PMOS row, before (sites)
     - NMOS / PMOS row, sized (sites)
   * - multiplexer
     - 12 / 13
     - 12 / 13
   * - delay line
     - 46 / 27
     - 78 / 27
   * - Sync1 chain
     - 24 / 16
     - 24 / 16
   * - Sync2 chain
     - 39 / 23
     - 39 / 23
   * - PH2, LA, LB
     - 11 / 12 each
     - 11 / 12 each
   * - voter
     - 22 / 22
     - 22 / 22
   * - PH1, clock inverters, Q buffer
     - 32 / 32 (by hand)
     - 49 / 48 (by hand)

Taking the wider row of each tile, the sized cell is about 261 sites, or 950 µm², against our
target of 440 µm² (121 sites). That is 2.15 times the target, where the circuit before the sizing
was 212 sites and 1.75 times. The delay line's 1.2 µm NMOS devices are folded into two fingers
each, which adds 32 sites, and PH1 at five times adds 17. Each tile also pays 3.25 sites for the
rings and insets of its NMOS row, 4.71 for its PMOS row, and 1.42 for the contacted ends of a row.
The tiled router will have to recover area by sharing rings between the delay line and the chains,
by balancing the long NMOS rows against the short PMOS rows, and by trying a line of unfolded
stages with longer channels, which must then be checked again against its critical charge.

Layout
------

The cell is drawn as a row of 16 tiles joined on Metal3 (doc/router.rst, "Tiles"). The delay line,
the voter and PH1 are split over several tiles, each part in its own rings, because they did not
route in one piece: the whole line routed in 86 s on 78 sites, and the voter and PH1 rows ran out of
z3's resource count. The clock inverters and LD have tiles of their own, and LD's tile ``ld`` sits
between ``line_a`` and ``line_b``. The figures below are from ``python -m wardedrows build sdffv_1``
at c3a5ce1 (``build/reports/sdffv_1.json``), before LD, with routing effort per tile from the
first routing of each tile. With LD the build at 863df5f gives ``ld`` 12 sites and ``line_b`` 38,
and the other tiles keep their widths.

.. list-table::
   :header-rows: 1

   * - tile
     - fingers
     - sites
     - z3 conflicts
     - z3 resource count
     - routing (s)
   * - mux
     - 10
     - 14
     - 46
     - 5 666 024
     - 2.6
   * - line_a
     - 9
     - 47
     - 678
     - 11 151 455
     - 8.2
   * - line_b
     - 10
     - 36
     - 64 778
     - 8 630 739
     - 9.5
   * - sync2
     - 12
     - 39
     - 73 493
     - 13 515 842
     - 13.4
   * - lb
     - 8
     - 12
     - 538
     - 3 226 876
     - 3.3
   * - sync1
     - 8
     - 24
     - 24 850
     - 5 417 946
     - 7.4
   * - la
     - 8
     - 12
     - 20
     - 1 854 260
     - 1.5
   * - voter_b
     - 4
     - 9
     - 143
     - 1 011 076
     - 1.4
   * - voter_c
     - 8
     - 12
     - 197
     - 1 387 372
     - 1.3
   * - voter_a
     - 8
     - 12
     - 61 552
     - 4 418 547
     - 4.5
   * - ph2
     - 8
     - 12
     - 4
     - 1 873 691
     - 1.8
   * - clock
     - 8
     - 12
     - 1
     - 787 922
     - 0.7
   * - ph1_a
     - 10
     - 14
     - 88 177
     - 9 028 008
     - 5.9
   * - ph1_c
     - 20
     - 22
     - 505
     - 3 444 127
     - 4.2
   * - ph1_b
     - 12
     - 16
     - 5
     - 4 469 048
     - 1.8

The tiles are listed in their order from left to right. Every tile routed on its first attempt, at
its least width. The most joins over one boundary is 6 (between voter_b and voter_c), and 18 nets are
joins.

At 863df5f the cell is 307 sites (147.36 µm, 1114.0 µm²). Its width floor, every NMOS finger in one
unbroken row inside one ring (``python -m wardedrows.area sdffv_1``), is 227 sites (823.7 µm²), so
the layout is 80 sites over the floor. Our target of 440 µm² (121 sites) is 0.53 times the floor
and 0.39 times the layout. The floor is higher than the review's 200 sites because only six NMOS nets
may share a diffusion without a contact; the review counted every share as plain.

The 80 sites over the floor come from the tiles. Each tile is as wide as its longer row, so the
PMOS rows of the line, the Sync chains and the multiplexer leave room unused, and each of the 16
tiles pays for its own rings and insets on both sides. The target still needs a change of circuit,
as the area study above found.

Sampling figures
----------------

The figures below are from ``make sampling`` at ae77704, on the schematic through ``signoff sim
signoff/sdffv_1.toml sampling --schematic``. Sign-off judges the rows on the extracted cell
(Extracted cell, below).

.. list-table::
   :header-rows: 1

   * - figure
     - row
     - typical
     - slow
   * - T_s2 (``t_s2_ns``)
     -
     - 1.327 ns
     - 2.164 ns
   * - T_s3 (``t_s3_ns``)
     - at least 1.0 ns
     - 1.134 ns
     - 1.880 ns
   * - T_s2 − T_s3
     - at least 0.05 ns
     - 0.194 ns
     - 0.284 ns
   * - Δ, rise / fall
     -
     - 2.915 / 2.778 ns
     - 4.657 / 4.504 ns
   * - T_xedcu
     -
     - 0.436 ns
     - 0.664 ns
   * - T_s2 + T_s3 + T_xedcu (``decision_ns``)
     - at most 12.5 ns
     - 2.896 ns
     - 4.708 ns
   * - T_s2 − T_xedcu
     - at least 0.5 ns
     - 0.892 ns
     - 1.499 ns
   * - Δ margin, −hold (``delta_margin_ns``)
     - at least 0
     - 0.694 ns
     - 0.978 ns
   * - setup where PH2 stops catching D
     -
     - 3.201 ns
     - 5.134 ns
   * - hold where LB first takes a change
     -
     - −0.694 ns
     - −0.978 ns
   * - stated setup / hold (cell record)
     -
     - 3.25 / −0.65 ns
     - 5.15 / −0.95 ns
   * - T_xpulse pulses that upset Q (``set_upsets``)
     - 0
     - 0 of 58
     - 0 of 74
   * - late data that is lost (``late_upsets``)
     - 0
     - 0 of 2
     - 0 of 2
   * - samples that take data changing at the edge (``edge_corruptions``)
     - 0
     - 0 of 6
     - 0 of 6
   * - 2 × T_s2 pulses that upset Q (``wide_upsets``)
     - at least 1
     - 6 of 6
     - 6 of 6
   * - window cases that go the wrong way (``window_errors``)
     - 0
     - 0 of 8
     - 0 of 8
   * - clock to Q, rise / fall
     -
     - 0.371 / 0.411 ns
     - 0.550 / 0.602 ns
   * - energy a cycle at 40 MHz, D constant / toggling
     -
     - 1.755 / 3.981 pJ
     - 1.385 / 3.158 pJ
   * - glitches of Q inside the cycle
     -
     - 0
     - 0

Every row is met on the schematic at both corners. Note that the delay line of the first
schematic swallowed a 1.0 ns pulse on D. In a run of the bench's code outside ``make``, a pulse on
D reached its Md only from 1.25 ns at typical and from 1.75 ns at slow. The T_xpulse cases
therefore show the line's filtering more than the vote, which is also why Q never glitched inside
the cycle. The widened line has not been measured this way. The vote against a pulse that starts
on Md or inside the line is tested by the critical-charge bench's strikes on the delay line.

Extracted cell
~~~~~~~~~~~~~~

Sign-off runs the same bench on the RC-extracted layout. The cell with LD gave the figures below,
from ``python -m wardedrows.sampling sdffv_1 --netlist build/extracted/sdffv_1.spice --corner
CORNER --workers 1`` at 863df5f on the extraction of ``make extract``. The bench drives CLK and D
with 0.1 ns ramps, and the stated setup and hold in the record are these figures rounded outward to
10 ps, so they too are for 0.1 ns ramps on CLK and D (Timing, above).

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - slow
   * - T_s2 (ns)
     - 1.9071
     - 3.1676
   * - T_s3 (ns)
     - 1.6342
     - 2.7287
   * - Δ, D rising / falling (ns)
     - 4.2130 / 4.0934
     - 6.7619 / 6.6830
   * - T_xedcu (ns)
     - 0.5330
     - 0.8212
   * - T_s2 + T_s3 + T_xedcu (ns)
     - 4.0743
     - 6.7175
   * - setup, D rising / falling (ns)
     - 4.3366 / 4.4444
     - 6.9379 / 7.2269
   * - hold, D rising / falling (ns)
     - −1.0537 / −1.2480
     - −1.6815 / −2.0884
   * - clock to Q, rising / falling (ns)
     - 0.4882 / 0.5555
     - 0.7221 / 0.8375
   * - energy a cycle, D constant / toggling (pJ)
     - 3.1106 / 6.0933
     - 2.5239 / 4.9031

``set_upsets``, ``late_upsets``, ``edge_corruptions``, ``edge_upsets`` and ``glitches`` were 0 and
``wide_upsets`` 6 at both corners. That run still had the stated values of the cell before LD, so
it found 4 window cases wrong at each corner (``setup_at`` and ``hold_early`` in both senses). The
window cases with the new stated values are judged by sign-off in ``make test``. T_s2 − T_s3 is 0.27 ns at typical and 0.44 ns at slow. LD moved T_s2 and T_s3 through the
layout more than through its devices, because the ``ck`` and ``ckn`` wires now reach the third tile.

The rest of this section is of the cell before LD. The table sets the schematic run at c5afa15
(``make sampling``) beside ``make signoff`` at c3a5ce1 on the extracted cell, whose netlist was then
simulated whole (the benches join short wire pieces since 5156a8a, doc/qcrit.rst, Extracted
netlist).

.. list-table::
   :header-rows: 1

   * - figure (ns)
     - schematic, typical
     - extracted, typical
     - schematic, slow
     - extracted, slow
   * - T_s2
     - 1.3274
     - 2.1875
     - 2.1636
     - 3.6485
   * - T_s3
     - 1.1335
     - 1.3581
     - 1.8800
     - 2.2631
   * - Δ (falling)
     - 2.7777
     - 3.3321
     - 4.5041
     - 5.4205
   * - T_xedcu
     - 0.4355
     - 0.5185
     - 0.6643
     - 0.7970
   * - T_s2 + T_s3 + T_xedcu
     - 2.8964
     - 4.0641
     - 4.7080
     - 6.7086
   * - Δ margin over T_s2 + T_s3
     - 0.6944
     - 0.2456
     - 0.9776
     - 0.1500
   * - setup, as found
     - 3.2011
     - 3.8866
     - 5.1340
     - 6.2500
   * - hold, as found
     - −0.6944
     - −0.2456
     - −0.9776
     - −0.1500
   * - clock to Q, rising
     - 0.3714
     - 0.4032
     - 0.5495
     - 0.5964

Every row of the bench was met on the extracted cell at both corners except ``window_edges``,
which found 4 wrong cases at each corner with the setup and hold stated from the schematic, and
still 1 at typical and 2 at slow with one setup and one hold restated from the extracted run. The
cases that failed were the hold cases (``window_hold_at_0`` at slow, ``window_hold_early_1`` at
both corners). D's two senses have holds 0.10 ns (typical) and 0.22 ns (slow) apart, as Δ rising
and falling differ, while a window case sits only 30 % of the hold, 0.05 to 0.07 ns, from the
stated value, so no single hold can pass both senses. The record therefore states setup and hold
for D rising and for D falling apart, as a Liberty rise and fall constraint does, each the bench's
figure rounded outward to 10 ps. Before LD these were:

.. list-table::
   :header-rows: 1

   * - figure (ns)
     - found, typical
     - stated, typical
     - found, slow
     - stated, slow
   * - setup, D rising
     - 3.6192
     - 3.62
     - 5.8108
     - 5.82
   * - setup, D falling
     - 3.8760
     - 3.88
     - 6.2347
     - 6.24
   * - hold, D rising
     - −0.2335
     - −0.23
     - −0.1453
     - −0.14
   * - hold, D falling
     - −0.3360
     - −0.33
     - −0.3659
     - −0.36

The found values are ``python -m wardedrows.sampling sdffv_1 --netlist ... --corner CORNER
--workers 4`` at 6327690 on the extraction of ``signoff run signoff/wardedrows.toml --only
drc,lvs,pex``, and the same command with the stated values in the record gave 0 window cases
wrong and 0 late data lost at both corners, as did sign-off in ``.ci/run`` at 6402fb3 on a fresh
extraction. The sampling bench names each window case it judges
(``window_setup_at_0`` and so on). The joined netlist had found setup and hold within 5 ps of the
whole netlist's before (3.8819 and −0.2416 ns at typical, 6.2424 and −0.1446 ns at slow).

The layout moved T_s2 most, by 0.86 ns at typical and 1.48 ns at slow, and Δ by less, so the data
delay line now covers T_s2 + T_s3 by only 0.25 ns at typical and 0.15 ns at slow. The first two
stages of each Sync chain are 0.3 µm devices with 3 to 3.5 µm channels, the weakest drivers of the
cell, and in the layout they also drive their wiring. We have not split the added delay node by
node. If the margin is to grow again, the line needs a longer stage or the chains' first stages a
wider device, and both must then be checked again against the critical charge.

PH1's keeper moved from ck to CLK at 3af99c0 (doc/qcrit.rst, PH1's keeper). The table sets the
sampling bench before and after it, ``python -m wardedrows.sampling sdffv_1 --netlist
build/signoff/wardedrows/netlists/sdffv_1.spice --corner CORNER --workers 2`` on the extraction of
``signoff run signoff/wardedrows.toml --only drc,lvs,pex``, at 006b86b and at cd4bc10. Rows not
shown gave the same figure in both runs (``set_upsets``, ``late_upsets``, ``edge_corruptions``,
``edge_upsets`` and ``glitches`` 0, ``wide_upsets`` 6), and ``window_errors`` stayed at 1 at
typical and 2 at slow.

.. list-table::
   :header-rows: 1

   * - figure (ns, pJ)
     - before, typical
     - after, typical
     - before, slow
     - after, slow
   * - clock to Q, rise
     - 0.3990
     - 0.4023
     - 0.5919
     - 0.6008
   * - clock to Q, fall
     - 0.4767
     - 0.3844
     - 0.7108
     - 0.5711
   * - T_s2
     - 2.1859
     - 2.1861
     - 3.6468
     - 3.6470
   * - T_s3
     - 1.3584
     - 1.3582
     - 2.2633
     - 2.2631
   * - T_xedcu
     - 0.5143
     - 0.5083
     - 0.7930
     - 0.7838
   * - T_s2 + T_s3 + T_xedcu
     - 4.0586
     - 4.0526
     - 6.7031
     - 6.6939
   * - setup, as found
     - 3.8824
     - 3.8760
     - 6.2411
     - 6.2347
   * - hold, as found
     - −0.2421
     - −0.2335
     - −0.1453
     - −0.1453
   * - energy a cycle, D constant
     - 2.4767
     - 2.2657
     - 1.9984
     - 1.8260
   * - energy a cycle, D toggling
     - 5.1788
     - 4.8842
     - 4.1593
     - 3.9257

The keeper no longer fights p1m's fall after CLK's rise, so Q falls 0.09 ns sooner at typical and
0.14 ns at slow, and the cell spends less energy a cycle. The hold at typical moved by 8.6 ps, less
than the 10 ps bracket of the hold search, and setup moved by 6 ps. The stated setup and hold of
the table above are taken from the rewired cell.

The cell first took the tile order that CP-SAT found for the rewired netlist, with sync2 and lb
swapped and clock and ph1_a swapped. On that extraction (3af99c0) the same bench gave T_s3 of
1.5331 ns at typical and 2.5656 ns at slow, 0.17 and 0.30 ns longer, T_s2 − T_s3 of 0.5296 and
0.8678 ns, and T_xedcu of 0.6286 and 0.9670 ns. The record therefore keeps the earlier order as
its ``floorplan``, and the figures above are from that layout.

Comparison with a plain scan flip-flop
--------------------------------------

The reference is ``tests/cases/sampling/sdff_plain.cdl``: the same scan multiplexer as sdffv_1, clock
inverters of the plain width, one master and one slave latch of sdffv_1's sample-latch size and a 1× Q inverter,
with no delay line, no Sync chains and no voter. ``make plain-ff`` measures it with the sampling
bench's code at both corners. Its record names no sampling nets, so the bench runs only the timing,
setup, hold and energy cases, and judges setup and hold at Q. The ratios take sdffv_1's figures
from Circuit and from the sampling table above. The thesis's figures are for XTFF2 against the
basic scan flip-flop BSFF (Novel Flip-Flop Designs Tolerant to Soft-Errors and Crosstalk Effects,
tables 4.1 and 4.2).

.. list-table::
   :header-rows: 1

   * - figure
     - plain, typical / slow
     - sdffv_1 / plain
     - XTFF2 / BSFF, thesis
   * - transistors
     - 32
     - 2.88×
     - 1.30×
   * - gate area, the sum of W × L
     - 16.0 µm²
     - 5.60×
     -
   * - clock to Q, rise
     - 0.341 / 0.502 ns
     - 1.09× / 1.09×
     - 1.21×
   * - clock to Q, fall
     - 0.375 / 0.553 ns
     - 1.10× / 1.09×
     - 1.21×
   * - setup
     - 0.167 / 0.290 ns
     -
     -
   * - hold
     - −0.136 / −0.265 ns
     -
     -
   * - energy a cycle at 40 MHz, D constant
     - 0.263 / 0.211 pJ
     - 6.67× / 6.57×
     - 1.75× (power)
   * - energy a cycle at 40 MHz, D toggling
     - 0.652 / 0.524 pJ
     - 6.11× / 6.02×
     - 1.75× (power)

The plain figures are from ``make plain-ff`` at 263e7c1.

- Transistors: the thesis builds XTFF2's sampling signals from a few small gates. sdffv_1 spends
  34 of its 92 transistors on the delay line and the two Sync chains, which the specification
  requires to start at CLK separately and to track each other over corners, 16 on the two extra
  sample latches LA and LB, and 10 on the voter. The other 32 are the plain flip-flop's.
  Gate area grows more than the count, because the delay stages are long-channel devices and PH1,
  its clock inverters and the line were widened for critical charge.
- Clock to Q grows by 9 to 10 %, less than the thesis's 21 %. The voter sits ahead of PH1, not
  in the path from CLK to Q, and PH1 at five times the width drives its Q inverter harder.
- Setup and hold are not comparable as a ratio. sdffv_1's setup is stated where PH2 stops
  catching D, about Δ plus PH2's own setup, and its hold where LB first takes a change. The plain
  flip-flop's are read at Q. The price of the delay line is about 3 ns of setup at typical and
  5 ns at slow, which a 25 ns clock pays once per path.
- Energy is 6.0 to 6.7 times the plain flip-flop's, against the thesis's 1.75 times. The plain
  flip-flop's idle energy is its two clock inverters and four clocked gates. In sdffv_1 every
  stage of both Sync chains switches twice a cycle, whatever D does, and the stages are
  long-channel devices with a large gate capacitance. "Delay stages" above gives the energy of each
  arrangement tried. Fewer or narrower stages would break T_s3 ≥ 1.1 ns or Δ's margin at slow. The
  critical-charge sizing added 0.26 pJ a cycle at typical with D constant (PH1 and its clock
  inverters) and 0.96 pJ with D toggling, most of it the wider line.
- Table 4.3 of the thesis gives XTFF2's overhead in whole ISCAS '89 blocks (16 % on average).
  Our block figures come when sdffv_1 is drawn and placed in the OpenROAD block.

Sampling bench
--------------

``benches/sampling CELL`` runs ``python -m wardedrows.sampling``, the command bench ``sampling`` of signoff. It reads
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` and runs ngspice once per case, one thread and one
folder a run, with as many runs at once as the process may use cores. Outside signoff it runs on a
given netlist and corner (``--netlist``, ``--corner``).

- Every input has a 0.1 ns ramp and Q carries 10 fF. A case starts with CLK low, judges the edge at
  16 ns and reads Q at the next edge. The latches are read 12.4 ns after the edge, when all three are
  closed and none has reopened.
- A level is read as 0 or 1 only within 10 % of a rail. Anything in between is an error.
- The timing run has an earlier edge, so that Q has a known value before the judged one, and a
  largest time step of 10 ps. The other runs use 50 ps, which moved T_s2 by 2 ps.
- T_s2 and T_s3 are measured between the 50 % points of CLK, Sync1 and Sync2 on the rising edge, and
  Δ between ``mx`` and ``md``. ``delta_ns`` is the shorter of the two senses.
- T_xedcu is measured as follows. PH2 keeps the old value. Md leaves it 0.25 × T_s2 after T0 and
  returns 0.5 × T_s3 after T1, so LA holds the other value and LB decides. The figure is the time
  from LB's storage node to PH1's, the worse of both senses. The bench fails unless PH2, LA and LB
  end as planned.
- Setup and hold are found by four searches (each limit, each sense). They run side by side, with
  two runs a round each, until the bracket is 10 ps. The stated side of a bracket is the one beyond
  which every grid point agrees. Setup is judged at PH2 and hold at LB, and the worse sense is
  printed. ``delta_margin_ns`` is the negated hold: how far before the edge the last sample is taken.
- The T_xpulse pulses start every 0.2 ns, from a pulse width and 1.5 ns before the first sample to
  0.5 ns after the last sample, in both senses. The 2 × T_s2 pulses start 0.5, 0.25 and 0 T_s2 before
  the first sample.
- A missing net, a waveform that never crosses half of VDD, a failed run, a read outside the
  simulated time (doc/characterisation.rst) or a level between the rails stops the bench with an
  error naming the case, and no figure is printed.

``tests/test_sampling.py`` tests the code without ngspice:

- the stimulus;
- each search limit just past its edge, and a grid that changes twice;
- the rail share just past 10 %;
- a read just inside and just outside each end of a run;
- glitches, the decision delay and the stated setup and hold, each with unequal values in both
  orders;
- the energy of a constant 1 mA, against the hand figure of 82.5 pJ a cycle;
- bad records, a misspelled net and a missing netlist;
- the two Sync chains, traced back to CLK, which must share no net, and a copy of the circuit with a
  shared first stage, which the same trace finds.

One test runs the timing case on the schematic at typical. T_s2 and T_s3 must agree within 1 % with
a separate ngspice deck that measures the same edges with ``.meas``. Another runs the edge case with
its stop 0.1 ns before the next clock edge, and the reading of Q at that edge must fail.

The stage time of ``make sampling`` on two cores is in the stage table of
doc/characterisation.rst.

Design review rows
------------------

- Row 12: each Sync chain starts at the CLK pin and they share no stage. The structure test traces
  both chains back to CLK. The critical-charge strikes on every stage and the shared-stage fault
  are in doc/qcrit.rst.
- Row 14: hold is stated where LB first takes a change. The sampling bench finds that point at LB,
  and at both corners LB keeps its value at the stated hold and takes the change 30 % earlier.
- Row 19: setup and hold are held to the window cases of the sampling bench, with no case wrong at
  either corner on the schematic.

Cell router
===========

The router connects every signal net of a placed cell in Metal1, Via1 and Metal2, and gives every
port a Metal2 pin on one of the cell's pin columns. It is a grid router whose whole model is
propositional: z3 decides it in its finite-domain (SAT) solver, with one seed and a resource count
as the only limit. Every spacing it respects is computed from the rule table, and the polygons it
emits are measured again by our re-check before the cell is written.

The grid
--------

The grid has a Metal1 node at every pin column (x = 0.24 + k × 0.48 µm) and at the x of every
terminal, on every Metal1 track strictly inside the cell and on the two gate-contact rows
(y = 2.02 µm above the NMOS row and 4.30 µm below the PMOS row). Metal2 nodes sit on the pin
columns at the same rows. Elements join them:

.. list-table::
   :header-rows: 1

   * - element
     - shape
   * - Metal1 node
     - 0.21 × 0.21 µm square on the node
   * - horizontal or vertical Metal1 wire
     - 0.21 µm wide, between neighbouring nodes of a row or of an x
   * - Metal2 node
     - 0.20 × 0.20 µm square on the node
   * - vertical Metal2 wire
     - 0.20 µm wide, between neighbouring rows of a column
   * - horizontal Metal2 wire
     - 0.20 µm wide, between neighbouring columns, on the rows between the two gate-contact rows only
   * - via
     - Via1 0.19 µm square, Metal1 pad 0.29 × 0.21 µm (V1.c1 at both ends), Metal2 pad 0.20 × 0.30 µm

The Metal2 pad reaches 0.15 µm past the via, which is M2.c1 (0.05 µm) and also half of what two
vias one track apart need to meet M2.d (0.20 × 0.72 µm = 0.144 µm²). A diffusion strip's Metal1
bar and a gate's contact pad (0.26 × 0.21 µm) are drawn before routing, and the nodes that lie on
them belong to their net from the start. Rails, ring metal and supply strips are drawn too, and
no routed net may come near them.

Spacing
-------

Two elements whose shapes on one layer are closer than the spacing may not carry different nets.
The spacing is M1.b, M2.b or V1.b, and M1.e or M2.e next to a shape wider than the rule's width
condition (0.30 µm and 0.39 µm, which the deck applies although its messages print half). In our
cells only the rails and the ring metal are that wide. Two vias that close may not both be used,
whatever their nets. Two shapes of one net that are closer than the spacing without touching
leave a notch, so the model requires a third element of the net whose shape fills the whole gap
between them, unless the net's own fixed metal fills it. A net may only use elements inside its
terminals' extent grown by two sites, with the full cell height.

Connection
----------

A net is made one tree by path flows. For every terminal of the net after its first, and for the
pin of a port, there is a path variable on every wire and via that the net may use. A path leaves
the first terminal's metal once and enters the target's metal once. For a pin the target is any
one Metal2 node with a vertical Metal2 wire of the net, so the pin is a segment on its column.
Every other node, or terminal metal of the net, that it meets carries exactly two of its
wires. A path wire can only be used by its net. A closed loop of path wires can satisfy these
rules, but it holds no terminal and is dropped after solving. The constraints are local, so no
reachability levels and no cut rounds are needed for connection. A solution with a net in pieces
would be a fault in the model, and it stops the build.

Two more rules keep the metal drawable. A Metal1 node that is not a terminal must have two wires
or a wire and a via, so no Metal1 stub is left under M1.d. A Metal2 node must have a Metal2 wire.
The area of every piece (M1.d and M2.d) is checked on the solution. A piece that is too small gets
a clause that holds for every valid routing (if all its nodes are used, some element touching it
is used too) and z3 is called again, up to 400 calls.

Guidance
--------

Before z3 runs, a maze router with negotiated congestion routes every net on the same grid: each
net in turn, by shortest paths from its first terminal to the rest and to the nearest Metal2 node,
with a rising price on elements that another net uses or crowds, and a history price on elements
that stayed shared. It runs until no element is shared, up to 100 passes, and then adds the
elements that fill same-net gaps. Its elements go to z3 as assumptions. If z3 finds them unsat it
drops the assumptions in the unsat core and tries again, up to 20 times, and after that it searches
without assumptions. The assumptions only choose where z3 looks first. A sat answer is a model of
every constraint, and unsat is only reported when z3 proves it with no assumption left.

After solving, pieces that hold no terminal are dropped. Then each element in turn is dropped with
whatever hangs on it alone, where every rule of the model still holds and every terminal stays
connected.

Placement for routing
---------------------

CP-SAT's objective is the least width in sites, then the fewest diffusion breaks, then the most
nets that cross any site edge, then the summed span of all nets. The third and fourth terms are
computed from device centres in CP-SAT's own model and line up the NMOS and PMOS halves. A test
counts the crossings again from the gates that ``layout_cell`` draws.

Attempts
--------

When z3 proves an attempt unsat, the build takes the next one in a fixed order: the placement with
each combination of its rows mirrored, then up to two more placements of the least width and
breaks from CP-SAT (each the best on the rest of the objective and none a mirror of an earlier
one), and then the same list on one and two sites more, at most 40 attempts. Each attempt may
spend 100 000 000 of z3's resource count over all its calls. A spent count or an unknown answer
fails the build at once. ``build/reports/CELL.json`` lists every attempt with its result, z3's
conflicts, decisions and resource count, and gives the width above the least width
(``extra_sites``).

Tiles
-----

A cell whose record lists ``tiles`` is built as a row of tiles. A tile holds one or more NMOS groups
and one or more PMOS groups of the record and is placed, routed and drawn like a cell of its own,
with its own rails and rings. A group that is too long to route in one piece is split into several
groups, each with ``part_of`` and a ``reason``, and each in its own rings.

- A net with terminals in two or more tiles is a join. CP-SAT orders the tiles (one worker, seed 1,
  100 000 conflicts, OPTIMAL only) for the fewest joins over any boundary between neighbouring
  tiles, then the fewest in all. A ``floorplan`` in the record fixes the order instead.
- Tiles that hold diffusions of different copies of one bit are kept at least one tile apart,
  because two group margins side by side (1.56 µm) are less than the copy spacing (2.5 µm). The
  generator does not measure the spacing itself; the separation check does.
- Every join gets one Metal3 row (y = k × 0.42 µm, from 0.84 to 6.72 µm, the middle band first),
  from its leftmost to its rightmost tile. Two joins on one row keep a whole tile between them,
  because each may end at a pin next to its tile's edge. More joins at one tile than the 15 rows is
  a placement failure before any tile is routed, and the message names the tile and the nets.
- In each tile a join is a pin. Its vertical Metal2 must run through the join's row, with Metal2
  on above and below, so that the Via2 there has its endcap. The join itself is one straight Metal3
  line with a Via2 on each tile's pin, so no solver is needed to draw it, and the re-check measures
  it with the rest of the cell (M3 and V2 rules).
- In a tile, the fingers of a folded device share a poly strap in the gate-contact row and one
  gate contact, on the middle finger. The strap keeps Gat.d from every Activ of the row because
  the contact row keeps Cnt.e.
- Tiles are placed (blocks of fingers, each term of the objective solved in turn) and routed in a
  pool of processes, one tile a process, with as many processes as the build may use cores. Each
  tile's attempts are those of a cell, with 200 000 000 of z3's resource count each. The result
  does not depend on the number of processes.
- Placements and routing attempts, failed ones too, are kept in ``build/tiles/CELL/``. A placement
  is keyed on the tile's devices and groups, the settings, the template, the rule table and the
  placer's sources. A routing attempt is keyed on the tile's drawn Metal1, Via1 and Metal2, its
  terminals, pins and join rows, its width, the settings, the template, the rule table and the
  router's sources. A change that moves only Activ, poly or implants therefore reuses the routes,
  and ``tests/test_tiles.py`` shows that a second build routes no tile and that a changed router
  source routes every tile again.

The plan joined the tiles in the middle band, with a Metal1 or horizontal Metal2 track reserved
across every tile that a join crosses. A trial of that scheme on sdffv_1 found the PH2 tile unsat
at 12 to 15 sites: with two crossing joins on full-width band rows and four joins ending at its
edges, five nets needed horizontal runs through a band of four Metal1 rows, while every N-to-P
connection needed vertical Metal2 through the same band. Metal3 leaves the band to the tile's own
nets. The cost is Metal3 inside the cell, which the LEF lists as obstruction.

What made the difference
------------------------

The figures in this section were measured while the router was built, on intermediate states of
the code that are not kept in the repository, with seed 1 unless named.

- A first version enforced connection by cuts alone: a cut for every disconnected piece of a net,
  then also for every ring of nodes grown around it. oai21_1 ended at the 400-call limit with
  its nets still in pieces in about 370 of the 400 solutions.
- Path flows replaced the cuts. oai21_1, and2_1, buf_2, inv_4 and or2_1 then routed in 1 to 6 s,
  with 1 to 4 calls. maj3_1, placed for width and breaks alone, stayed undecided after a resource
  count of 1 000 000 000 (272 s). Its gate orders were A B A C B yn in the NMOS half under
  yn A B B A C in the PMOS half.
- The spread terms of the placement objective gave maj3_1 the same gate order in both halves, with
  4 nets over the busiest site edge, and it routed. z3's count was still a matter of luck: 62 000 000
  with seed 1 and 272 000 000 with seed 6, while six other seeds were not decided in about five
  minutes each. latch_1 took 74 000 000 to 480 000 000 over seeds 1 to 3 and margins of one and
  two sites. Other restart and branching settings of z3 moved single runs by up to a factor of 4
  in either direction and were left at the defaults.
- The maze route's assumptions made it steady: maj3_1 needs 1 conflict and latch_1 10, both with
  seeds 1 and 2.

Effort
------

``scripts/router_effort.py`` builds every library cell and every case of ``tests/cases`` in
parallel and prints the table below (``--unguided`` routes with z3 alone). Every cell routes on
its first attempt, at its least width.

The run was ``scripts/router_effort.py`` and ``scripts/router_effort.py --unguided`` at f798a31,
eight builds side by side on eight cores, so the wall times are longer than a build alone. Every
z3 figure is the sum over the cell's attempts.

.. list-table::
   :header-rows: 1

   * - cell
     - devices (fingers)
     - sites
     - CP-SAT branches, conflicts
     - z3 variables
     - z3 conflicts, decisions
     - resource count
     - wall time (s)
     - z3 alone: conflicts, resource count
   * - cells/inv_1
     - 2 (2)
     - 7
     - 0, 0
     - 3 016
     - 2, 1 727
     - 1 061 914
     - 1.0
     - 3, 1 066 033
   * - cells/nand2_1
     - 4 (4)
     - 9
     - 969, 2
     - 3 767
     - 5, 2 497
     - 1 374 267
     - 1.3
     - 84, 1 373 826
   * - cells/maj3_1
     - 12 (12)
     - 15
     - 24 404, 769
     - 16 400
     - 1, 7 225
     - 6 514 033
     - 10.9
     - 112 349, 65 521 632
   * - cases/and2_1
     - 6 (6)
     - 11
     - 3 320, 37
     - 6 595
     - 6, 4 192
     - 2 502 461
     - 2.5
     - 3 132, 3 229 532
   * - cases/aoi21_1
     - 6 (6)
     - 11
     - 4 978, 33
     - 6 706
     - 35, 7 622
     - 2 759 407
     - 2.7
     - 55, 2 756 004
   * - cases/buf_2
     - 4 (6)
     - 11
     - 2 102, 24
     - 6 501
     - 8, 5 072
     - 2 374 716
     - 2.7
     - 699, 2 934 376
   * - cases/inv_1
     - 2 (2)
     - 7
     - 0, 0
     - 3 016
     - 2, 1 727
     - 1 061 914
     - 1.0
     - 3, 1 066 033
   * - cases/inv_2
     - 2 (4)
     - 9
     - 195, 1
     - 5 852
     - 2, 3 350
     - 2 070 725
     - 1.8
     - 143, 2 617 827
   * - cases/inv_4
     - 2 (8)
     - 12
     - 449, 7
     - 14 081
     - 593, 16 091
     - 6 306 503
     - 4.8
     - 2 119, 6 484 302
   * - cases/latch_1
     - 12 (12)
     - 17
     - 11 671, 351
     - 20 358
     - 10, 9 387
     - 8 070 200
     - 18.8
     - unknown at 100 000 000
   * - cases/nand2_1
     - 4 (4)
     - 9
     - 969, 2
     - 3 767
     - 5, 2 497
     - 1 374 267
     - 1.2
     - 84, 1 373 826
   * - cases/nand2_1_scrambled
     - 4 (4)
     - 9
     - 969, 2
     - 5 058
     - 4, 3 893
     - 1 917 570
     - 1.4
     - 140, 2 395 675
   * - cases/nand3_1
     - 6 (6)
     - 11
     - 3 964, 25
     - 5 848
     - 9, 4 083
     - 2 221 775
     - 2.2
     - 420, 2 848 025
   * - cases/nor2_1
     - 4 (4)
     - 9
     - 968, 4
     - 5 583
     - 301, 4 157
     - 2 213 867
     - 1.6
     - 230, 2 204 944
   * - cases/nor3_1
     - 6 (6)
     - 10
     - 4 486, 24
     - 7 085
     - 1, 5 364
     - 2 770 111
     - 2.2
     - 84, 2 783 659
   * - cases/nor3_1_scrambled
     - 6 (6)
     - 10
     - 4 025, 37
     - 7 307
     - 1, 5 255
     - 2 821 716
     - 2.2
     - 1 598, 3 845 998
   * - cases/oai21_1
     - 6 (6)
     - 10
     - 4 067, 28
     - 7 655
     - 1, 4 781
     - 3 151 882
     - 2.6
     - 884, 4 269 506
   * - cases/or2_1
     - 6 (6)
     - 16
     - 1 699, 3
     - 8 448
     - 10, 8 552
     - 3 289 534
     - 3.9
     - 783, 4 107 068

With the maze route's assumptions, z3's work grows with the size of the model, not with search.
The resource count is 350 to 450 per model variable in every cell, from about 1 100 000 for inv_1
(2 devices, 3 016 variables) through 2 000 000 to 3 300 000 for the cells of four to six devices,
to 6 500 000 for maj3_1 and 8 100 000 for latch_1 (12 devices, 16 400 and 20 358 variables).
Conflicts stay under 40 in every cell but nor2_1 (301) and inv_4 (593), whose eight fingers give
its two nets many equal routes. z3 alone needs a few conflicts at two devices, hundreds to a few
thousand at four to eight fingers, 112 349 for maj3_1 and more than the limit for latch_1, so the
search, not the model, is what grows there.

Re-check
--------

The build writes, beside its claims, every Metal1, Via1 and Metal2 shape under its net. Our
re-check measures that the claimed shapes cover the drawing exactly, that the metal of two nets
keeps M1.b and M2.b (a touch or overlap, which a merged-layer check would hide, reads as zero or
less), that every via sits inside its own net's Metal1 and Metal2, M1.e and M2.e as the deck
measures them, and the area and enclosure rules on every merged piece.

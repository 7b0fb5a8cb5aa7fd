Row template
============

Every wardedrows cell sits in a row of our own site, ``WardedSite``, 0.48 µm wide and 18 Metal1
tracks (7.56 µm) high. The cells use only ``sg13_hv_nmos`` and ``sg13_hv_pmos``, so the whole cell
lies under ThickGateOx, and every device group sits inside a closed tap ring. The rows never abut
``sg13g2_stdcell`` rows, whose ``CoreSite`` is 0.48 × 3.78 µm in the kit's LEF.

The record is ``rules/template.yaml``. It holds only the choices made here. Every distance that
follows from a kit rule is derived by ``wardedrows/template.py`` from ``rules/sg13g2_hv.yaml``,
which ``scripts/import_rules.py`` writes from the kit's DRC deck (``make rules``).

Site, tracks, rails and pins
----------------------------

.. list-table::
   :header-rows: 1

   * - item
     - value
     - reason
   * - site width
     - 0.48 µm
     - one Metal2 column per site, as the kit's own site
   * - Metal1 tracks
     - horizontal, pitch 0.42 µm, at y = k × 0.42 µm
     - a 0.21 µm wire (V1.a + 2 × V1.c) and M1.b (0.18 µm) fit in one pitch
   * - Metal2 columns
     - vertical, pitch 0.48 µm, offset 0.24 µm
     - one column in the middle of every site, so the loader refuses any other pitch or offset
   * - row height
     - 18 tracks, 7.56 µm
     - the least whole number of tracks above the stack below
   * - VSS and VDD rails
     - Metal1, 0.48 µm wide, centred on y = 0 and y = 7.56 µm
     - shared by abutted rows, 0.24 µm inside each cell
   * - pins
     - Metal2, 0.20 µm wide, on the columns, pin purpose with a text label
     - M2.a
   * - devices
     - NMOS up to 0.8 µm, PMOS up to 1.6 µm wide, L = 0.45 µm (Gat.a3) and 0.40 µm (Gat.a4)
     - wider devices are folded, so the stack never grows

Tap rings and edges
-------------------

Every NMOS group lies inside a closed ptap1 ring tied to VSS, and every PMOS group inside a closed
ntap1 ring tied to VDD. A ring is 0.30 µm of Activ (Cnt.a + 2 × Cnt.c). Its contacts and Metal1
sit only on the rail side, where the metal merges with the rail, so signals cross the ring on
Metal1 between the contact groups. LVS sees both taps because the rings carry the supply nets.

- ThickGateOx covers the whole outline. The ptap ring keeps TGO.a (0.27 µm) from the cell edge.
- NWell runs from 3.16 µm to the top edge and across both side edges, so it merges with its
  neighbours. The ntap ring keeps NW.e1 (0.62 µm) from every well edge, the outline included.
- pSD encloses every P+ Activ by pSD.c (0.18 µm) in the well and by pSD.c1 (0.03 µm) on the
  ptap ring. It never crosses a cell edge.

Along the row, each diffusion row ends 0.34 µm past its last gate (Cnt.f + Cnt.a + Cnt.c). Gates
sit 0.38 µm apart across a contacted diffusion, 0.25 µm (Gat.b1) across a plain one and 0.89 µm
across a break. From the cell side to the outer diffusion end there is a margin of 0.78 µm for NMOS
(TGO.a + ring + Act.b) and 1.13 µm for PMOS (NW.e1 + ring + Act.b).

Devices of different widths may share a diffusion. NMOS devices grow up from the bottom of the row
and PMOS devices down from its top, so over a shared diffusion the narrower Activ lies inside the
wider one. The narrower gate's poly runs on past its own Activ towards its gate contact, beside the
wider Activ, so the wider device's Activ stops Gat.d (0.07 µm) short of the narrower gate where the
narrower Activ does not cover it. The narrower Activ spans the whole shared diffusion, and the
contacts sit inside it. A row of equal widths has no step.

- On a contacted diffusion the step leaves 0.31 µm of the wider source or drain, which keeps
  Act.c (0.23 µm) and Act.a.
- On a plain diffusion it would leave 0.18 µm, under Act.c. The placer therefore shares a diffusion
  without contact only between devices of equal width, and a two-terminal net between different
  widths takes the contacted pitch.
- A narrow gate between two wider devices leaves a notch of its length plus 2 × Gat.d (0.54 µm
  at least), against Act.b.

The template refuses a rule table under which the contacted pitch or the notch breaks these rules.

Copies of one bit keep 2.5 µm between their drains (``copies.spacing_um``, the specification's
copy spacing). The generator uses the value only to order the tiles of a tiled cell: two group
margins side by side are 1.56 µm, under the spacing, so tiles that hold different copies never
touch. The separation check measures the drawn distance.

Ring check
----------

``wardedrows/checks/rings.py`` measures the rings from the GDS, with the layers of the rule table.
The cell's CDL and record only name the devices and their groups. ``make rings`` runs it on every cell of the library, and ``make test`` runs it after the
cells are built. ``make rings`` first rebuilds each cell whose GDS is older than its CDL, its
record, a file of ``rules/`` or a module that the build imports (the rule ``build/gds/%.gds`` in
the Makefile), so it builds nothing when no source has changed. The check works in these steps:

- A ptap1 ring is Activ under pSD outside NWell, and an ntap1 ring is Activ outside pSD inside
  NWell. The kit's nSD layer is not drawn, so N+ is every Activ outside pSD. Each merged piece of
  tap Activ is a ring, and each hole in it is the ring's opening. A piece with no hole is an open
  ring.
- Devices are extracted with KLayout (gate over Activ under ThickGateOx, NMOS outside pSD and
  NWell, PMOS inside both), and any other gate is an error. The devices are matched to the
  cell's CDL with KLayout's netlist comparer, with parallel fingers combined, so that each finger
  carries the name of its CDL device and the group that the cell record gives it.
- A device belongs to the smallest opening that holds its whole gate, or else to an open ring
  whose extent holds it.
- The net of a ring is the one that its contacts reach through Metal1, Via1 and Metal2, named by
  the labels on those metals.

A ring fails when it is open, when it holds a device of the other kind or of more than one group,
when it has no contact or when its net is not the supply of its kind (VSS for ptap1 and VDD for
ntap1, from ``rules/template.yaml``). A group fails when one of its devices lies outside every
ring, when its devices lie in more than one ring, or when none of them is in the layout. Each
failure is printed on its own line, naming the cell and the ring or the group, and the command
exits with 1. A ring that holds exactly one group takes that group's name, and any other ring
is named by its tap kind and lower left corner. Rings are reported in the order of the groups in
the cell record, and then by position.

The report below was printed by ``make rings`` at 06a8b91.

.. code-block:: text

   cell   ring  tap    closed  opening_um     contacts  net  devices  result
   inv_1  n1    ptap1  yes     1.550 x 1.670  6         VSS  MN1      pass
   inv_1  p1    ntap1  yes     1.500 x 2.560  6         VDD  MP1      pass
   cell     ring  tap    closed  opening_um     contacts  net  devices  result
   nand2_1  n1    ptap1  yes     2.250 x 1.670  8         VSS  MN1 MN2  pass
   nand2_1  p1    ntap1  yes     2.280 x 2.560  8         VDD  MP1 MP2  pass
   cell    ring  tap    closed  opening_um     contacts  net  devices                  result
   maj3_1  n1    ptap1  yes     5.570 x 1.670  18        VSS  MN1 MN2 MN3 MN4 MN5 MN6  pass
   maj3_1  p1    ntap1  yes     5.270 x 2.560  17        VDD  MP1 MP2 MP3 MP4 MP5 MP6  pass
   rings: 0 failing groups or rings in 3 cells

The opening is the size of the hole inside the ring's Activ, and the contacts are those that
touch the ring's Activ.

The tests draw small layouts from ``tests/cases/rings/``, most of them edits of a hand-drawn
inverter whose rings each have an opening of 2.8 × 2.4 µm and seven contacts. They include a gap
of one 5 nm grid step, a ring that holds the devices of two groups, a ring tied to VDD, a device
with no ring, an NMOS in an ntap1 ring, two open rings in both drawing orders and both record
orders, nested rings, and a missing or garbled GDS.

As a sign-off bench (``rings`` in ``signoff/wardedrows.toml``), the check prints
``unclosed = N``, the number of groups that fail plus the failing rings that hold no group. It
reads the extracted netlist in ``$SIGNOFF_NETLIST`` and fails when a supply net of the rings is not
a net of that netlist. The bench names sdffv_1, so its row stays pending until that cell is drawn.
The fault ``ring_segment_removed`` (``tests/faults/ring_segment_removed.patch``) drops the top side
of the first ring drawn in each cell, and ``signoff run`` shows ``make rings`` failing on it with
"is open".

Vertical stack
--------------

``tests/test_template.py`` recomputes this stack from the rule table alone and checks that 18
tracks hold it and that 17 tracks do not (the template then fails to load). The same figures come
from ``Template.load()``.

.. list-table::
   :header-rows: 1

   * - from
     - to (µm)
     - rule
   * - cell bottom to ptap ring
     - 0.27
     - TGO.a
   * - ptap ring
     - 0.57
     - Cnt.a + 2 × Cnt.c
   * - to NMOS diffusion
     - 1.00
     - pSD.c1 + pSD.j1 (the ring's pSD to the NMOS gate)
   * - NMOS diffusion, 0.8 µm
     - 1.80
     - widest unfolded NMOS
   * - to the ptap ring above
     - 2.24
     - gate contact: Cnt.e + Cnt.a + Cnt.d + Gat.d
   * - ptap ring
     - 2.54
     -
   * - to NWell
     - 3.16
     - NW.f1
   * - to the ntap ring
     - 3.78
     - NW.e1
   * - ntap ring
     - 4.08
     -
   * - to PMOS diffusion
     - 4.52
     - gate contact, as above
   * - PMOS diffusion, 1.6 µm
     - 6.12
     - widest unfolded PMOS
   * - to the top ntap ring and the well edge
     - 7.47
     - pSD.i1 + pSD.d1 + ring + NW.e1

The stack is 7.47 µm against 7.56 µm for 18 tracks (7.14 µm for 17 tracks is short), which leaves
0.09 µm. The spare height is placed between the PMOS diffusion and the top ntap ring.

Cells
-----

``python -m wardedrows build CELL`` orders the devices with OR-Tools CP-SAT (one worker, seed 1, at
most 100 000 conflicts, anything but OPTIMAL fails), checks the width and breaks against a
brute-force enumeration for six devices or fewer, routes with z3 on a grid (``doc/router.rst``),
draws the GDS with klayout.db and measures the drawn polygons again against every rule the solvers
assumed and against the nets they claimed (``wardedrows/checks/recheck.py``). The figures below
are from ``make`` at f798a31, read from ``build/reports/CELL.json``.

.. list-table::
   :header-rows: 1

   * - cell
     - NMOS row
     - PMOS row
     - least width
     - drawn
     - area
     - nets over the busiest site edge
   * - inv_1
     - 2.69 µm
     - 3.34 µm
     - 7 sites
     - 7 sites, 3.36 µm
     - 25.40 µm²
     - 0
   * - nand2_1
     - 3.39 µm
     - 4.12 µm
     - 9 sites
     - 9 sites, 4.32 µm
     - 32.66 µm²
     - 2
   * - maj3_1
     - 6.71 µm
     - 7.11 µm
     - 15 sites
     - 15 sites, 7.20 µm
     - 54.43 µm²
     - 4

The least width is the longer row, margins included, rounded up to whole sites. The PMOS row sets
it in all three cells, because NW.e1 keeps the ntap ring 0.62 µm from the side edges. The brute
force tried 4 orderings for inv_1 and 64 for nand2_1 and found the same width. maj3_1 has twelve
devices, past the brute force's limit of six.

CP-SAT proved every placement OPTIMAL, and z3 routed every cell on its first attempt. The solver
effort at the same commit is in the effort table of doc/router.rst.

maj3_1 is the mirror majority gate, (A & B) | (C & (A | B)) in each half, followed by an inverter,
with all twelve devices in one group a half. Its record gives the reason for the mirror form.

Sign-off
--------

In ``.ci/run`` at 49eb10f, ``drc``, ``abutment``, ``lvs``, ``pex``, ``lef``, ``original`` and
``rebuilt`` passed for all three cells, and ``pex`` gave 1.95 fF of wiring capacitance for inv_1,
2.43 fF for nand2_1 and 7.83 fF for maj3_1. ``signoff/pending`` holds no row for these checks, so
``make test`` fails when one of them fails on a drawn cell. The stage times of ``make test`` are in
the stage table of doc/characterisation.rst.

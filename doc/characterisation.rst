Characterisation
================

The Liberty views are measured on the netlists that ``signoff extract`` writes
(``build/extracted/CELL.spice``), the same netlists that the sign-off simulates again. ``python -m
wardedrows characterise CELL ...`` runs ngspice in batch, one thread a run and one folder a run under
``build/characterise/CORNER/CELL/``, with as many runs at once as the machine has cores. It writes
``build/lib/wardedrows_typ_3p30V_25C.lib`` and ``build/lib/wardedrows_slow_3p00V_125C.lib``, reads each
back with liberty-parser before it is put in place, and ``make`` copies them to ``lib/``.
``python -m wardedrows verilog CELL ...`` then writes ``verilog/CELL.v`` from the typical Liberty.

Corners
-------

The corners are read from ``signoff/wardedrows.limits.toml``. Only the HV MOS models are loaded,
because the extracted netlists hold no other device. They are extracted with wire resistance
(``parasitics = "rc"`` in ``signoff/wardedrows.toml``), so each net is split into pieces joined by
resistors, and the pieces keep the net's name with a suffix after ``__``.

.. list-table::
   :header-rows: 1

   * - corner
     - models
     - VDD
     - temperature
   * - typ_3p30V_25C
     - ``cornerMOShv.lib mos_tt``
     - 3.30 V
     - 25 °C
   * - slow_3p00V_125C
     - ``cornerMOShv.lib mos_ss``
     - 3.00 V
     - 125 °C

Measurement
-----------

Every input is driven by a straight ramp from rail to rail. The table's input transition is its
20 % to 80 % time, so the whole ramp lasts the transition divided by 0.6. Delays run from 50 % of
the input to 50 % of the output, and transitions from 20 % to 80 % of VDD. The Liberty header
states all of this.

- One run covers one input, one state of the other inputs and one input transition. It applies a
  rising and then a falling ramp, each followed by 6 ns of settling, at each of the seven loads.
  The time step is at most the ramp over 40, between 1 and 5 ps.
- Every side state that lets the input switch the output is simulated. A table entry is the delay
  of the slowest side state, with that state's output transition, because the arcs carry no
  ``when``. Internal energy is the mean over the side states.
- Internal energy is the energy taken from VDD in the edge's window, less the leakage read just
  before each ramp, and, for a rising output, less the load's C × VDD². The energy of an input edge
  that leaves the output still (for example A of nand2_1 with B low) goes in the input pin's
  ``internal_power`` with its ``when``.
- Pin capacitance is the input charge of one edge over VDD, at the centre transition and load, the
  largest over all side states.
- Leakage is an operating point for every input state, each written with its ``when``.
- A waveform that never crosses a threshold, a read outside the simulated time, or an output that
  ends more than 2 % of VDD from its rail at the end of a window, stops the run with an error naming
  the cell, input, state and load.
- A waveform is read by time only between its first and last samples, give or take a tenth of the
  run's mean time step for the rounding of the written times. Interpolation would return the last
  sample for any later time, so a run that stops short would otherwise pass unnoticed. The
  characteriser and both sdffv_1 benches read through the same check (``wardedrows/measure.py``).

The table grid is the same for every cell. It spans the slews and loads of a 1× 3.3 V cell driving
from one gate to a long route.

.. list-table::
   :header-rows: 1

   * - index
     - values
   * - input transition (ns)
     - 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.56
   * - output load (pF)
     - 0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1

The Verilog models take the centre entry (0.32 ns, 10 fF) of each ``cell_rise`` and ``cell_fall``
table as the rise and fall delay of their ``specify`` paths. ``tests/test_views.py`` checks which
entry each delay is, and compares inv_1's centre delays at both corners with an independent deck
measured by ngspice's own ``.meas``, within 2 %.

Figures at the centre point
---------------------------

The entries below are the centre of every table (input transition 0.32 ns, load 10 fF) in the
committed ``lib/`` files. They were written by ``taskset -c 4,5 make all`` at 3475264, and
``signoff run signoff/wardedrows.toml`` at 3475264 rebuilt them equal (``rebuilt``) and passed
``arcs`` on them. ``scripts/liberty_figures.py`` prints them. Energy a cycle is the internal energy
of one rising and one falling output plus the load's C × VDD².

Against the files that ``make`` wrote at 396a92a without wire resistance, every delay and
transition at this point is 0.2 to 0.5 ps slower, the internal energy is at most 0.13 fJ lower,
and the pin capacitance is the same within 0.01 %.

.. list-table:: typ_3p30V_25C
   :header-rows: 1

   * - cell, arc
     - rise delay (ps)
     - fall delay (ps)
     - rise transition (ps)
     - fall transition (ps)
     - input capacitance (fF)
     - internal energy (fJ)
     - energy a cycle (fJ)
   * - inv_1, A to Y
     - 155
     - 120
     - 125
     - 121
     - 5.33
     - 76.6
     - 185.5
   * - nand2_1, A to Y
     - 148
     - 158
     - 127
     - 149
     - 4.84
     - 67.0
     - 175.9
   * - nand2_1, B to Y
     - 161
     - 136
     - 135
     - 141
     - 4.52
     - 80.7
     - 189.6
   * - maj3_1, A to Y
     - 250
     - 294
     - 89
     - 87
     - 10.02
     - 193.1
     - 302.0

.. list-table:: slow_3p00V_125C
   :header-rows: 1

   * - cell, arc
     - rise delay (ps)
     - fall delay (ps)
     - rise transition (ps)
     - fall transition (ps)
     - input capacitance (fF)
     - internal energy (fJ)
     - energy a cycle (fJ)
   * - inv_1, A to Y
     - 195
     - 170
     - 164
     - 145
     - 5.14
     - 42.7
     - 132.7
   * - nand2_1, A to Y
     - 190
     - 222
     - 163
     - 195
     - 4.65
     - 38.3
     - 128.3
   * - nand2_1, B to Y
     - 203
     - 201
     - 173
     - 189
     - 4.33
     - 47.6
     - 137.6
   * - maj3_1, A to Y
     - 360
     - 400
     - 136
     - 126
     - 9.64
     - 139.8
     - 229.8

Most of the internal energy at this point is crossover current. A 0.32 ns input edge keeps both
HV devices on for a large share of the swing at 3.3 V, and the internal energy of inv_1 falls to
33 fJ a cycle at a 40 ps edge and 1 fF. The slow corner draws less energy, because VDD is 3.0 V.

In ``signoff run`` at 3475264, ``arcs`` re-simulated one point of every delay and transition table
on its own RC extraction. Every delay was within 0.3 % of the slowest side state in ngspice, and
every transition within 0.8 % of the range over the side states. Pin capacitance was within 0.2 %
of the largest side state's, and the energy of every output arc within 3 %.

The energy of an input edge that leaves the output still is small, 0.4 to 10 fJ for a rise and a
fall, and it is the difference of two edges that each exchange 30 to 50 fJ of gate charge with
VDD. After such an edge the supply current decays over hundreds of nanoseconds at a few
nanoamperes, well above the cell's leakage, and our window ends 6 ns after the ramp. Those figures
therefore depend on the window. In the same run ``arcs`` accepted all of them, but it measured
2.05 fJ where our table gives 1.32 fJ for B of maj3_1 with A and C high at the typical corner, and
it measured 0.44 fJ where we give 0.54 fJ for B of nand2_1. On the netlist without wire
resistance, a window of 60 ns gave 2.03 fJ for the maj3_1 case.

Test block
----------

``block/tmr_counter.v`` holds the combinational part of the triplicated 4-bit counter until
sdffv_1 exists. Each of the three copies votes the three register values bit by bit with its own
maj3_1 voters and increments the result when ``enable`` is high. The registers are ports for now.
Yosys maps the RTL to the typical Liberty (``block/synth.tcl``), keeping the copies apart until
they are mapped. OpenROAD (``block/flow.tcl``) places the netlist on ``WardedSite`` rows with our
own tracks, 0.48 µm in x on the pin columns and 0.42 µm in y, builds the VDD and VSS grid on the
Metal1 rails with a ring in the margin, places the pins, places and routes on Metal2 to Metal5, and
extracts parasitics with the platform's rules. The site, the row height, the track pitches, the
Metal2 offset and the rail width come from ``rules/template.yaml`` through
``build/block/template.tcl``, which ``python -m wardedrows.blockgrid tcl`` writes before the flow
runs. ``python -m wardedrows.blockgrid check`` reads the rows and the Metal1 to Metal5 tracks of the
routed DEF back against the template, counting the grid from the core corner. The vertical tracks
start at 0.24 µm, and the horizontal ones at 0.42 µm because OpenROAD moves a track that would lie
on the die edge up by one pitch. ``block/stream.py`` streams the GDS with our cell
layouts, the pins on the pin purpose and the ThickGateOx and NWell bands of every row, and
``routed`` judges that GDS with the kit's DRC deck and LVS.

``block/timing.tcl`` times the routed netlist with its SPEF in OpenSTA at both corners against a
virtual clock of 25 ns, with no input or output delay, inputs driven by inv_1 and 5 fF on every
output. It fails on negative setup or hold slack, on a warning while reading, on an unannotated
net and on an unconstrained endpoint. The platform has one rules file, so the same typical RC
extraction serves both corners. ``tests/test_block_path.py`` simulates the worst setup path in
ngspice, with the extracted cells, the fan-out cells and each net's capacitance from the SPEF.

.. list-table:: the block in ``.ci/run`` at ab94d5b
   :header-rows: 1

   * - figure
     - value
   * - core
     - 71.52 × 83.16 µm, 11 rows
   * - die
     - 86.88 × 98.28 µm
   * - utilisation
     - 0.448
   * - instances
     - 81 (33 inv_1, 36 nand2_1, 12 maj3_1)
   * - routed wire length
     - 2546 µm
   * - detailed-route violations
     - 0
   * - worst setup slack, typical and slow
     - 23.58 ns and 22.83 ns
   * - worst hold slack, typical and slow
     - 0.328 ns and 0.500 ns
   * - worst path (count_a[0] to next_a[3]) in OpenSTA and ngspice, typical
     - 1.418 ns and 1.420 ns
   * - the same path, slow
     - 2.171 ns and 2.175 ns

The hold slack is the shortest path from an input to an output, since the virtual clock launches
and captures at the same edge. The path figures come from ``tests/test_block_path.py``
run on the block that ``make test`` built at 679c7d0, which ab94d5b changes only by adding that
test. Its STA arrival times equal the ones above to the last digit, and the test requires
agreement within 10 %. The power grid has no via stacks over the rows, because a stack's Metal2
pad would sit 0.08 µm from a cell's Metal2 pin, and the pins sit on the top and bottom edges only,
away from the ring's stacks. Both choices must be looked at again for a larger block.

CI stages and their two-core budget
-----------------------------------

``.ci/run`` installs the Debian packages and then runs ``make test``, whose stages run in the order
below, and it prints the wall time of each. CI must end within 60 minutes, and we budget that time
on a two-core machine in the lines below. Where several stages share a line, the line's minutes
stand in the row of its first stage and the others name it. The built tests have no line of their
own and are counted in the block's line.

The measured column is ``.ci/run`` on a clean clone of main at 6402fb3, held to two cores with
``taskset -c 0,1`` and an empty HOME, with the other six cores nearly idle. It took 1,484.5 s and
ended SIGNOFF OPEN. Sign-off runs its checks side by side on the two cores: its spec check (the
sampling, critical-charge and ring benches on the extracted sdffv_1) took 987.4 s of wall time
while arcs took 924.7 s and logic 412.1 s, and its faults took 26.0 s (``report.json``).

.. list-table::
   :header-rows: 1

   * - stage
     - what it runs
     - two-core line (minutes)
     - measured on two cores (s)
   * - install
     - ``.ci/run``: make, git and time from Debian, and python3-venv where python3 lacks venv
     - 4, install and set-up, with setup
     - 2.1
   * - setup
     - .venv from requirements.txt
     - in the install line
     - 23.1
   * - unit
     - pytest on the tests not marked built, one worker a core
     - 2, unit tests
     - 67.1
   * - cells
     - ``python -m wardedrows build`` on inv_1, nand2_1, maj3_1 and sdffv_1 (15 tiles)
     - 5, build cells and LEF
     - 63.9
   * - rings
     - the tap-ring check on the GDS of every built cell
     - in the signoff line
     - 0.6
   * - extract
     - ``signoff extract`` on the built cells, with wire resistance
     - 10, extract and characterise, with characterise
     - 2.9
   * - characterise
     - Liberty at both corners and the Verilog models of inv_1, nand2_1 and maj3_1
     - in the extract line
     - 285.4
   * - block
     - synthesis, place and route, stream-out and timing of the test block at both corners
     - 4, block and its timing, with built
     - 16.8
   * - built
     - pytest on the tests marked built (extracted netlists, Liberty and the routed block)
     - in the block line
     - 8.1
   * - signoff
     - ``signoff run signoff/wardedrows.toml``: drawn and model checks, the sdffv_1 benches on the
       extracted cell (sampling, qcrit, rings) and the faults
     - 25, sdffv_1 benches (14), drawn and model checks (5) and faults (6)
     - 1,013.9
   * - margin
     -
     - 10
     -
   * - total
     -
     - 60
     - 1,484.5

Both stages that were over their lines at 8c4d28a were reworked. The unit tests share one build
of each cell within a run and the recheck measures its space and enclosure rules within twice the
limit first, which also shortened the cells stage. The critical-charge runs take about 560 time
points instead of 1,030 (doc/qcrit.rst, Time step). The benches' share of the sign-off stage can no
longer be read off on its own, because arcs and logic run beside them, but the whole stage now
takes 16.9 minutes against the 25 minutes of its three lines.

Characterisation is 122 ngspice runs a corner: 63 with seven transients each, 56 with one, and
three of operating points for leakage.

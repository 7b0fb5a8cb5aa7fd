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
because the extracted netlists hold nothing else.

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
- A waveform that never crosses a threshold, or an output that ends more than 2 % of VDD from its
  rail at the end of a window, stops the run with an error naming the cell, input, state and load.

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

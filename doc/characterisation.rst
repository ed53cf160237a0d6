Characterisation
================

Every cell is characterised with ngspice on its extracted netlist and the kit's
device models, at the three corners of the specification. ``cleat char``
writes one Liberty file per corner (``build/liberty/cleat_dense_tt.lib`` and
its ss and ff twins), and ``cleat views`` writes the Verilog models from the
typical one. We take the kit's own table axes and thresholds, so a table of
ours can be read against the kit's sg13g2_stdcell entry by entry.

Corners and netlist
-------------------

The corners are read from the specification's limits
(``signoff/cleat.limits.toml``). Each one selects a section of the kit's
``cornerMOSlv.lib``.

.. list-table::
   :header-rows: 1
   :widths: 15 25 20 20

   * - corner
     - model section
     - VDD
     - temperature
   * - tt
     - ``mos_tt``
     - 1.20 V
     - 25 C
   * - ss
     - ``mos_ss``
     - 1.08 V
     - 125 C
   * - ff
     - ``mos_ff``
     - 1.32 V
     - −40 C

A cell's netlist is ``build/extracted/CELL.spice``, which
``signoff extract signoff/cleat.toml`` writes from the layout with Magic. It
holds the transistors with their diffusion areas and perimeters and the wiring
capacitance between nets, but no wire resistance. The port order comes from
its ``.subckt`` line. What the layout cannot tell us, which is each output's
function, the drive and the cell's role, is written in ``char/cells.toml``. A
tie cell gets its leakage only. The tap and the fillers (roles ``tap`` and
``fill``) get their area, dont_touch and dont_use but no runs.

Axes, thresholds and the input ramp
-----------------------------------

Tables are 7 x 7, input slew by output load. ``cleat char`` reads the axes of
the kit's template ``TIMING_DELAY_7x7ds1`` and the thresholds from the header of
the kit's typical Liberty, so none of them is typed in by hand.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - item
     - value
   * - input slew
     - 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074 ns
   * - output load
     - 0.001, then 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3 pF times the drive
   * - delay
     - input at 50% of VDD to output at 50% of VDD
   * - slew
     - output from 20% to 80% of VDD (80% to 20% when falling),
       slew_derate_from_library 1

The load axis scales with the drive except for its first point, which stays at
0.001 pF as in the kit's tables, so cleat_buf_4 runs from 0.001 pF through
0.0936 pF to 1.2 pF. ``min_capacitance`` is that first point. A drive-4 buffer
driving one cleat_inv_1 (about 3 fF) would otherwise break a ``min_capacitance``
of 4 fF in OpenSTA. At drive 1 our axes are exactly the kit's, and an entry of
cleat_inv_1 sits at the same point as the entry of sg13g2_inv_1.

The input is a straight ramp. A table slew spans 60% of the swing and the
derate is 1, so a slew of s is a ramp of s / 0.6 from 0 to 100% (0.29 ns for
the 0.174 ns column).

Runs
----

One ngspice run covers one arc (input pin, output and the state of the other
inputs) at one slew and one corner. It holds seven instances of the cell, one
per load, and each instance has its own VDD source and input source, so their
currents can be integrated apart. A cell's other outputs carry the second point
of the load axis. The input rises at 0.1 ns and falls one
window later, and the run ends a window after that. A window is three ramps
plus 8 ns, or plus the cell's ``hold_ns`` in ``char/cells.toml`` where a slow
cell needs longer (16 ns for ``cleat_clkfilt_2``, see doc/clkfilt.rst, Heavy
loads). The output must be within 1% of VDD of its rail 10 ps before its
window closes, or ``cleat char`` stops with the cell, arc, slew and load that
did not settle.

The transient uses ``.option reltol=1e-4`` and a largest step of 5 ps. We cap
the step because ngspice's own step control lets a long step through on a slow
ramp into a small load, which makes the delay read long.

Every run has its own folder under ``build/char/CORNER/CELL/`` with
``deck.sp``, ``ngspice.log`` and a copy of the kit's ``.spiceinit`` that adds
``set num_threads=1``. The runs go to a pool of workers (``--jobs``, by default
one per core), each ngspice with one thread, because ngspice otherwise starts
its own threads and parallel runs then slow each other down badly (Design
review, First review, R10). ngspice needs ``PDK=ihp-sg13g2`` and ``PDK_ROOT``
for the ``osdi`` lines of the ``.spiceinit``, and without them it prints errors
but still exits 0. ``cleat char`` therefore fails a run on an error line in the
log or a missing measurement as well as on a non-zero exit, and writes no
Liberty when any run failed. The folder is emptied at the start of each
``cleat char``, so it holds the last set of runs only. After ``make liberty``
it holds 99 table and leakage runs for the nine cells, 33 per corner, and the
SET filter's 37 to 40 glitch runs per corner (below).

What is measured
----------------

Delay and slew
~~~~~~~~~~~~~~

Each instance measures the delay and slew of both edges with ``.meas``
at the thresholds above. An output that rises goes to ``cell_rise`` and
``rise_transition``, one that falls to ``cell_fall`` and ``fall_transition``.
For a cell with several inputs, every state of the other inputs under which
the output follows the pin is run, and each table keeps the worst entry over
those states. The timing sense comes from the function.

Internal energy
~~~~~~~~~~~~~~~

The energy of an edge is taken over its window, from the start of the edge to
the start of the next one::

   E = VDD x (charge from the VDD source over the window)
       − (VDD's own leakage in the state that the edge leaves behind) x window
       − C_load x VDD²   (only where the output rises)

It goes to ``rise_power`` or ``fall_power`` by the output's edge, in pJ. In a
cell with several outputs an input edge is booked once, on the first output
that the pin drives, and the CV² of another output's load is taken off where
that output rises. Power tools add up the internal energy of every output, so
booking it on each would count the edge twice. The
load's CV² is removed because VDD delivers it whenever the output rises, half
stored in the load and half lost in the PMOS, and power tools count it as the
net's switching power. The cell's own capacitance stays in.

Note that ``fall_power`` of cleat_inv_1 is slightly negative at short and
medium slews (−0.00032 pJ at 0.174 ns and 0.039 pF in the tt Liberty made by
``make liberty``). A rising input couples charge through the PMOS gate into
VDD, which is the usual cause of such entries, but we have not separated it in
a run. The energy of one full cycle is the sum of the rise and fall entries,
and signoff's ``arcs`` check compares that sum with its own simulation.

Pin capacitance
~~~~~~~~~~~~~~~

The charge that the input source delivers over an edge's window, divided by
VDD, is the pin's capacitance for that edge. ``rise_capacitance`` is its mean
over every grid point (and every state of the other inputs) for rising input
edges, and ``rise_capacitance_range`` gives the least and greatest. The falling
edges give ``fall_capacitance`` the same way, and ``capacitance`` is the mean
of the two. The charge includes what the input pushes through its coupling to
the output, so it moves a little over the grid. For A of cleat_inv_1 in the tt
Liberty made by ``make liberty``, ``rise_capacitance`` is 2.956 fF with a range
of 2.910 to 2.962 fF.

Leakage
~~~~~~~

Leakage has one run per cell and corner, an operating point with one
instance per input state. Every source at VDD counts, the supply and each high
input, so a high input's gate current is included. Each state gets a
``leakage_power`` with its ``when``, and ``cell_leakage_power`` is the worst
state. In the tt Liberty made by ``make liberty``, cleat_inv_1 leaks 75.36 pW
with A high and 36.04 pW with A low, so its ``cell_leakage_power`` is
75.36 pW.

Pulse width of the SET filter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``cleat_clkfilt_2`` copies CLK to X, so a timing tool sees a buffer. Three
keys in ``char/cells.toml`` say otherwise: ``dont_use`` and ``dont_touch``
write those attributes into the cell's Liberty, and ``pulse_pin = "CLK"``
makes ``cleat char`` run the glitch search (doc/glitch.rst) on the extracted
cell at each corner. Each polarity's shortest full-swing pulse becomes that
corner's ``min_pulse_width_high`` or ``min_pulse_width_low`` on CLK, in ns. The
Liberty writer stops when a cell with a ``pulse_pin`` has no such figures, so
they are never typed in or left out.

The searches run beside the table runs and share their workers. Every run
takes a slot of one gate, and the gate serves the search's runs first,
because each of its runs waits on the one before while the table runs are
independent and can fill the cores in any order. Each search leaves its runs
and its printed figures (``figures.txt``) in
``build/char/CORNER/cleat_clkfilt_2/glitch/``, and ``cleat char`` prints the
window and both widths of each corner.

Verilog models
--------------

``cleat views`` reads the typical Liberty and writes one ``CELL.v`` per cell,
with an ``assign`` from each output's function and a ``specify`` path per arc.
The path delay is the ``cell_rise`` and ``cell_fall`` entry at the second slew
and the second load (0.0966 ns into 0.0234 pF times the drive), which stands
for a short wire and a few gates. It is written in ns with three decimals, so
cleat_inv_1 gets ``(A => Y) = (0.121, 0.103)`` from the tt Liberty made by
``make liberty``.

Running it
----------

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - command
     - what it does
   * - ``make extracted``
     - ``signoff extract signoff/cleat.toml``, the netlists in
       ``build/extracted/``
   * - ``make liberty``
     - ``cleat char -o build/liberty``, the runs in ``build/char/`` and one
       Liberty per corner in ``build/liberty/``
   * - ``make verilog``
     - ``cleat views build/liberty/cleat_dense_tt.lib -o build/verilog``
   * - ``make views``
     - everything ``make`` builds, then copies the fresh views into the
       committed ``liberty/``, ``verilog/``, ``lef/`` and ``netlists/``, which
       signoff's ``rebuilt`` check compares with ``build/``

``make liberty`` does not extract again. After a change to a layout or a
schematic, run ``make extracted`` first, or plain ``make``, which runs the
steps in order.

Worked comparison
-----------------

One grid point of cleat_inv_1 at tt, input slew 0.174 ns into 0.039 pF (the
third entry of both axes), is compared three ways.

* The Liberty entry is from ``build/liberty/cleat_dense_tt.lib``, made by
  ``make liberty`` (``cleat char -o build/liberty``). The run behind it is
  instance 2 of ``build/char/tt/cleat_inv_1/A_Y_side0_slew2/deck.sp``.
* The direct run is ``tests/cases/inv_1_direct_tt.sp``, a single-instance deck
  written by hand rather than by ``cleat char``. It runs with
  ``build/venv/cleat/bin/pytest -q tests/test_direct_run.py``, which fills in
  the path of ``build/extracted/cleat_inv_1.spice`` and runs
  ``ngspice -b deck.sp`` in a temporary folder with ``PDK=ihp-sg13g2`` and a
  ``.spiceinit`` copy that adds ``set num_threads=1``. It differs from the
  ``cleat char`` deck in its largest step (1 ps), its tolerances (ngspice's
  defaults) and its window (2 ns per edge).
* The kit's entry is sg13g2_inv_1 in the kit's
  ``sg13g2_stdcell_typ_1p20V_25C.lib``, read at the same point. No run of ours
  made it.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 16 14 20

   * - figure (ps)
     - Liberty
     - direct run
     - direct − Liberty
     - kit
     - Liberty against kit
   * - cell_rise
     - 200.65
     - 200.65
     - +0.00
     - 211.24
     - −5.0%
   * - cell_fall
     - 172.35
     - 172.37
     - +0.01
     - 196.17
     - −12.1%
   * - rise_transition
     - 177.61
     - 177.55
     - −0.05
     - 182.74
     - −2.8%
   * - fall_transition
     - 126.42
     - 126.36
     - −0.06
     - 149.67
     - −15.5%

The direct run agrees with the Liberty within 0.06 ps. The test allows 3% or
2 ps, whichever is larger, and at this point rise and fall differ by 28.3 ps
in delay and 51.2 ps in slew, well beyond that, so a swapped rise and fall or a
factor of 2 fails it. The test checks that separation too.

At this point our delays are 5% (rising output) and 12% (falling output)
shorter than the kit's, and our slews 3% and 16% shorter. The difference is
not explained here. The kit's Liberty does not say which netlist, input
waveform or simulator made it, and the kit's netlist of sg13g2_inv_1 has a
1.12 um PMOS where ours has 1.04 um.

Not compared
~~~~~~~~~~~~

Only the four figures above, at this one point, were checked by the direct
run. The other 48 grid points, the ss and ff corners, internal energy, pin
capacitance, leakage and the other cells were not compared with a run of our
own or with the kit. The direct run uses the same extracted netlist and models
as ``cleat char``, so it checks the decks, measurements and tables but not the
extraction.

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

The cells are checked for function at every crossing of the corners' supply
(1.08 to 1.32 V) and temperature (−40 to 125 C) with tt, ss and ff
transistors (``tests/test_crossings.py``).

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

Tables run over input slew by output load. ``cleat char`` reads the
thresholds from the header of the kit's typical Liberty and the axes of the
kit's template ``TIMING_DELAY_7x7ds1``, so none of them is typed in by hand.
Each axis is an index file that repeats the kit's seven points and may add
points of its own, ``char/slew_index.toml`` for the slew (The slew index,
below) and ``char/load_index.toml`` for the load (The load index). Today the
slew index holds the kit's seven points alone and the load index adds one, so
tables are 7 x 8.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - item
     - value
   * - input slew
     - 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074 ns
   * - output load
     - 0.001, then 0.012, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3 pF times
       the drive
   * - delay
     - input at 50% of VDD to output at 50% of VDD
   * - slew
     - output from 20% to 80% of VDD (80% to 20% when falling),
       slew_derate_from_library 1

The load axis scales with the drive except for its first point, which stays at
0.001 pF as in the kit's tables, so cleat_buf_4 runs from 0.001 pF through
0.048 pF to 1.2 pF. ``min_capacitance`` is that first point. A drive-4 buffer
driving one cleat_inv_1 (about 3 fF) would otherwise break a ``min_capacitance``
of 4 fF in OpenSTA. At drive 1 the kit's points are all on our axes, so every
entry of sg13g2_inv_1 has an entry of cleat_inv_1 at the same point.

The input is a straight ramp. A table slew spans 60% of the swing and the
derate is 1, so a slew of s is a ramp of s / 0.6 from 0 to 100% (0.29 ns for
the 0.174 ns column).

Runs
----

One ngspice run covers one arc (input pin, output and the state of the other
inputs) at one slew, one corner and a group of loads, with one instance of the
cell for each load. Each instance has its own VDD source and input source, so
their currents can be integrated apart. A cell's other outputs carry the second
point of the load axis. The input moves at 0.1 ns so that the output falls, and
moves back one window later so that it rises, and the run ends a window after
that (plus 10 ps, so that the closing level lies inside the run). The output
starts at the operating point of the high state, so the falling edge never
meets charge left over from an earlier edge.

A window is the input ramp plus a settling allowance. The first run of a group
allows 1 ns plus 20 ns for each pF of load per unit of drive (7 ns into the
last point of any axis, 0.3 pF a unit of drive). This comes from the earlier
runs, which had fixed windows of three ramps plus 8 ns (16 ns for the filter).
Measured from the end of the ramp to within 1% of the rail, their outputs
settled in at most 5.2 ns on that last point at ss, and in 0.2 ns on the
lightest one. The output must be within 1% of VDD of its rail 10 ps before
each window closes. The loads of a group that miss go again together in a new
run with the allowance doubled, up to four runs (eight times the first
allowance), and ``cleat char`` then stops with the cell, arc, slew and load
that did not settle. The limit is a count, so the run time stays bounded
whatever the machine's load. The filter is the cell that needs the second
window. Its delay stage adds about 2 ns at ss whatever the load
(doc/clkfilt.rst, Heavy loads), so most of its ss runs settle only in their
second window. The old ``hold_ns`` key of
``char/cells.toml`` is refused, because no cell needs a window of its own any
more.

Loads whose first windows lie within a factor of 1.5 share a run, because
every ngspice run costs about 0.2 s to start, which is more than a short window
of cleat_inv_1 costs to simulate. At the fastest slew the eight loads fall into
four runs, at the slowest into two. For its leakage term each table entry
uses the window of the run that it came from.

The transient uses ``.option reltol=1e-4`` and a largest step of 5 ps. We cap
the step because ngspice's own step control lets a long step through on a slow
ramp into a small load, which makes the delay read long.

Every run has its own folder under ``build/char/CORNER/CELL/``, named by pin,
output, side state, slew and loads (``A_Y_side0_slew2_load3-4``, with
``_try2`` and so on for a longer window), with ``deck.sp``, ``ngspice.log`` and
a copy of the kit's ``.spiceinit`` that adds ``set num_threads=1``. The runs go
to a pool of workers (``--jobs``, by default one per core), longest window
first, each ngspice with one thread, because ngspice otherwise starts
its own threads and parallel runs then slow each other down badly (Design
review, First review, R10). ngspice needs ``PDK=ihp-sg13g2`` and ``PDK_ROOT``
for the ``osdi`` lines of the ``.spiceinit``, and without them it prints errors
but still exits 0. ``cleat char`` therefore fails a run on an error line in the
log or a missing measurement as well as on a non-zero exit, and writes no
Liberty when any run failed. The folder is emptied at the start of each
``cleat char``, so it holds the last set of runs only. For the thirteen cells
of commit bc40f63, ``cleat char --jobs 2`` under ``taskset -c 0,1`` made 754
ngspice runs: 23 or 24 table runs for each logic cell and corner, 21 more for
filter loads at ss that needed a second window, 27 leakage runs, 32 sweep runs
and the SET filter's 119 glitch runs (below). It took 1265 ngspice-seconds
and 634 s. ``cleat char`` prints the number of runs, how many groups of loads
needed a longer window, and the ngspice-seconds. The change from fixed windows
was measured on the netlists of commit 84cbed2 with the kit's seven loads,
both runs with ``--jobs 3`` on an eight-core machine whose load average,
theirs included, stayed between 4 and 7. The fixed windows took 1858
ngspice-seconds and 641 s, 576 of those seconds in the filter's tables, and
the windows that follow the load took 1139 ngspice-seconds and 384 s, 248 in
the filter's tables, the sweep's 37 s included.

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
       − C_load x VDD x (V_end − V_start)   (only where the output rises)

where V_start and V_end are the output's levels when the rising window opens
and closes. Once the output has settled this is the load's C_load x VDD², but a
window may close while the output is still up to 1% short of its rail, and
into the heaviest load that 1% of C_load x VDD² is as large as the cell's whole
internal energy (0.014 pJ into 1.2 pF at ss, where cleat_buf_4's
``rise_power`` is 0.011 to 0.014 pJ). Counting the load's charge from the
output's own levels leaves that shortfall out of both terms. The falling edge
needs no such term, because it comes first and starts from the operating
point. The fixed windows had the same fault on a smaller scale. Their 8 ns left
cleat_buf_2's output 1.1 mV short of VDD into 0.6 pF at ss, which made its
``rise_power`` there 0.00459 pJ where the levels give 0.00531 pJ.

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
cell at each corner. The shortest full-swing pulse grows with X's load, because
the keeper is driven from X, so the search looks for it again with X's
``max_capacitance`` added to its four loads as a capacitor. Each polarity's
wider pulse of the two becomes that corner's ``min_pulse_width_high`` or
``min_pulse_width_low`` on CLK, in ns. The
``max_capacitance = 0.0468`` key in ``char/cells.toml`` sets X's
``max_capacitance`` to the third point of its axis instead of the last
(0.6 pF), so the stated ``min_pulse_width`` holds for loads on X up to
0.0468 pF: the search's last run carries that capacitor on top of the four
loads' 11 fF or so, and tests/test_clkfilt_loads.py passes 1.05 times the figure
at each corner with 0, 1/3, 2/3 and all of it added. The Liberty writer stops
when a cell with a ``pulse_pin`` has no such figures, so they are never typed
in or left out.

The searches run beside the table runs and share their workers. Every run
takes a slot of one gate, and the gate serves the search's runs first,
because each of its runs waits on the one before while the table runs are
independent and can fill the cores in any order. Each search leaves its runs
and its printed figures (``figures.txt``) in
``build/char/CORNER/cleat_clkfilt_2/glitch/``, the loaded one in ``load_1/``,
and ``cleat char`` prints the window and both widths of each corner.

The slew index
--------------

Every table of every cell, at every corner, runs over one slew index, held in
``char/slew_index.toml``. Its ``kit`` list repeats the seven slews of the kit's
``TIMING_DELAY_7x7ds1``, and ``cleat char`` stops if they differ from the kit's
Liberty. Each ``[[added]]`` entry adds a ``slew`` in ns and holds, in
``asked_by``, the report line of the sweep point that asked for it. The
templates are named by the index's length, ``delay_7x7_x4`` today and
``delay_9x7_x4`` with two added points, and ``max_transition`` stays the last
point. The Verilog models take the second slew point, so a point added below
0.0966 ns would move their delays.

A timing tool reads most slews between two points of the index, and the
kit's points roughly double from one to the next, so every ``cleat char``
checks the interpolation where it is likely to be worst. This slew sweep runs
at ss on the widest inverter and the widest buffer of the library. These are
the logic cells of one input and one output that are not ``dont_use``, whose
function is that of an inverter (or a buffer), with the greatest drive (every
one of them at a tie). Today they are cleat_inv_8 and cleat_buf_4. The filter
copies its input as well, but it is ``dont_use``.

For each interval of the index the sweep runs ngspice at the interval's
midpoint, with the same decks as the tables, at three loads of the cell's own
axis: the second, the middle and the last point. At a load of the axis a
timing tool interpolates along slew alone, which is the question the index
answers. The first point stays at 1 fF at every drive, below the input of
any cell of ours, so it is not swept. Each delay and slew of both output edges
is compared with the table's linear interpolation between the two neighbouring
slew points at the same load, which is how OpenSTA reads a table. A point
passes within 5% of the ngspice value or 2 ps, whichever is looser.

``cleat char`` prints one line for each cell and output edge with its worst
point (the one nearest its limit), and writes every point to
``slew_sweep.txt`` beside the Liberty, with the table value, the ngspice value
and the error. When a point lies outside, ``cleat char`` exits with an error
that names the report and writes no Liberty. A cell that cannot be found, a
run that fails and a measurement that cannot be read fail it as well. To
add points, put the midpoint of each failing interval into
``char/slew_index.toml`` as an ``[[added]]`` entry with the report's line as
``asked_by`` and run ``cleat char`` again. Every table gets the new rows, at
every corner. The sweep then judges the new, shorter intervals.
``tests/test_slew_sweep.py`` runs the sweep of the widest inverter on its own
(22 s under ``taskset -c 0,1`` on this machine) and fails when its netlist is
missing.

With the kit's seven points every swept point passes, so the index adds none.
The table below comes from ``make liberty`` on 8 workers, run on the sources
of commit bc40f63, which brought the load index's point. It judged 144 points, and the
worst, 8.2 ps (1.73%), used about a third of what it was allowed. The table
gives the worst point of each cell, edge and load, in ps, and
``slew_sweep.txt`` holds all of them. An earlier run on the netlists of commit
84cbed2, before the load index gained its point, gave a worst point of
11.6 ps (1.75%) on the same cells.

.. list-table::
   :header-rows: 1
   :widths: 14 8 10 11 18 10 10 19

   * - cell
     - edge
     - load (pF)
     - midpoint (ns)
     - figure
     - table
     - ngspice
     - error
   * - cleat_inv_8
     - rise
     - 0.096
     - 1.885
     - cell_rise
     - 464.8
     - 473.0
     - −8.2 (−1.73%)
   * - cleat_inv_8
     - rise
     - 0.5184
     - 1.885
     - cell_rise
     - 1061.9
     - 1079.8
     - −17.9 (−1.66%)
   * - cleat_inv_8
     - rise
     - 2.4
     - 1.885
     - rise_transition
     - 2036.5
     - 2015.1
     - +21.4 (+1.06%)
   * - cleat_inv_8
     - fall
     - 0.096
     - 1.885
     - cell_fall
     - 450.8
     - 458.6
     - −7.8 (−1.70%)
   * - cleat_inv_8
     - fall
     - 0.5184
     - 0.9519
     - fall_transition
     - 436.9
     - 429.7
     - +7.2 (+1.69%)
   * - cleat_inv_8
     - fall
     - 2.4
     - 1.885
     - fall_transition
     - 1541.7
     - 1521.2
     - +20.5 (+1.35%)
   * - cleat_buf_4
     - rise
     - 0.048
     - 1.885
     - cell_rise
     - 600.0
     - 609.3
     - −9.3 (−1.53%)
   * - cleat_buf_4
     - rise
     - 0.2592
     - 1.885
     - cell_rise
     - 850.4
     - 858.6
     - −8.2 (−0.96%)
   * - cleat_buf_4
     - rise
     - 1.2
     - 1.885
     - cell_rise
     - 1935.3
     - 1943.3
     - −8.0 (−0.41%)
   * - cleat_buf_4
     - fall
     - 0.048
     - 1.885
     - cell_fall
     - 605.7
     - 615.1
     - −9.4 (−1.53%)
   * - cleat_buf_4
     - fall
     - 0.2592
     - 1.885
     - cell_fall
     - 818.6
     - 827.5
     - −8.9 (−1.07%)
   * - cleat_buf_4
     - fall
     - 1.2
     - 1.885
     - cell_fall
     - 1676.1
     - 1685.0
     - −8.9 (−0.53%)

One figure was checked by hand, on the earlier run. For cleat_inv_8's
``cell_fall`` at 0.5184 pF and 1.8852 ns, the ss Liberty of that run holds 0.805749 ns at 1.263 ns and
1.16965 ns at 2.5074 ns, whose mean is the table value of 0.98770 ns. A deck
written by hand (one instance, A rising from 0 to 1.08 V over 3.142 ns,
ngspice's default tolerances and a largest step of 1 ps, 50% to 50%) gave
1.003859 ns against the sweep's 1.003854 ns, and a falling slew of
0.661614 ns against 0.661628 ns. The rising delay at the same point reads
1.0619 ns from the table, 74 ps away, so a swapped edge or a factor of two
would have shown.

Two things were seen outside the sweep, in runs of our own that are not part
of ``cleat char``, on the earlier run. A sweep over all seven loads of
cleat_inv_1, cleat_inv_8 and cleat_buf_4 failed only at the first load, in the
first interval (0.0576 ns): cleat_inv_8's delays there read 2.7 ps (7.9%) and
2.4 ps (7.4%) short, cleat_inv_1's 2.2 ps and 2.3 ps, and cleat_inv_1's rising
slew 2.1 ps long. Between the first two loads, which no slew point can help,
the error is much larger. At the load halfway between 1 fF and the second
point and input slews of 0.9519 and 1.8852 ns at ss, the tables read 14 to 18%
under ngspice for cleat_inv_8 and 11 to 14% for cleat_inv_1, in delay and slew
alike. That is the size and the sign of the kit inverters' failures between
grid points (cleat-deck architecture, Characterisation and views), so those
are most likely misses of the load axis rather than of the slew axis, and the
sweep as specified cannot see them. The load index below takes up the second
of these in part.

The load index
--------------

``char/load_index.toml`` holds the load axis at drive 1 in the same form as
the slew index: the kit's seven points in ``kit`` and each added point, in pF,
with the result that asked for it in ``asked_by``. Every point but the first
scales with the drive. It adds 0.012 pF, about four cleat_inv_1 inputs, which
puts a point next to the load of a fanout of four at every drive.
``tests/test_ladder.py::test_fo4_lookup_against_ngspice`` asked for it. With
the kit's points alone the tt table read cleat_inv_8's delay into four of its
own inputs (90 fF at 96.6 ps) 12.8% (rising) and 14.7% (falling) under a
direct ngspice run, and cleat_inv_1's 7.8% and 9.8%, because the delay bends
most at small loads and the kit's first interval runs from 1 fF to 0.0234 pF
times the drive. With the added point the test passes within 5% on both edges
(tests/test_ladder.py, in every ``make check``). The point costs no runs of its
own, because small loads share a run (Runs, above).

The first interval is still too wide at slow input slews.
``tests/test_ladder.py::test_first_load_interval_at_a_slow_slew`` reads
cleat_inv_8 at ss, 1.885 ns and 48.5 fF, halfway between 1 fF and 0.096 pF,
and the table is 13.6% (rising) and 13.4% (falling) under ngspice. It is
listed as ``miss:first_load_interval`` in ``signoff/pending``. Points at a
few fF per unit of drive would close it; they are left for the comparison
with the kit, whose tables share the fault.

Verilog models
--------------

``cleat views`` reads the typical Liberty and writes one ``CELL.v`` per cell,
with an ``assign`` from each output's function and a ``specify`` path per arc.
The path delay is the ``cell_rise`` and ``cell_fall`` entry at the second slew
and the second load (0.0966 ns into 0.012 pF times the drive), which stands
for about four inputs of the cell's own drive. It is written in ns with three
decimals, so cleat_inv_1 gets ``(A => Y) = (0.087, 0.077)`` from the tt
Liberty made by ``make liberty``.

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
     - ``cleat char -o build/liberty``, the runs in ``build/char/``, one
       Liberty per corner and the slew sweep's ``slew_sweep.txt`` in
       ``build/liberty/``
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
third slew and the fourth load), is compared three ways.

* The Liberty entry is from ``build/liberty/cleat_dense_tt.lib``, made by
  ``make liberty`` (``cleat char -o build/liberty``). The run behind it is
  instance 3 of ``build/char/tt/cleat_inv_1/A_Y_side0_slew2_load3-4/deck.sp``.
  The run above gave the same four entries to 0.01 ps.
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
run. The other 55 grid points, the ss and ff corners, internal energy, pin
capacitance, leakage and the other cells were not compared with a run of our
own or with the kit. The direct run uses the same extracted netlist and models
as ``cleat char``, so it checks the decks, measurements and tables but not the
extraction.

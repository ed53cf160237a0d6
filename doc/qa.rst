QA rules
========

The kit's DRC, signoff's checks and our library deck judge one cell at a time.
A library is also a set of views that a flow reads side by side: every cell
needs a GDS, a LEF macro, a Liberty cell at each corner and a Verilog model,
every macro must be whole sites of one site, every signal pin must take a via
from the router's tracks, every cell must put its rails and its NWell where
its neighbours do, and a family of drives must get stronger as the drive
grows. ``cleat qa`` checks those. It runs ``decks/qa.drc`` on the GDS for the
rails and wells, and ``cleat/qa.py`` on the LEF, Liberty and Verilog.

Six of the seven rules are generic. They need no template, so they run on any
library on the kit's grid, the kit's own ``sg13g2_stdcell`` included. The
seventh, ``template.match``, compares our views with ``tmpl/dense.toml``.

Running it
----------

On our library, with the views just built::

   cleat qa build/lib.gds

The LEF, Liberty and Verilog folders default to ``build/lef``,
``build/liberty`` and ``build/verilog`` and can be named with ``--lef``,
``--lib`` and ``--verilog``. A library folder laid out as the kit's is
(``gds/`` with exactly one GDS, ``lef/``, ``lib/``, ``verilog/``) can be named
instead of a GDS::

   cleat qa $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell --generic-only

Every ``*.lef`` of the LEF folder is read, every ``*.lib`` of the Liberty
folder is one corner, and every ``*.v`` of the Verilog folder is read for its
modules. The technology LEF is ``--tech-lef`` if given, else the one LEF of
the folder that defines routing layers (``sg13g2_tech.lef`` in the kit's
folder), else the kit's own
``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef``. Our LEF
folder holds no technology LEF, so our cells are judged against the kit's,
whose Metal1 and Metal2 tracks and Via1 definitions are the same as in the
copy that the block's platform uses.

The command prints one line per finding, per rule and cell, then the count of
each rule, and exits with 0 only when nothing was found. The deck's report
database and log go to ``build/qa/NAME/`` (``--out``), where NAME is the
GDS's or the folder's own name once the path is resolved, so ``cleat qa ..``
is named for the folder above. The command empties that folder only when an
earlier run marked it as its own (``.cleat-qa``), and refuses one that holds
the library. A file or folder that is missing, a LEF, Liberty or Verilog file
that cannot be read, a template key that is missing or garbled, and a deck
that stops are errors. They print the reason, no count, and exit with 1.
``make qa`` runs the command on the built library as a step of
``make check``.

``--study FILE`` is for a library whose findings are recorded rather than
required to be none. It writes the findings and counts to FILE, with a first
line that names the command, and exits with 0 once every rule has run. An
error still exits with 1 and leaves FILE as it was, because the file is
written whole at the end. ``make qa-kit`` runs the generic rules on the kit's
library this way into ``build/qa/kit_findings.txt``, and signoff's
``rebuilt`` check compares that file with the committed
``doc/kit_findings.txt``.

From Python, ``decks.run`` returns the findings::

   from cleat import decks
   findings = decks.run("qa", "build/lib.gds", template="tmpl/dense.toml",
                        lef="build/lef", liberty="build/liberty", verilog="build/verilog")

The corners that need a Liberty file come from ``signoff/cleat.limits.toml``
(``limits=``) unless ``corners=`` names them, and ``generic=True`` leaves out
both the corners and the template. Each finding is ``Finding(rule, cell,
value, limit, where, note)`` as for the library deck. Findings on the GDS
carry their place in um in the cell's own coordinates, findings on the LEF
from the macro's lower-left corner, and findings on Liberty and Verilog carry
none.

Rules
-----

.. list-table::
   :header-rows: 1
   :widths: 15 8 45 32

   * - rule
     - generic
     - holds when
     - cases
   * - ``views.present``
     - yes
     - every cell named by any view has a GDS cell, a LEF macro, a cell in
       every Liberty file and a Verilog module; without ``--generic-only``,
       each corner of ``signoff/cleat.limits.toml`` has exactly one Liberty
       file named ``*_CORNER.lib``
     - ``test_views_every_cell_in_every_view``,
       ``test_missing_verilog_is_a_finding``,
       ``test_decks_run_gives_the_findings`` (a corner with no file)
   * - ``lef.site``
     - yes
     - each macro names a SITE that a LEF defines, its SIZE is a whole number
       of that site's width and height, and every macro names the site that
       more macros name than any other
     - ``size_wide``, ``size_narrow``, ``size_tall``, ``no_site``,
       ``test_site_defined_nowhere``, ``test_odd_site_in_either_order``,
       ``test_tied_sites_flag_both``
   * - ``lef.pin_track``
     - yes
     - each signal pin holds the Metal1 or Metal2 shape of a single-cut Via1
       of the technology LEF, centred on a crossing of the Metal1 and Metal2
       tracks, and every site that a macro names is a whole number of track
       pitches, so the crossings hold in every row and flip
     - ``pin_a_left``, ``pin_a_right`` (passes), ``pin_a_thin``,
       ``pin_a_metal2`` (passes), ``pin_a_metal2_off``,
       ``test_via_in_a_port_is_pin_metal``, ``test_site_of_no_whole_tracks``
   * - ``rail.uniform``
     - yes
     - every cell's VSS and VDD rails have the library's width and centre
     - ``vss_narrow``, ``vdd_up``, ``first_narrow``, ``last_narrow``,
       ``tie_inv_narrow``, ``tie_tap_narrow``, ``three_ways``, ``vss_gap``
   * - ``well.uniform``
     - yes
     - NWell meets both sides of every cell at the library's height
     - ``nwell_low``, ``nwell_right_high``, ``nwell_none``
   * - ``drive.ladder``
     - yes
     - from each drive of a family to the next, every input's capacitance
       rises and every arc's delay into the family's common load falls
     - the families of ``tests/cases/qa/ladder.lib`` (``test_ladder_cases``)
   * - ``template.match``
     - no
     - the GDS puts the cell outline, rails and NWell where the template does,
       the LEF its site, rails, supply pins and signal pins, and the
       technology LEF's tracks are the template's
     - ``vss_narrow``, ``nwell_low``, ``tall_and_wide``, ``rail_narrow``,
       ``rail_up``, ``pin_a_track6``, ``site_symmetry``,
       ``test_macro_without_its_supplies``,
       ``test_tech_tracks_against_the_template``

The GDS cases are in ``tests/test_qa_deck.py`` (edit scripts in
``tests/cases/qa/gds/``), the LEF, Liberty and Verilog cases in
``tests/test_qa.py``. Each asserts every finding that fires, with its value
and limit.

Rails and wells
~~~~~~~~~~~~~~~

A library cell is every cell of the GDS with a prBoundary (189/4) of its own,
as for the library deck. A rail is the Metal1 band that covers the cell's
full width and holds the bottom edge (VSS) or the top edge (VDD). Its width
and the offset of its centre from the edge are measured. NWell is measured
where it crosses each side edge, from the lowest point of NWell on that edge,
because that is where two abutting cells' wells meet. A notch inside the cell
is the kit's DRC's business.

The library's value is the one that more cells (or sides) hold than any other.
A cell off it is a finding, and the finding's limit is the commonest of the
other values. Where two values tie for the most cells, every cell is a
finding, since QA cannot tell which one the library meant, and the note says
so rather than naming a library value. Where two of the other values tie, the
limit is the lower one. ``lef.site`` picks the library's site the same way.
The deck prints the library's values in its log (``build/qa/NAME/qa.log``),
for example on our library::

   qa.drc: VSS rail width 0.28 um (9 of 9), centre offset 0.0 um (9 of 9)
   qa.drc: VDD rail width 0.28 um (9 of 9), centre offset 0.0 um (9 of 9)
   qa.drc: NWell at the sides from 1.32 um (18 of 18)

Pins and tracks
~~~~~~~~~~~~~~~

KLayout's LEF reader gives each pin's shapes, which QA takes with the pin's
name as a shape property and moves to the macro's lower-left corner. It drops
the statements that QA needs besides, so ``cleat/qa.py`` reads those itself:
sites with their size and symmetry, each macro's SITE and SIZE, each pin's
USE, the routing layers with their direction, pitch and offset, and the
via definitions. A ``VIA`` that a pin's PORT places is added to the pin's
shapes on each of its layers, because KLayout places it as a cell with no pin
name on it. Keywords are read in any case, because the kit's technology LEF
writes ``Via`` and ``ViaRULE``. A LEF file that holds both the routing layers
and the macros is read once as both. Any statement it does not know stops the
run, so a file that is not LEF is never read as an empty library (KLayout's
reader takes a file holding "hello world" without an error).

The grid comes from the technology LEF. The first cut layer between two
routing layers is Via1, between Metal1 (horizontal, every 0.42 um from 0) and
Metal2 (vertical, every 0.48 um from 0). The landings are the Metal1 and
Metal2 rectangles of every Via1 definition with one cut: 0.29 x 0.21 um,
0.21 x 0.29 um and 0.29 x 0.29 um on Metal1, and five shapes on Metal2. A
signal pin (one whose USE is not POWER or GROUND) passes when one landing,
centred on a crossing inside the macro, lies wholly within the pin's shapes
on its layer. Otherwise the finding's value is the distance from the nearest
crossing to the nearest place where a landing fits, or zero with the note
"holds no Via1 landing anywhere" when it fits nowhere.

Crossings are counted from the macro's lower-left corner, which holds in
every row only when the site is a whole number of pitches in both directions
and twice each offset is a whole pitch, so that a flipped row lands on the
same tracks. A site that breaks this is a ``lef.pin_track`` finding of its
own. The kit's 0.48 x 3.78 um ``CoreSite`` and our 0.48 x 2.94 um site are
both whole pitches from offset 0.

Drive ladders
~~~~~~~~~~~~~

A family is every Liberty cell named ``BASE_N`` for one BASE, in rising N,
where two or more exist. In our library ``cleat_inv_1`` to ``_8`` form one
and ``cleat_buf_2`` and ``_4`` another, while ``cleat_clkbuf_2`` is not in the
family of ``cleat_buf_4``. ``cleat qa`` prints the families it judged. From each member to
the next, at each corner:

* every input and inout pin's ``capacitance`` (or the larger of
  ``rise_capacitance`` and ``fall_capacitance``) must be strictly larger;
* every arc's ``cell_rise`` and ``cell_fall``, keyed by output pin, related pin
  and edge, must be strictly smaller at the family's common point. Where both
  drives have the same timing groups for an arc (their timing type and
  ``when`` condition), each group is compared with its own. Where they have
  different groups, that is a finding, and the slowest of each is compared.

The common point is the least input slew and the greatest load that lie
inside every delay table of the family, so no value is taken from outside a
table. Our tables scale their load axis by drive (0.3 pF at drive 1, 0.6 pF
at drive 2), so the inverters are compared into 0.3 pF at 18.6 ps. Between grid points the table is interpolated linearly
along load, then along slew. Three-state disable arcs do not drive the load,
and constraint groups (setup, hold, recovery, removal, pulse width) are timing
checks, so neither is compared. An input or arc on one member only, an input with no capacitance and
a family whose tables share no point are findings too. A pin group that names
several pins (``pin (A, B)``) gives each of them. A driving timing group
without ``cell_rise`` or ``cell_fall``, tables over other variables, and bus
pins stop the run.

The template
~~~~~~~~~~~~

Without ``--generic-only``, ``template.match`` compares:

* in the GDS, each cell's prBoundary height with ``site.height`` and its
  width with whole ``site.width`` sites, each rail with ``rail.width`` and a
  centre on its edge, and the NWell height at each side with ``well.line``;
* in the LEF, the site that ``site.name`` names with ``site.width``,
  ``site.height`` and ``site.symmetry``, each macro's SITE and height, one
  pin of USE POWER with its rail band on the top edge and one of USE GROUND
  on the bottom edge, as in the GDS, and each signal pin against the
  template's landing (``landing.long`` by ``landing.short`` either way round)
  at the pin tracks ``tracks.pin_first`` to ``tracks.pin_last`` and the
  columns strictly inside the macro;
* in the technology LEF, the horizontal tracks with ``tracks.pitch`` from 0
  and the vertical tracks with ``columns.pitch`` from ``columns.offset``.

The library deck (``cleat drc``) judges each cell's GDS against the same
template with more rules. ``template.match`` repeats the GDS comparisons only
for the quantities that QA measures anyway. The plan has it judge the GDS's
pins too, but that is what the library deck's ``pin.track`` does, and signoff's
``lef`` check ties each LEF pin to its own net's metal in the GDS, so QA
judges the pins of the LEF and leaves those of the GDS to ``cleat drc``.

Measured values
---------------

.. list-table::
   :header-rows: 1
   :widths: 16 46 22 16

   * - case
     - drawn
     - worked by hand
     - reported
   * - ``vss_narrow``
     - VSS rail of ``cleat_inv_1`` from y = −0.135 to 0.135 um, 0.28 um in
       the eight other cells
     - 0.135 − (−0.135) = 0.27 um
     - ``rail.uniform`` 0.27, limit 0.28
   * - ``vdd_up``
     - VDD rail of ``cleat_buf_4`` from y = 2.805 to 3.085 um, top edge
       2.94 um
     - (2.805 + 3.085) / 2 − 2.94 = 0.005 um
     - ``rail.uniform`` 0.005, limit 0
   * - ``pin_a_left``
     - pin A of ``cleat_inv_1`` from x = 0.19 to 0.62 um and y = 1.155 to
       1.365 um, column 0.48 um, track 1.26 um
     - a 0.29 um landing fits with its centre at most at 0.62 − 0.145 =
       0.475 um, so 0.48 − 0.475 = 0.005 um; the 0.29 um tall landing does
       not fit in 0.21 um
     - ``lef.pin_track`` 0.005, limit 0
   * - ``test_diagonal_distance_is_measured_from_the_fit``
     - a 0.29 x 0.29 um pad from x = 0.435 to 0.725 um and y = 1.215 to
       1.505 um, crossing (0.48, 1.26) um, Via1_s landing of 0.29 x 0.29 um
     - the landing fits only with its centre at (0.58, 1.36) um, so
       (0.1² + 0.1²)^½ = 0.1414 um
     - 141.42 nm from ``nearest_landing``
   * - ``slow_2``
     - ``slow_1`` ``cell_rise`` rows 0.02, 0.10 and 0.04, 0.12 ns over slews
       0.01 and 0.1 ns and loads 0.001 and 0.01 pF; ``slow_2`` rows 0.05,
       0.23 and 0.07, 0.25 ns over slews 0.02 and 0.2 ns and loads 0.002 and
       0.02 pF
     - common point 0.02 ns and 0.01 pF; ``slow_1`` 0.10 + 0.02 / 9 =
       0.10222 ns; ``slow_2`` 0.05 + 4/9 x 0.18 = 0.13 ns
     - ``drive.ladder`` 130 ps, limit 102.222 ps, on ``cell_rise``

The ``slow`` family's ``cell_fall`` falls with drive, so a reading with rise
and fall swapped would report nothing, and ``tests/cases/qa/units.lib`` holds
the same family in ps and fF, which must report the same figures.

The kit's library
-----------------

``doc/kit_findings.txt`` is the generic run on ``sg13g2_stdcell``, made by
``make qa-kit`` on 3b4fca7. It read the kit's GDS (84 cells), both LEF files,
the six Liberty files and the Verilog models, and left 178 findings:

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - rule
     - findings
     - what they are
   * - ``views.present``
     - 0
     - every cell is in every view
   * - ``lef.site``
     - 0
     - every macro is whole ``CoreSite`` sites
   * - ``lef.pin_track``
     - 37 on 17 cells
     - pins whose nearest landing lies 5 to 135 nm from a track crossing
       (30 of them within 35 nm), and pin A of ``sg13g2_nand4_1``, which
       holds no whole Via1 landing anywhere
   * - ``rail.uniform``
     - 0
     - every rail is 0.44 um wide and centred on its edge
   * - ``well.uniform``
     - 0
     - NWell meets all 168 sides at 1.75 um
   * - ``drive.ladder``
     - 141 on 10 cells
     - all on input capacitance, none on delay. The ``_2`` cells of
       ``and2``, ``and3``, ``and4``, ``or2``, ``or3``, ``or4``, ``mux2``,
       ``nand2b``, ``sdfrbp`` and ``sdfrbpq`` keep the input stage of their
       ``_1``, so their inputs are no larger than those of the ``_1`` at one
       corner or more: 14 equal to the printed 0.1 aF and none more than
       70 aF under

The pin findings are the ones that matter for routing: the router must reach
those pins off its grid or with a Metal1 patch. The capacitance findings are
the rule doing what it says on cells whose input stage does not grow with
drive. They are recorded, not required to be none, and the rule is not eased
for them.

Time
----

On 3b4fca7 with 8 cores, ``cleat qa build/lib.gds`` took 5.8 and 6.0 s in two
runs, and ``make qa-kit`` 18.9 s the first time and 9.9 s the second. About
3.6 s of each is KLayout's start, which an empty Ruby script takes on this
machine, and most of the rest in the kit's study is the reading of six
Liberty files of 1.7 MB, one process each. Under ``taskset -c 0,1`` they took
6.0 s and 12.2 s. The deck's own work is 0.004 s on our library and 0.1 s on
the kit's, so the deck's test cases are judged in two KLayout starts, one
generic and one with the template, from a list of GDS files and report
databases (``-rd runs=FILE``).

What QA does not judge
----------------------

Pin directions and functions in Liberty against the other views are
signoff's ``liberty`` check, and the agreement of each LEF macro with its own
layout is signoff's ``lef`` check. QA does not judge antennas or density
(both belong to the next release), OBS shapes, or timing arcs of constraints
(setup, hold, pulse width). A signal pin with shapes only above Metal2 is a
``lef.pin_track`` finding, since Via1 cannot land on it. A family is found
by its name only, so cells with a drive suffix that are not drives (the kit's
``sg13g2_fill_1`` to ``_8``) are a family too, and pass because they have no
pins.

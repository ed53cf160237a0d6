Library rules
=============

The kit's DRC judges one layout at a time against the foundry's rules. It has
nothing to say about a rail that is 10 nm narrower than its neighbour's, a pin
5 nm off its routing column, a cell too wide for the tap spacing or a gate end
that only collides once its row is flipped, because each of those is legal on
its own. ``decks/library.drc`` checks what two cells of the dense template must
agree on, using the numbers in ``tmpl/dense.toml``.

Running it
----------

A designer runs both the kit's checks and ours on any GDS::

   cleat drc my_cells.gds

Every cell of the file with a prBoundary (189/4) of its own is a library cell,
wherever it is placed. The command first writes one GDS per library cell under
``build/drc/my_cells/``, moved so that its prBoundary starts at 0,0, writes a
LEF for each with our own writer (labelled Metal1 becomes a pin, the rest of
Metal1, Via1 and Metal2 an obstruction), and writes a signoff configuration
there,
``build/drc/my_cells/my_cells.toml``. That configuration names ``cleat_tap``
as the tap and VDD and VSS as joined ports, as ``signoff/cleat.toml`` does. If
the file has no ``cleat_tap``, the configuration uses the library's own
``build/gds/cleat_tap.gds``, because signoff places every row cell between
taps. If that file is missing too, the command stops and names the tap. The
command then runs ``signoff run build/drc/my_cells/my_cells.toml --only
drc,abutment`` and prints signoff's lines as they come, so the kit's DRC and
abutment are signoff's own verdict on the named file. We never run the kit's
scripts ourselves.

Next comes the library deck, run by ``cleat/decks.py`` in a KLayout process of
its own with every template value passed as ``-rd``. It prints one line per
finding, per rule and cell, and writes its report database to
``build/drc/my_cells/deck/library.lyrdb``. The exit status is 0 only when
signoff's drc and abutment both passed and the deck left no finding.

A missing file, a file with no cell, or a top cell without a prBoundary of its
own (a row of placed cells, say) is an error. The command then prints the
reason and no verdict. It empties ``build/drc/NAME/`` before it writes, but
only when an earlier run marked that folder as its own, and it refuses an
input that lies inside it. Two files with the same name in different folders
share the folder, so run them one after the other.

From Python, ``decks.run`` returns the findings::

   from cleat import decks
   findings = decks.run("drc", "my_cells.gds", template="tmpl/dense.toml")

Each finding is ``Finding(rule, cell, value, limit, where, note)``, with the
measured value and the limit in um (tie counts for a tap), and ``where`` as the
bounding box of the markers in the cell's own coordinates. A deck that stops,
a missing or unreadable report database, a category the driver does not know,
a category left out and an item without a value, limit or place are all
errors (``DeckError``), never an empty list.

Rules
-----

Coordinates are measured from the prBoundary's lower-left corner, wherever
the cell's origin is (``origin_centred`` passes). The top edge is taken as the
bottom edge plus the template's height, so a cell of the wrong height fails
``cell.height`` alone and not every rule above it. In the same way the right
edge is taken as the left edge plus the nearest whole number of sites (at
least one), which is where the placer puts the next cell: a prBoundary 5 nm
too wide or too narrow fails ``cell.width`` alone (``frame_wide``,
``frame_narrow``), where rails, wells and pSD that span the site frame
would otherwise all read as short of the side. A cell drawn 5 nm narrower
throughout (``width_under``) leaves real gaps at its placed right edge, so
it fails ``cell.width``, ``rail.width`` on both rails, ``well.edge`` and
``implant.edge``; rail metal in the template's rail band is still the rail
for the keep-outs and pins, so a rail that stops short is not judged again
as signal metal. A cell drawn 5 nm wider throughout (``width_over``) laps
onto its neighbour's edge, as the rails may, and fails ``cell.width``
alone. Pin columns are counted from ``columns.pitch`` and
``columns.offset`` across that width, so the columns strictly inside the
cell are used. Exact rules
fail one 5 nm step past the limit on either side. One-sided rules pass at the
limit and fail one step past it.

.. list-table::
   :header-rows: 1
   :widths: 13 40 22 25

   * - rule
     - holds when
     - template keys
     - cases (``tests/cases/library/``)
   * - ``cell.height``
     - the prBoundary is exactly the template's height
     - ``site.height``
     - ``height_short``, ``height_tall``
   * - ``cell.width``
     - the prBoundary width is a whole number of sites
     - ``site.width``
     - ``frame_narrow``, ``frame_wide``, ``width_under``, ``width_over``
   * - ``rail.width``
     - Metal1 covers the full cell width over a band that holds the edge,
       exactly the rail width high, on the bottom (VSS) and top (VDD) edges
     - ``rail.width``
     - ``rail_vss_027``, ``rail_vss_029``, ``rail_vdd_029``
   * - ``rail.centre``
     - that band is centred on its edge
     - ``rail.width``
     - ``rail_vss_down``, ``rail_vss_up``
   * - ``well.edge``
     - no NWell lies under the well line, full-width NWell starts on the line
       and reaches at least the overhang above the top edge
     - ``well.line``, ``well.nwell_overhang``
     - ``nwell_low``, ``nwell_high``, ``nwell_overhang_short``,
       ``nwell_ear_outside``
   * - ``implant.edge``
     - full-width pSD runs from the well line to exactly the overhang above
       the top edge, except for one full-width hole around each N+ tie that
       reaches exactly the hole margin beyond the tie; under the line, pSD
       only forms islands that each hold a P+ tie
     - ``well.line``, ``well.psd_overhang``, ``tap.hole_margin``
     - ``psd_low``, ``psd_high``, ``psd_top_low``, ``psd_top_high``,
       ``psd_island_no_tie``, ``psd_blob_outside``, ``hole_below_short``,
       ``hole_below_long``, ``hole_above_short``, ``hole_above_long``
   * - ``pin.track``
     - every signal pin (a labelled Metal1 piece that does not touch a rail)
       holds a Via1 landing, either way round, centred on a pin track and a
       column inside the cell
     - ``tracks.*``, ``columns.*``, ``landing.long``, ``landing.short``
     - ``pin_y_left``, ``pin_y_right``, ``pin_a_left``, ``pin_a_right``
       (passes), ``pin_track6``, ``pin_label_only``, ``pin_pad_short``,
       ``pin_shape_inset`` and ``vdd_pin_inside_rail`` (both pass)
   * - ``edge.keepout``
     - N Activ, P+ Activ, GatPoly, Cont, Metal1 other than the rails, Via1,
       Metal2 and tie islands of pSD keep their half-space from the left and
       right edges
     - ``keepout.activ``, ``keepout.pactiv``, ``keepout.gatpoly``,
       ``keepout.cont``, ``keepout.metal1``, ``keepout.via1``,
       ``keepout.metal2``, ``keepout.psd``
     - ``activ_left_at`` and ``_past``, ``activ_right_at`` and ``_past``,
       ``pactiv_at`` and ``_past``, ``poly_left_at`` and ``_past``,
       ``cont_left_at`` and ``_past``, ``metal_left_at`` and ``_past``,
       ``metal_two_nearer_first`` and ``_second``, ``island_left_past``,
       ``island_right_past``, ``island_to_line``, ``island_full_width``,
       ``metal2_left_at`` and ``_past``, ``via1_left_past``,
       ``rails_past_sides`` and ``rails_as_paths`` (both pass)
   * - ``flip.keepout``
     - Activ, GatPoly, Cont, Metal1 other than the rails, Via1 and Metal2
       keep the same half-spaces from the top and bottom edges, and tie
       islands from the bottom edge
     - as ``edge.keepout``, without ``keepout.pactiv``
     - ``activ_bottom_at`` and ``_past``, ``activ_top_at`` and ``_past``,
       ``poly_bottom_past``, ``poly_top_past``, ``cont_bottom_at`` and
       ``_past``, ``island_bottom_past``, ``island_to_bottom``
   * - ``tap.reach``
     - a cell other than the tap is at most the template's widest cell, and
       the tap holds an N+ tie in NWell and a P+ tie in pSD
     - ``tap.cell``, ``tap.max_cell_sites``
     - ``sites_56`` (passes), ``sites_57``, ``tap_no_ntie``, ``tap_no_ptie``

A tie is Activ that holds a Cont and no gate. An N+ tie lies above the well
line outside pSD, and a P+ tie lies under it inside pSD. P+ Activ is Activ
inside pSD, which is why it keeps ``keepout.pactiv`` (0.18 um, pSD.c) from the
sides where other Activ keeps 0.105 um: a tap beside it opens pSD over its
whole width around its N+ tie (L1). The tie islands keep ``keepout.psd``
(0.155 um, half of pSD.b) from every edge but the top, so the islands of two
taps never come within pSD.b of each other and an island stays clear of the
NFET gates of the flipped row below (L2). NWell and the pSD band above the
line run the full width with their own overhangs, so they are judged by
``well.edge`` and ``implant.edge``, not by the keep-outs. Both may overhang
the side edges above the line, as the kit's cells draw them, but NWell or pSD
under the line is judged wherever it lies, past the sides too. Metal1 in a
rail's band counts as rail past the side edges as well, so a rail that laps
its neighbour's, or a path with square ends, is not signal metal.

Each case is a KLayout Python script that edits a copy of one built cell, or
a patch to a copy of a stick. Its first line says what it plants.
``tests/test_library_deck.py`` runs them all, one KLayout process each on every
core, and asserts the one rule that fired, its cell, value and limit, and that
no other rule fired. The built library is the clean case of every rule, the
tap included (R7). A template without ``rail.width`` and one with
``width = "0,30"`` are refused by the driver before KLayout starts, and the
deck itself stops with a non-zero exit when ``rail_width`` is left out of its
``-rd`` values or given as ``0,30`` (R9).

Measured values
---------------

The values that the deck reports can be checked against the drawn shapes.
These are the cases that the tests pin to the drawn coordinates.

.. list-table::
   :header-rows: 1
   :widths: 18 47 17 18

   * - case
     - drawn
     - worked by hand
     - reported
   * - ``rail_vss_027``
     - VSS rail from y = −0.135 to 0.135 um over x = 0 to 1.44 um
     - 0.135 − (−0.135) = 0.27 um
     - ``rail.width`` 0.27, limit 0.28
   * - ``rail_vss_down``
     - VSS rail from y = −0.145 to 0.135 um
     - (−0.145 + 0.135) / 2 = −0.005 um
     - ``rail.centre`` −0.005, limit 0
   * - ``pactiv_past``
     - PMOS Activ from x = 0.175 um, left edge at x = 0
     - 0.175 − 0 = 0.175 um
     - ``edge.keepout`` 0.175, limit 0.18
   * - ``activ_right_past``
     - NMOS Activ to x = 1.34 um, right edge at 1.44 um
     - 1.44 − 1.34 = 0.10 um
     - ``edge.keepout`` 0.10, limit 0.105
   * - ``pin_y_left``
     - Y strap from x = 0.85 to 1.06 um, column at 0.96 um, landing
       0.21 um wide
     - the landing fits with its centre at 0.955 um, so 0.96 − 0.955 =
       0.005 um
     - ``pin.track`` 0.005, limit 0
   * - ``sites_57``
     - ``cleat_inv_1`` of 57 sites
     - 57 x 0.48 = 27.36 um against 56 x 0.48 = 26.88 um
     - ``tap.reach`` 27.36, limit 26.88

A rail that is reported at twice its width, a keep-out measured from the wrong
side or a reach counted in the wrong unit would show in this table.

A finding from the command line to the marker browser
-----------------------------------------------------

The ``rail_width`` fault below builds ``cleat_inv_1``, ``cleat_buf_4`` and
``cleat_tap`` with a compiler that draws the inverter's VSS rail 0.27 um wide::

   make deck-fault FAULT=rail_width CELLS='cleat_inv_1 cleat_buf_4'

In a copy with ``tests/faults/rail_width.patch`` applied, signoff's drc and
abutment pass, and the deck prints::

   rule           cell                       value     limit  where (um)  note
   rail.width     cleat_inv_1                 0.27      0.28  0,-0.135,1.44,0.135  VSS rail is 0.27 um wide
   cleat drc: signoff's drc and abutment passed; decks/library.drc left 1 findings on 3 cells (build/drc/rail_width/deck/library.lyrdb)

To see it, open the GDS with the report database::

   klayout build/deck-fault/rail_width/rail_width.gds -m build/drc/rail_width/deck/library.lyrdb

The marker browser lists the ten rules as categories. ``rail.width`` holds one
item on ``cleat_inv_1``. Its marker is the box from (0, −0.135) to
(1.44, 0.135), and its values are the measured width (tag ``value``, 0.27),
the template's width (tag ``limit``, 0.28) and the text "cleat_inv_1: VSS
rail is 0.27 um wide (0.27 um, limit 0.28 um)". This machine has no display,
so the browser window itself was not looked at. The same command was run with
``QT_QPA_PLATFORM=offscreen`` and ``-z`` and a short script, which found the
database attached to the layout view with these values and its cell in the
layout. ``tests/test_library_deck.py`` repeats that check on a case.

Faults in signoff
-----------------

Four ``[[fault]]`` entries in ``signoff/cleat.toml`` plant a fault in a copy of
the project and run ``make deck-fault`` there, which builds the faulty cell,
``cleat_buf_4`` and the tap alone and runs ``cleat drc`` on that small GDS.
Signoff runs each command twice (clean and planted), so the whole library
would cost the CI budget (A4). Each patch begins by saying that it is a
deliberate test bug.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - fault
     - planted
     - result of the run on 3691996
   * - ``rail_width``
     - the VSS rail of ``cleat_inv_1`` 0.27 um wide
     - signoff's drc and abutment pass; ``rail.width`` 0.27
   * - ``pin_off_track``
     - pin A of ``cleat_inv_1``, with its poly contact and pad, 5 nm left
       of its column
     - signoff's drc and abutment pass; ``pin.track`` 0.005
   * - ``tap_reach``
     - ``cleat_inv_1`` drawn 57 sites wide
     - signoff's drc and abutment pass; ``tap.reach`` 27.36
   * - ``flip``
     - the gate of ``cleat_inv_1`` run 5 nm further down, to 0.085 um from
       the bottom edge
     - signoff's drc passes and its abutment fails (the flipped row);
       ``flip.keepout`` 0.085

``signoff run signoff/cleat.toml --only faults`` on 3691996 caught all four
(each command exited with 2 and printed its rule) in 111 s on 8 cores. In the
clean copies every command passed, with no finding and signoff's drc and
abutment passed.

Files that signoff must judge
-----------------------------

Design review case S1 asked that ``cleat drc`` judge the file it is given, not
the library's own files in ``build/``. It was run on 3691996 with a copy of
``build/lib.gds`` in which ``tests/cases/library/s1_metal1_space.py`` had drawn
two Metal1 wires of ``cleat_fill_4`` 0.10 um apart::

   cp build/lib.gds build/s1/lib_s1.gds
   python tests/cases/library/s1_metal1_space.py build/s1/lib_s1.gds
   cleat drc build/s1/lib_s1.gds

Signoff's drc failed ``cleat_fill_4`` on M1.b at (0.91, 1.26) and its
abutment failed on the same rule, the deck left no finding, and the command
exited with 1.

The tests check that the generated configuration names the split files and
the library's tap, and that ``signoff validate`` accepts it
(``tests/test_drc_command.py``). They never run signoff, whose verdict on the
files is its own. ``make check`` runs ``cleat drc build/gds/cleat_inv_1.gds``,
a file of one cell and no tap, as a step of its own.

Time
----

``make bench-deck`` times the deck against signoff's drc on the cells of
``build/lib.gds``. On 3691996 with 8 cores, signoff's drc took 13.3 s for the
eight cells (1.66 s a cell). The deck took 2.89 s for the whole file (0.36 s
a cell), a ratio of 0.22, and 2.8 to 3.7 s for a cell judged alone. Our goal
of under 0.1 of the kit's time per cell is not met. The rules themselves took
0.016 s for the eight cells, as the deck's own log line shows, and the rest is
KLayout's start, which takes 3.0 s for an empty Ruby script on this machine.
The start is paid once per call, so a larger file brings the ratio down, but
no larger file has been timed.

What the deck does not judge
----------------------------

The deck reads Activ, GatPoly, Cont, Metal1 with its labels, Via1, Metal2,
pSD, NWell and the prBoundary. Shapes on other layers, NWell and pSD above the
well line past the side edges, and shorts between nets are left to the kit's
DRC, signoff's abutment and LVS. A pad that a short joins to a rail counts as
rail metal, not as a pin.

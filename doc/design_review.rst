Design review
=============

Every fault found in the architecture is a row here, with its fix and the test
or run that covers it. A row whose part is not built yet says so and names what
will cover it when the part arrives. Later work that changes the architecture
gets the same review, and its findings are added as new rows.

Severity is one of three grades. A fault that *blocks* stops the flow or a
check from finishing, a *wrong result* lets a check pass what it should fail
(or the reverse), and a *costly* fault wastes time or area.

First review
------------

Rows R1 to R15 come from Design review of the architecture, written before any
design work. R12 to R15 were found with a probe of the drive-1 inverter and the
tap, drawn by hand to the fixed plan, which is not part of the project.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 28 30

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - R1
     - Timing-driven global placement runs ``remove_buffers``, which deletes the
       block's buffers and the filter buffer, so ``routed`` sees cells missing.
     - blocks
     - Every block instance is set dont_touch before placement, and
       ``make block`` fails when the final database lacks a row cell.
     - ``block/dont_touch.tcl`` runs before the floorplan. The cell-usage check
       in ``make block`` (``cleat block-check``, tests/test_block.py) and signoff
       ``routed`` run in every CI run. The probe
       ``scripts/block_probe.sh tests/faults/block_no_dont_touch.patch`` showed
       the fault: global placement removed 15 buffers, the usage check named
       all 15 and routed failed on ``cleat_clkbuf_2`` (doc/block.rst).
   * - R2
     - ``tapcell -distance 28`` places taps 55.68 um apart in a row, the first
       at 27.84 um, so a 25 um core gets none and NMOS near the row starts
       break LU.b.
     - blocks
     - The platform passes ``-distance 14`` (half the in-row pitch) and
       ``cleat_tap`` as the end cap.
     - Signoff ``routed`` runs the kit's DRC with LU.a and LU.b on the block in
       every CI run, and tests/test_platform.py checks the distance (half the
       template's pitch) and the end cap. ``cleat block-check`` in every CI
       run fails a row without taps at both ends or with taps more than 28 um
       apart (B4). The probe with
       ``tests/faults/block_tap_distance_no_endcap.patch`` failed both
       ``make block`` and routed, on LU.a and LU.b near the row starts
       (doc/block.rst).
   * - R3
     - Builders that write straight into the committed ``lef/``, ``liberty/``,
       ``verilog/`` and ``netlists/`` make ``[[rebuilt]]`` compare each file
       with itself, so a stale commit passes.
     - wrong result
     - Builders write to ``build/`` only, and one ``[[rebuilt]]`` entry per
       folder pairs the built copy with the committed one.
     - ``tests/test_build.py`` (``cleat build`` writes only under its ``-o``
       folder and ``build/``). ``cleat char`` and ``cleat views`` write to
       ``build/liberty`` and ``build/verilog``, and ``signoff/cleat.toml``
       pairs each of the four committed folders with its built twin. The
       fault ``stale_liberty`` (``tests/faults/stale_liberty.py``) lowers one
       committed capacitance by a fifth, and signoff ``faults`` in
       ``make check`` shows that ``rebuilt`` then fails.
   * - R4
     - A single ``min_pulse_width`` taken at ss (about 1.2 ns) fails signoff's
       ``arcs`` at tt and ff, where a pulse 30% shorter still passes. The rise
       and fall windows also differ by 13 to 15%.
     - wrong result
     - Each corner's Liberty gives ``min_pulse_width`` high and low, each the
       shortest pulse of that polarity that passes. The window is the smaller
       polarity's, and ``pair.window`` uses the faster edge.
     - Not built yet. With the filter buffer, signoff ``arcs`` at three
       corners, the glitch bench for both polarities and a pairing test with
       unequal edges in both orders will cover it.
   * - R5
     - Pin columns at x = 0.24 + 0.48 j sit 0.24 um off the kit's Metal2 tracks
       (pitch 0.48 um, offset 0), so the generic ``lef.pin_track`` fails every
       cell and the router needs off-track access.
     - wrong result
     - Pin columns at x = 0.48 j, j = 1 to sites − 1, and platform tracks from
       offset 0.
     - ``tests/test_compile.py::test_pin_columns`` (pin centres on
       x = 0.48 j), and signoff ``lef`` in ``make check``. The generic
       ``lef.pin_track`` rule of ``cleat qa`` takes its tracks from the
       technology LEF (Metal2 every 0.48 um from 0) and passes every pin of the
       built library in ``make qa``. ``pin_a_left`` in tests/test_qa.py fails
       it 5 nm off (doc/qa.rst).
   * - R6
     - A one-site tap cannot hold a tie. The tie's Activ needs 0.30 um (Cnt.a
       plus Cnt.c twice) and only 0.27 um is left inside the keep-outs.
     - blocks
     - ``cleat_tap`` is two sites wide.
     - Signoff ``drc`` and ``abutment`` on ``cleat_tap`` and every cell, in
       ``make check``.
   * - R7
     - The clean tap fails ``implant.edge``, because its P+ tie needs pSD below
       the line and its N+ tie needs a hole in pSD above it.
     - wrong result
     - The rule allows pSD below the line only around P+ ties, and a hole above
       it only around N+ ties.
     - The clean library case of tests/test_library_deck.py (the built tap
       passes ``implant.edge``), and ``psd_island_no_tie``, a second island
       beside the tap's P+ tie, which fails it.
   * - R8
     - Cases of ±5 nm on a centred 0.30 um rail fall off the 5 nm grid, so the
       kit's off-grid check fires first. A 0.305 um rail also arms M1.e, and a
       reach of 27 um is not a whole number of sites.
     - wrong result
     - Rails of 0.28 um, never above 0.30 um. Width cases of 0.27 and 0.29 um,
       tap reach stated in sites (56 passes, 57 fails), and every test asserts
       which rule fired.
     - The template's 0.28 um rail in ``tmpl/dense.toml``. The deck's cases
       ``rail_vss_027``, ``rail_vss_029``, ``rail_vdd_029``, ``sites_56`` and
       ``sites_57`` in tests/test_library_deck.py, each of which asserts the
       rule that fired and that no other did. The ``rail_width`` fault in
       signoff, where the kit's drc and abutment pass the 0.27 um rail.
   * - R9
     - A template value passed to a deck with ``-rd`` that is missing or garbled
       (``0,30``) reads as 0, so the keep-outs and ``pair.apart`` pass
       everything.
     - wrong result
     - Decks read values with ``Float()``, the driver checks every key before
       it starts KLayout, and a non-zero exit or a missing report is a failure.
     - ``test_deck_stops_without_a_value``, ``test_deck_stops_on_a_garbled_value``
       and ``test_driver_refuses_the_template`` (the ``drop_rail_width`` and
       ``garbled_rail_width`` patches) in tests/test_library_deck.py; the
       report tests there for a missing, garbled or incomplete database.
   * - R10
     - The kit's ``.spiceinit`` lets ngspice start its own threads. Two runs on
       two cores took 12 s instead of 0.3 s, which breaks the 60-minute CI
       budget on 2 cores.
     - costly
     - ``set num_threads=1`` in our ``.spiceinit`` copy and in signoff's
       ``[spice] init``.
     - ``set num_threads=1`` in the ``[spice] init`` of
       ``signoff/cleat.toml``, and in the ``.spiceinit`` that ``cleat char``
       writes beside each deck. Shown by a run: two copies of one
       ``cleat_buf_4`` deck on cores 0 and 1 (``taskset -c 0,1``) took 8.6 s
       with the line and 62 s without it. ``cleat char`` prints its runs and
       wall time in ``make check``, so CI's output carries the figure.
   * - R11
     - End contacts at 0.34 um (Cnt.c above the diffusion edge) put a strap's
       endcap 0.15 um from a 0.28 um rail, or 0.14 um from the 0.30 um rail
       first planned, under M1.b (0.18 um).
     - wrong result
     - No Cont within 0.37 um of the top or bottom edge. The widths stand,
       with two contacts on 0.74 um and three on 1.04 um.
     - ``tests/test_compile.py::test_contact_keepoff`` (a contact one 5 nm
       step inside the keep-off is refused, one at it is accepted), and signoff
       ``drc``.
   * - R12
     - The probe of ``cleat_inv_1`` failed pSD.i, because pSD must reach 0.30 um
       beyond the PFET gate (2.97 um), above the 2.94 um edge. NWell that stops
       at the edge also leaves NW.c short at a block's top row.
     - blocks
     - NWell reaches 0.31 um and pSD 0.05 um above the top edge. The small pSD
       overhang keeps pSD.d from the N+ ties of the row above.
     - Signoff ``drc`` and ``abutment`` on ``cleat_tap`` and every cell, in
       ``make check``. The ``well.edge`` and ``implant.edge`` cases come later
       with the library deck.
   * - R13
     - The same probe failed M1.d. A 0.29 x 0.21 um pin pad has 0.061 um²,
       under 0.09 um².
     - wrong result
     - Pin pads of at least 0.09 um² that still hold the Via1 landing.
     - ``tests/test_compile.py::test_pin_pad_area``, and signoff ``drc``.
   * - R14
     - A probe tap with its ties under the rails broke Gat.d, Cnt.f, Act.b and
       pSD rules against the flipped row. With ties 0.18 um from the sides it
       broke NW.e, Act.d, pSD.k and pSD.b.
     - blocks
     - Ties inside the cell, 0.24 um from the sides, N+ tie top at most
       2.71 um, Activ of at least 0.122 um² and pSD of at least 0.25 um².
     - Signoff ``drc`` and ``abutment`` on ``cleat_tap`` and every cell, in
       ``make check``.
   * - R15
     - Without a named tap and joined rails, signoff's LVS of a tapless cell
       reports its bodies as an untied well and substrate.
     - blocks
     - The library's configuration names the tap and joins the rails.
     - ``tap = "cleat_tap"`` and ``joined = ["VDD", "VSS"]`` in
       ``signoff/cleat.toml``, and signoff ``lvs``.

Second review
-------------

Four more cases were found by reading the plan. None was simulated. Each part
has a rule written for it, and each case stays under the pending rows of its
part until the part is built. ``cleat drc`` is built, so S1 now names its run
and keeps only the pending row of ``cleat lvs``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 10 16

   * - #
     - failing case
     - severity
     - rule now written for the part
     - status
     - pending row
   * - S1
     - ``cleat drc FILE`` and ``cleat lvs FILE --schem DIR`` run signoff on the
       library's own files in ``build/``, not on the GDS and netlists named on
       the command line. A copied GDS with a Metal1 spacing fault therefore
       passes.
     - wrong result
     - The driver runs signoff with a configuration generated for the named GDS
       and netlists, or exits non-zero and prints no verdict.
     - ``cleat drc`` built. A copy of ``build/lib.gds`` with two Metal1
       wires 0.10 um apart failed signoff's drc on M1.b through
       ``cleat drc`` (doc/library_rules.rst). ``cleat lvs`` is not built yet.
     - ``deck:pairing``
   * - S2
     - Timing-driven placement in a user's block can remove ``cleat_clkfilt_2``
       as a plain buffer, since only our own block sets dont_touch, and repair
       can insert it as a buffer on a data net.
     - wrong result
     - Liberty marks the filter dont_use and dont_touch, the block's platform
       lists it in ``DONT_USE_CELLS``, and the shipped
       ``block/protect_filter.tcl`` sets dont_touch on its instances before
       placement, with their supplies joined first. The block sources that
       script and then protects its other instances too, because it must keep
       every row cell.
     - Built. ``scripts/protect_filter_probe.sh`` (doc/block.rst, Protecting
       the filter) runs ``remove_buffers``, ``repair_design`` and
       ``repair_timing`` with and without the script on 97271c2. With it the
       filter stays and none is inserted. Without it ``remove_buffers``
       deletes the filter, so Liberty's ``dont_touch`` alone does not keep it.
       With a Liberty that lacked ``dont_use``, repair inserted four filters
       as buffers. ``tests/test_protect_filter.py``,
       ``tests/test_platform.py::test_tap_fill_and_filter_are_dont_use``.
     - none
   * - S3
     - ``pair.apart`` only spaces A's driver from B's driver. An inner node of
       the delay stage at A's level can lie 0.5 um from A's driver, so one
       strike lifts A and B together and the C-element switches.
     - wrong result
     - The 2.0 um redundant spacing holds between every diffusion of the buffer
       that drives A and every diffusion of the delay stage. A fault with an
       inner node too close must fail ``pair.apart``.
     - The packer holds it for ``pair A B``. It walks back from B's drivers
       through the gates of every segment it meets until it reaches A, and
       keeps each segment it passed at least the template's spacing from each
       segment with a contact on A (``tests/test_packing.py``: at 2.375 um a
       stick with both ends held on pin columns compiles with exactly that
       gap, and 5 nm more is refused). ``cleat_clkfilt_2`` has 4.34 um.
       ``pair.apart`` in ``decks/pairing.lvs`` takes the delay stage as every
       device behind B back to A, d1 included.
     - ``tests/test_pairing_deck.py``: the stage 2.0 um from A's driver passes
       and 1.995 um fails with value 1.995, the stage on either side
       (``test_clean_cases_pass``, ``test_stage_inside_the_spacing``). The
       ``pair_side_by_side`` fault, with d1 0.21 um from the buffer, fails
       ``pair.apart`` (faults check at 697fa71).
   * - S4
     - Taking the window as the longest swallowed pulse over both polarities
       hides the weaker one. A 490 ps high glitch can reach X while the window
       reads 580 ps, and the gray figure (the span of partly passed pulses)
       can come out negative.
     - wrong result
     - The window is the smaller of the two polarities' longest swallowed
       pulses at each corner. The gray figure is each polarity's band as a
       share of its own window, and the larger is reported (A3).
     - Built in ``cleat/glitch.py``.
       ``tests/test_glitch.py::test_window_is_the_smaller_polarity`` and
       ``test_gray_is_the_larger_share`` take unequal values in both orders,
       and ``test_search_window_from_the_low_polarity`` runs the whole search
       on a stand-in. At ss the extracted cell's low pulse is the weaker one
       (1533.7 against 1567.3 ps), at tt and ff the high one (doc/glitch.rst).
     - none

Review of the first layouts
---------------------------

Drawing the first five cells changed the plan in six places: a 0.18 um keep-out
for P+ Activ at the sides, a tap with a full-width pSD hole and an inset P+
island, the stick language and its packer, 0.29 um poly-contact pads grown to
M1.d, a diffusion break in two-stage buffers, and a compiler that checks only
keep-off, grid, pins and fit (Dense template, Edge and flip keep-outs and
Taps). We reviewed them by compiling sticks for the cells still to come and
deliberately faulty sticks, and by running the kit's KLayout DRC on rows of
those cells with taps and fill cells in R0 and MX rows, where the fill cells
and taps showed no violation. Each row says whether it was shown by a run or a
calculation or found by reading.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 28 30

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - L1
     - The 0.18 um P+ Activ keep-out is pSD.c read inside the compiler, not a
       template key, so the planned ``edge.keepout`` checks Activ at 0.105 um
       only. A P+ Activ 0.105 to 0.175 um from a side passes it and fails
       pSD.c beside a tap.
     - wrong result
     - The template gains ``keepout.pactiv = 0.18``, read by the compiler and
       the library deck, with ``edge.keepout`` cases at 0.18 um (passes) and
       0.175 um (fails) beside a tap.
     - ``keepout.pactiv`` in ``tmpl/dense.toml``. The cases ``pactiv_at``
       (0.18 um passes) and ``pactiv_past`` (0.175 um fails ``edge.keepout``)
       judge the cell alone, and the kit's pSD.c beside a tap is signoff's
       abutment. ``test_template_value_under_its_rule_fails`` in
       tests/test_compile.py.
   * - L2
     - ``edge.keepout`` and ``flip.keepout`` exempt pSD, but the tap's P+
       island must keep 0.155 um from every edge. An island 0.075 um from the
       sides fails pSD.b between two taps, and one that reaches the bottom
       edge fails pSD.j against the NFET gates of the flipped row below.
     - wrong result
     - Both rules treat pSD below the well line as a layer with a half-space
       of 0.155 um (half of pSD.b), from a new template key.
     - ``keepout.psd`` in ``tmpl/dense.toml``, read by the compiler for the
       island and by both rules. The cases ``island_left_past``,
       ``island_right_past`` and ``island_bottom_past`` (0.15 um fails) and
       the clean tap (0.155 um passes).
   * - L3
     - ``implant.edge`` allows a pSD hole around N+ ties and pSD below the
       line that encloses P+ ties. The drawn hole spans the tap's width and
       the island is inset 0.155 um from the edges (0.085 um beside its tie),
       and neither follows from a template value, so a deck written from the
       plan's words can fail the clean tap.
     - wrong result
     - The template carries the hole margin (pSD.d1) and the island inset, and
       the rule accepts the full-width band around each N+ tie and the inset
       box that holds a P+ tie.
     - ``tap.hole_margin`` and ``keepout.psd`` in ``tmpl/dense.toml``. The
       clean tap passes ``implant.edge``, and ``hole_below_short``,
       ``hole_below_long``, ``hole_above_short`` and ``hole_above_long``
       (margins of 0.025 and 0.035 um) fail it.
       ``test_tap_is_drawn_from_the_template_keys`` in tests/test_compile.py.
   * - L4
     - A tie's ``y=`` is checked only against the N+ tie top of 2.71 um.
       Beside the full-width hole an N+ tie bottom under 1.66 um leaves pSD
       under pSD.a, and a P+ tie top over 0.83 um brings the island within
       pSD.b of the line. The Taps table's lowest N+ tie bottom, 1.56 um, is
       one of these.
     - wrong result
     - The compiler refuses an N+ tie bottom under 1.66 um
       (1.32 + pSD.a + pSD.d1) and a P+ tie top over 0.83 um
       (1.32 − pSD.b − pSD.c), and the table gives 1.66 um. The contact
       keep-off already holds the N+ tie top to 2.64 um.
     - Fixed, with the Taps table corrected. ``test_ntie_bottom`` (1.655 um
       refused, 1.66 um accepted) and ``test_ptie_top`` (0.835 um refused,
       0.83 um accepted) in ``tests/test_compile.py``. Shown before the fix by
       compiling taps, all accepted. Kit DRC failed N+ bottoms of 1.56 and
       1.65 um on pSD.a (1.56 um also on pSD.k) and P+ tops of 0.84 um and
       above on pSD.b, and passed 1.66 and 0.83 um.
   * - L5
     - A second ``tie n`` overwrites the first in the compiler's tie table, so
       only the last N+ tie gets its pSD hole and the other is drawn under pSD.
     - wrong result
     - The compiler refuses a second tie of one kind.
     - Fixed. ``tests/test_compile.py::test_second_tie_refused``. Shown
       before the fix by compiling a tap with two N+ ties.
   * - L6
     - With the break, ``cleat_buf_2`` needs 0.81 + 0.21 + 1.32 + 2 x 0.18 =
       2.70 um, so six sites (8.47 um²) against its locked goal of 7.25 um²
       (five sites). The unbroken form ``n1 [A] VDD [n1] X [n1] VDD``
       (2.19 um) must take n1 past the shared supply column while A's pad
       holds track 3, the only track through the gap.
     - blocks
     - The stick language gains a one-contact rail column and a 0.16 um wire
       that changes track, so n1 can pass on track 2 (a single VSS contact
       puts the strap top at 0.58 um and the wire bottom at 0.76 um, M1.b).
       The goal stays pending until a five-site cell is drawn.
     - The language has both (``VSS:1``, and ``w=0.16`` on a wire whose
       ``path=`` changes track). ``tests/test_packing.py::test_one_contact_rail_column``
       puts the strap top at 0.58 um, and ``cleat_clkfilt_2`` runs X past two
       such columns on track 2 (signoff drc and lvs on the cell). The five-site
       ``cleat_buf_2`` of that form (now
       ``tests/cases/buf_2_pad_on_gate.stick``) is refused: A's pad must
       stand 0.39 um from n1's strap, so the A gate lands at 0.72 um, between
       the 0.48 and 0.96 um pin columns. The language then gained ``split``
       (row F3), and ``cleat_buf_2`` is drawn in five sites. Signoff
       ``goals`` (7.06 um²).
   * - L7
     - ``cleat_inv_8`` with A's pad beside the first rail column (pin A on
       column 1, Y with ``on=2``) needs 11 sites (15.52 um², goal 14.51).
       The landing anchored at x = 0.48 um pushes the first Y strap to
       0.91 um, and the last P diffusion ends 0.01 um inside the keep-out.
     - costly
     - ``cleat_inv_8`` puts A's pad beside an inner VDD column
       (``poly A col=4.5``, pin A on column 3), which packs into 10 sites
       (14.11 um²).
     - ``cells/cleat_inv_8.stick`` as drawn stands A's tall pad beside the
       middle VDD column (``poly A col=8.5``, pin A on column 5, Y held on
       column 6), because a pad 0.03 um off its VDD column has no room to
       grow to M1.d along track 3 between the Y straps. Signoff ``goals``
       (10 sites, 14.11 um²), ``drc``, ``lvs`` and ``abutment`` on the cell.
   * - L8
     - Neighbouring gate columns of one net (``[D] [D]``, the stack for a long
       or weak device) are packed at the same x, because the packer has no
       spacing between poly of one net. One 0.13 um gate is drawn where two
       were written.
     - wrong result
     - Neighbouring gate columns keep Gat.b (0.18 um) whatever their nets.
     - Fixed: fingers keep Gat.b from each other, pads of their own net
       aside. ``tests/test_compile.py::test_series_fingers_of_one_net_stay_apart``.
       Shown before the fix by compiling ``VDD [D] [D] Y``, with both fingers
       at x = 0.705 um.
   * - L9
     - ``cleat_clkfilt_2`` cannot be written. The language has no gate length
       for the delay stage and keeper, one width per row, one poly contact per
       net, and no spacer for the 2.0 um redundant spacing, since ``.`` and
       ``|`` columns pack to nothing.
     - blocks
     - The language gains a gate length per gate, a width per segment, several
       poly contacts per net and a spacer of given width, and the packer keeps
       the redundant spacing between the diffusions of a declared ``pair``.
     - Fixed: ``[NET:L]``, ``w=a,b,..`` per segment, several ``poly`` lines per
       net (each finger takes the nearest), ``~W`` and ``pair A B``.
       ``tests/test_stick.py`` (each new statement garbled names its file and
       line) and ``tests/test_packing.py`` (a gate 10 nm under Gat.a refused,
       at Gat.a drawn, a 1.5 um spacer held exactly, two poly contacts of one
       net, the pair at and 5 nm inside its spacing). ``cleat_clkfilt_2``
       passes signoff's drc, abutment, lvs, pex, lef and original.
   * - L10
     - In the filter A runs to the delay stage and to the C-element, and B
       from one to the other, so in any order one net crosses a block. An
       output strap covers tracks 1 to 6, a rail strap tracks 1 and 2 or 4 to
       6, and track 3 is the one crossing, which the buffer's CLK pad needs too.
     - blocks
     - The filter's floorplan is sketched by hand first. If it needs a
       crossing that the one-contact rail columns of L6 do not give, the
       template moves to eight tracks and the reason goes into its history.
     - The floorplan is in doc/clkfilt.rst (Floorplan). A is the one net that
       crosses, on a Metal2 jumper over the output stage and the C-element,
       covered by OBS in the LEF, so the template keeps seven tracks. Signoff
       drc, abutment, lvs and lef pass on ``cleat_clkfilt_2``.
   * - L11
     - The packer compares only features of different slots, and poly bars,
       wires and pin bridges are not features. A pad on another net's contact
       column, a bar through another net's pad, a wire across a rail strap and
       a pin bridge across a strap all compile and short two nets.
     - wrong result
     - After drawing, the compiler merges Metal1 and GatPoly and fails when a
       piece carries two nets or a Cont lies on a gate. Bars, wires and
       bridges join the packer as features.
     - Fixed. Bars, wire legs and jumpers are features of the slots at their
       ends, anything between the ends that they would touch is refused, and a
       pin's landing and bridge push the slots they meet to the right before
       the placement runs again (at most once per slot). Two nets in one slot
       are refused before drawing. After drawing, the net check joins Metal1,
       GatPoly, Via1 and Metal2 pieces through contacts on poly and Via1 and
       refuses a group with two nets, and checks width and space on each layer
       with every net merged. ``tests/test_packing.py``: a wire end and a
       pin bridge each move the strap beside them to exactly 0.18 um, a bar
       through another gate and jumpers that overlap or land on another net
       are refused, and ``joined_nets`` joins two nets through Via1 and Metal2
       and through a contact on poly.
   * - L12
     - Pads are packed at 0.29 um and lengthened to 0.43 um for M1.d after
       packing, so a pad between two other nets' metal fails to compile in a
       cell with room, such as the C-element ``VDD [A] [B] C`` in six sites
       with more than 1 um unused.
     - costly
     - The packer spaces a pad that carries no wire or pin at its M1.d length.
     - Fixed: a pad that no wire, pin or strap meets (a jumper's landing adds
       no area) is packed at 0.43 um. ``tests/test_packing.py::test_alone_pads_packed_at_their_area``
       compiles the C-element in six sites with both pads at 0.43 um.
   * - L13
     - A pin with ``on=`` lands on a 0.21 um strap (Y of ``cleat_inv_1`` at
       x 0.855 to 1.065 um), so its landing is 0.21 x 0.29 um. The plan's pin
       pad and ``pin.track`` name only 0.29 x 0.21 um, and a rule written that
       way fails every such pin.
     - wrong result
     - ``pin.track`` and ``lef.pin_track`` accept the landing in either
       orientation, as the kit's Via1_XX and Via1_YY vias do.
     - ``pin.track`` accepts either orientation. The built ``cleat_inv_1``
       passes with Y's vertical landing, and ``pin_y_left`` and
       ``pin_y_right`` fail it 5 nm off. ``lef.pin_track`` takes every
       single-cut Via1 of the technology LEF, Via1_YY's 0.21 x 0.29 um among
       them, so Y passes it in ``make qa``, and ``template.match`` takes the
       template's landing either way round (tests/test_qa.py).
   * - L14
     - A tapcell run on five rows with ``-distance 14`` and ``cleat_tap`` as
       end cap put taps 27.84 um apart in inner rows but every 13.44 um in the
       top and bottom rows, and placed the right end caps MY and R180, which
       hold only while the tap is mirror-symmetric about x = 0.48 um.
     - costly
     - None for the boundary rows, where OpenROAD places both checkerboard
       offsets at a cost of one tap per 13.44 um. A compile test keeps the tap
       equal to its mirror image.
     - None yet. Shown by one OpenROAD tapcell run. Signoff ``routed`` once
       the block is built.

Review of the revised plan
--------------------------

Drawing the first cells changed the plan, and one reviewer with no part in it
read the requirements and the revised plan (Design review of the architecture,
Review of the revision after the first layouts). The faults came from a signoff
run (A1), a timed kit DRC run with arithmetic (A4), a calculation (A3) and
reading (A2, A5). Rows whose part is not built yet name the part and its
pending rows.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 28 30

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - A1
     - Signoff's ``arcs`` check does not simulate ``min_pulse_width`` on a cell
       whose function copies its input. A kit buffer given a 5 ns minimum
       pulse width passed every item, so a filter Liberty with the high and
       low widths swapped, or doubled, would pass CI.
     - wrong result
     - Our own test compares each corner's ``min_pulse_width`` high and low
       with the glitch bench. ``arcs`` no longer counts as cover for R4.
     - ``cleat pulse-check`` in ``make check`` after ``signoff run``
       compares each corner's ``min_pulse_width_high`` and ``_low`` with the
       glitch bench's log in signoff's report folder, within 1 ps.
       ``tests/test_pulse_check.py`` fails swapped and doubled copies of the
       built Liberty and of a case Liberty, a width 1.01 ps off, and every
       missing or garbled input. ``tests/test_glitch_second.py`` checks the
       widths with a second simulation at every corner (doc/glitch.rst), which
       is what catches a search that is itself wrong (J2).
   * - A2
     - A filter whose A or B crosses a block on a Metal2 jumper looks, to a
       pairing deck that stops at Metal1, like an undriven delay stage with no
       path from A to B. Taken as clean it passes any layout, and inputs tied
       together in Metal2 pass ``pair.distinct``.
     - blocks
     - The pairing deck extracts through Via1 and Metal2 and fails when A does
       not reach B through a delay stage. The compiler's two-net check merges
       Via1 and Metal2 as well.
     - ``cleat/netcheck.py`` joins Via1 and Metal2 (``tests/test_packing.py``:
       overlapping jumpers and a jumper on another net's strap are refused,
       and ``joined_nets`` finds A and B joined through two Via1 and one
       Metal2). ``decks/pairing.lvs`` connects Via1 and Metal2: the drawn
       filter, whose A crosses on Metal2, is judged with A and B found
       (``tests/test_pairing_deck.py::test_clean_cases_pass``), the tied
       case fails ``pair.distinct`` (``test_inputs_tied_through_metal2``),
       and the ``filter_inputs_tied`` fault, tied on a Metal2 jumper, passes
       signoff's lvs and fails ``pair.distinct`` (faults check at 697fa71,
       doc/pairing.rst).
   * - A3
     - At ff the low glitches were swallowed up to 500 ps and the high ones up
       to 565 ps. Taking the gray band from the polarity that needs the longer
       pulse gives 3%, while the weaker polarity's band is 9%.
     - wrong result
     - Each polarity's gray band is taken as a share of that polarity's own
       window, and the larger share is reported.
     - ``tests/test_glitch.py::test_gray_is_the_larger_share`` in both
       orders, and ``test_gray_of_each_polarity_is_its_own_share``, where the
       polarity with the wider band in ps has the smaller share. On the
       extracted cell the high polarity's share is the larger at every corner
       (10.6% at ff against 5.8%).
   * - A4
     - Every fault command runs twice, and ``cleat drc`` over the whole library
       runs the kit's deck twice (drc and abutment). Seven such faults cost
       minutes of kit DRC, against about one minute of slack on two cores.
     - costly
     - Each fault command judges a small GDS of the faulty cell, one neighbour
       and the tap, and CI's time on two cores is measured whenever a step is
       added.
     - The four deck faults in ``signoff/cleat.toml`` run ``make deck-fault``
       on ``cleat_inv_1``, ``cleat_buf_4`` and ``cleat_tap``. The faults check
       took 111 s on 8 cores on 3691996, and each closing note gives
       ``.ci/run``'s time on all cores and on two.
   * - A5
     - ``cleat drc`` on a GDS of one cell wrote a configuration without a tap.
       Naming ``cleat_tap`` there finds no layout, which fails the check, and
       naming none reports an untied well and substrate (R15). ``cleat lvs``
       has the same fault.
     - blocks
     - When the named file has no ``cleat_tap``, the configuration uses the
       library's ``build/gds/cleat_tap.gds``, and the command stops and names
       the tap when that file is missing too.
     - ``test_one_cell_takes_the_library_tap``,
       ``test_no_tap_anywhere_stops_and_names_it`` and
       ``test_command_stops_without_a_tap`` in tests/test_drc_command.py, and
       the ``drc-one-cell`` step of ``make check``, which runs
       ``cleat drc build/gds/cleat_inv_1.gds`` through signoff. ``cleat lvs``
       is not built yet (``deck:pairing``).

Review of the characterisation
------------------------------

The characteriser, the Liberty and Verilog writers and the balance bench were
reviewed by a reviewer who had no part in them. It ran ``cleat char`` on
stand-in netlists built from kit devices (a NAND2, an XOR2, a MUX2, a cell with
two outputs, a drive-8 inverter and a 52-device stand-in for the filter buffer),
read the committed Liberty in OpenSTA and Yosys, and found C1 to C7. C8 was
shown by signoff's ``arcs`` check during development. Each row says whether it
was shown by a run or a calculation or found by reading.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 28 30

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - C1
     - ``min_capacitance`` was the drive-scaled first load (0.004 pF on
       ``cleat_buf_4``). With the committed tt Liberty, ``cleat_buf_4``
       driving one ``cleat_inv_1`` broke it in OpenSTA (limit 0.0040 pF, load
       0.0029 pF). The kit keeps the first load at 0.001 pF for every drive.
     - wrong result
     - Fixed. The first point of the load axis stays at the kit's 0.001 pF and
       the others scale with the drive, so ``min_capacitance`` is 0.001 pF.
     - ``tests/test_liberty.py::test_first_load_not_scaled`` (drives 1, 2, 4
       and 8). Shown before the fix by OpenSTA's ``report_check_types
       -violators`` on a ``cleat_buf_4`` driving a ``cleat_inv_1``.
   * - C2
     - In a cell with two outputs, each output's runs measured the energy of
       the whole cell, so an input edge was booked twice. On a two-output
       stand-in OpenSTA's ``report_power`` gave 74.7 fJ per cycle against the
       37.4 fJ that ngspice drew. The output not measured was also left open.
     - wrong result
     - Fixed. An input edge is booked once, on the first output that the pin
       drives, less the CV² of the other outputs' loads where they rise, and
       every output not measured carries the axis' second load. Not fixed: a
       pin that toggles only a later output under some side states has those
       edges' energy booked nowhere. No planned cell does so.
     - ``tests/test_char.py::test_two_outputs_book_energy_once`` and
       ``test_second_output_has_no_internal_power_group``. Shown before the
       fix by ``cleat char`` and OpenSTA on the stand-in.
   * - C3
     - Our function parser bound ``&`` tighter than ``^``, so ``A^B&C`` was
       ``A^(B&C)``, while OpenSTA's ``report_lib_cell`` and Yosys's ``eval``
       read ``(A^B)&C``. Verilog, side states and Liberty would disagree on
       any cell that mixes them.
     - wrong result
     - Fixed. ``^`` binds tighter than ``&``, which binds tighter than ``|``.
     - ``tests/test_function.py::test_xor_binds_tighter_than_and`` and its
       neighbours. Shown before the fix by OpenSTA and Yosys on one Liberty.
   * - C4
     - Every run steps at most 5 ps through a window of three ramps plus
       8 ns, so its cost is the simulated time times the devices. The five
       cells take 155.1 s on two workers (299 CPU-seconds) in ``.ci/run``
       under ``taskset -c 0,1`` on a clean clone, and the reviewer's
       stand-ins (a filter at 634 CPU-seconds, a MUX2 at 1,175) extrapolate
       to about 14 minutes on 2 cores for the ten timing cells of the limits,
       against the plan's 10 minutes.
     - costly
     - None yet. Sizing the hold per cell and corner from a probe run is the
       fix proposed, for the issue that adds the next cells, which must
       measure the 2-core time again. A largest step of a 200th of the input
       ramp, where that exceeds 5 ps, cut the five cells to 211 CPU-seconds
       but moved one slew of ``cleat_clkbuf_2`` by 1.5 ps (1.3%), so it was
       left out while the budget has room.
     - ``cleat char`` prints its runs and wall time in ``make check``. The
       stand-in figures are the reviewer's runs and an extrapolation by
       device count.
   * - C5
     - ``benches/balance.sp`` stopped at 12 ns. With the filter stand-in at
       ss the second falling edge of X came at 11.85 ns, so a filter 6%
       slower would void the run at ss. Its measures pair a rising input with
       a rising output, which does not serve ``cleat_clkinv_2``.
     - blocks
     - The run now lasts three periods (18 ns). The filter's section pairs
       each input edge with the output edge of the same sense that it causes,
       by count, since the filter swallows none of the bench's 3 ns pulses.
       ``cleat_clkinv_2`` is not drawn yet, and its section must pair a rising
       input with a falling output. The case of a cell 30% slower is not
       written.
     - ``tests/test_balance_bench.py`` runs the bench on the extracted
       ``cleat_clkbuf_2`` at tt and compares its rise and fall delays with
       the tt Liberty within 5% (61.0 and 63.7 ps against 60.6 and 63.4 ps in
       ``pytest -s tests/test_balance_bench.py``). The same test on the
       extracted filter gave 1081.6 and 1149.3 ps against 1093.0 and 1151.2 ps
       in its Liberty, so a measure one period off or of the wrong sense would
       show. Shown before the fix by a run of the bench on the filter stand-in
       at ss.
   * - C6
     - ``liberty`` and ``verilog`` in the Makefile did not depend on the views
       before them, so ``make -j views`` could characterise a stale extraction
       and commit it.
     - costly
     - Fixed with ``.NOTPARALLEL``, so ``make`` keeps the order of ``all``
       under ``-j``. ``make liberty`` alone still uses the extraction at hand,
       as doc/characterisation.rst says.
     - None. Found by reading, and no ``make -j`` run was made.
   * - C7
     - The Liberty writer has no ``min_pulse_width`` and the cell list no key
       for it, so the filter's Liberty would lack it, and A1 says signoff
       does not notice.
     - wrong result
     - Fixed. ``pulse_pin`` in ``char/cells.toml`` makes ``cleat char`` run
       the glitch search on the extracted cell, and the writer puts each
       polarity's shortest full-swing width on that pin, or stops when they
       are missing.
     - ``tests/test_liberty.py::test_filter_without_its_widths_is_refused``
       and ``test_filter_attributes``, ``tests/test_glitch.py::test_attach_gives_each_polarity_its_own_width``,
       and A1's pulse check in ``make check``.
   * - C8
     - Leakage counted only the VDD source. A high input feeds the gates'
       tunnelling current, and signoff, which sums every source, found
       cleat_inv_1 with A high at 50.9 pW in Liberty and 75.4 pW in ngspice at
       tt, and 27.7 pW against 149.9 pW at ff.
     - wrong result
     - Fixed. Leakage sums the VDD source and every high input. The internal
       energy takes off only what VDD leaks, since its integral holds VDD
       alone.
     - ``tests/test_char.py::test_leakage_deck_sums_vdd_and_high_inputs``,
       and signoff ``arcs`` in ``make check``.

Review of the block
-------------------

A helper that had no part in the block read the files of its first commit
(the block, its platform, the usage check and the fill cells) and the logs of
its flow run, and ran the flow in patched copies of the project with
``scripts/block_probe.sh`` on two cores. It found B1 to B9. It did not run the
whole ``.ci/run``, time the block at ss or ff, or try a clock on the CLK port.
Each row says whether it was shown by a run or found by reading.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 28 30

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - B1
     - The repair after global routing cannot buffer in front of a dont_touch
       load, so a net that breaks a slew, capacitance or fanout limit stops
       the flow (``RSZ-3006``). Shown by a probe that set a fanout limit of 2.
       No net of the block breaks a limit today.
     - blocks
     - None. Such a net is a fault of the block's netlist and is mended there,
       so the stop is the wanted outcome. ``SKIP_INCREMENTAL_REPAIR`` would let
       the block pass with the violation in a report that nothing reads.
     - The flow's finish report, which shows no violation in the CI run
       (doc/block.rst).
   * - B2
     - The usage check asked only for one instance of each master. Without
       dont_touch the flow removed all eight ``cleat_buf_4`` of the netlist and
       inserted 23 of its own, and the check still passed on ``cleat_buf_4``.
       Shown from the first R1 probe's logs.
     - wrong result
     - ``cleat block-check`` also fails when an instance of
       ``block/cleat_block.v`` is gone or has another master.
     - tests/test_block.py (instance gone, master changed, both gone, a
       buffer the flow added); the R1 probe, whose check now names every
       removed instance.
   * - B3
     - The Makefile gave ``FLOW_HOME`` a default of this machine's flow folder
       but did not export it, so ``cleat platform`` stopped when the
       environment had no ``FLOW_HOME``. Shown by a run with the variable
       unset.
     - blocks
     - The Makefile has no default. ``make block`` stops at once, naming
       ``FLOW_HOME``, when it is unset, and passes ``--flow-home $(FLOW_HOME)``
       to ``cleat platform``. ``.ci/run`` requires it like ``PDK_ROOT``.
     - ``test_make_block_needs_flow_home`` and
       ``test_make_block_passes_flow_home`` in tests/test_platform.py.
   * - B4
     - Nothing on the block checked the tap pitch, so ``-distance 28`` with end
       caps passed (the third probe in doc/block.rst).
     - wrong result
     - ``cleat block-check`` fails a row that does not start and end on a tap,
       or whose taps are further apart than ``tap.max_pitch``.
     - tests/test_block.py (28.000 um passes, 28.005 um fails, the wide gap
       first and last, a filler at either end); the pitch probe.
   * - B5
     - The hand count in doc/block.rst gave the logic 276 sites, which is the
       logic and the taps together (204 and 72). Found by reading.
     - wrong result
     - Corrected to 204.
     - doc/block.rst, "The run".
   * - B6
     - The platform's docstring said the kit's stripes need a core 55 um wide.
       It is the height that rules them out (``PDN-0185`` on TopMetal2 with
       rows 23.52 um high). Shown by a pdngen run on a copy of the
       floorplan.
     - wrong result
     - Docstring and doc/block.rst corrected.
     - Reading only.
   * - B7
     - The core's corner lies on the routing grid only because it was worked
       by hand. A later core that is off the grid would put pins off the
       tracks with no check failing. Found by reading.
     - wrong result
     - A test reads ``block/config.mk`` and checks the corner against the
       columns and tracks and the size against whole sites and rows.
     - ``test_block_core_on_the_grid`` and its one-step-off cases in
       tests/test_platform.py.
   * - B8
     - ``make block`` passed with violations left by the detailed router.
       Signoff's routed DRC would still catch them. Found by reading.
     - wrong result
     - ``make block`` fails when ``5_route_drc.rpt`` is missing or not empty.
     - The ``block`` target of the Makefile, run in every CI run.
   * - B9
     - ``cleat build`` never removed views of cells that are gone, so a renamed
       cell left its old LEF in ``build/lef``, where the platform and the usage
       check would ask for it. Found by reading.
     - blocks
     - ``cleat build`` clears the ``.gds`` and ``.lef`` files of its output
       folders before it writes, after every cell has compiled.
     - ``test_views_of_removed_cells_are_cleared`` in tests/test_build.py.

Review of the library deck
--------------------------

The library deck, its driver and ``cleat drc`` were reviewed by one reviewer
with no part in them, who ran the deck on edited copies of built cells, on the
kit's 84 cells (every one gave findings and none stopped the deck), and ran
``cleat drc`` in a copy of the project. It found D1 to D13. Each row says
whether it was shown by a run or a calculation. Every fix has its case in
tests/test_library_deck.py or tests/test_drc_command.py.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 28 30

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - D1
     - NWell and pSD were clipped to the cell's width, so an NWell ear under
       the well line or a pSD blob past a side edge passed. In a row the ear
       sits 0.03 um from the neighbour's N Activ (NW.d is 0.31 um). Shown by
       runs, the row spacing by calculation.
     - wrong result
     - NWell under the line and pSD under the line are judged over
       everything the cell holds. The full-width band tests keep the clip, so
       wells that overhang the sides above the line, as the kit's cells draw
       them, still pass.
     - ``nwell_ear_outside`` (``well.edge``), ``psd_blob_outside``
       (``implant.edge``).
   * - D2
     - pSD under the line that reached the line was left out of the
       keep-outs, so a tie island joined to the band passed at a side edge or
       at the bottom edge (the pSD.j fault of L2). Shown by runs.
     - wrong result
     - The keep-outs apply to every piece of pSD under the line that holds a
       P+ tie, joined to the band or not. A piece without a tie stays
       ``implant.edge``'s alone.
     - ``island_to_line``, ``island_full_width`` (``edge.keepout`` on both
       sides), ``island_to_bottom`` (``flip.keepout``).
   * - D3
     - ``pin.track`` judged the pin shapes (8/2), while the LEF that
       ``cleat drc`` writes publishes every labelled Metal1 piece. A pad with
       a label and no pin shape, 5 nm short of its column, passed the whole
       command. Shown by a ``cleat drc`` run that exited 0.
     - wrong result
     - A signal pin is a labelled Metal1 piece that does not touch a rail,
       the same geometry as the LEF.
     - ``pin_label_only`` (``pin.track`` 0.005).
   * - D4
     - The other side of D3: a pin shape 5 nm shorter than its pad failed
       although the metal, the label and the LEF still hold the landing.
       Shown by a run.
     - costly
     - Fixed with D3.
     - ``pin_shape_inset`` (passes).
   * - D5
     - Via1 and Metal2 had no keep-out, so a Metal2 jumper drawn to a side
       edge passed and two mirrored neighbours would short their jumpers.
       ``cleat drc``'s LEF wrote no Metal2 obstruction. Shown by a run.
     - wrong result
     - Template keys ``keepout.via1`` (0.11 um, half of V1.b) and
       ``keepout.metal2`` (0.105 um, half of Mn.b) in both keep-out rules,
       checked against the kit by the compiler. The LEF writer lists Via1 and
       Metal2 as obstructions.
     - ``metal2_left_at`` (passes), ``metal2_left_past``, ``via1_left_past``;
       ``test_template_value_under_its_rule_fails`` in tests/test_compile.py.
   * - D6
     - Only top cells were judged and split, so a library cell that another
       cell of the file places (a demo row) was skipped. Shown by a run that
       judged one cell and found nothing.
     - wrong result
     - Every cell with a prBoundary of its own is a library cell, wherever it
       is placed. A top cell without one (a row) stops the deck and
       ``cleat drc`` with its name, since it would hide what it places.
     - ``test_row_of_cells_without_boundary``,
       ``test_placed_library_cell_is_split_too``; the driver checks that the
       report lists every library cell of the file
       (``test_report_must_list_the_judged_cells``).
   * - D7
     - ``decks.run`` on a GDS with no cell returned an empty list. Shown by a
       run.
     - wrong result
     - The deck stops on a file with no cell, and the driver refuses it
       before KLayout starts.
     - ``test_file_without_cell_fails``.
   * - D8
     - ``cleat drc`` refused any cell whose prBoundary does not start at 0,0,
       although the deck judges such cells correctly. Shown by runs.
     - blocks
     - ``cleat drc`` moves each split cell, and the fallback tap, to the
       origin before it writes the GDS and LEF for signoff.
     - ``test_cell_off_the_origin_is_moved``; ``origin_centred`` (passes)
       and ``origin_centred_pin_left`` (``pin.track``).
   * - D9
     - Rails that lap past the side edges, or rails drawn as paths with
       square ends, counted as signal Metal1 and failed both keep-outs.
       Shown by runs.
     - costly
     - Metal1 in a rail's band is rail past the sides too.
     - ``rails_past_sides`` and ``rails_as_paths`` (both pass).
   * - D10
     - A VDD pin shape drawn inside the rail, short of the edge, failed as an
       unnamed pin. Shown by a run.
     - costly
     - Fixed with D3, since pins are no longer taken from the pin shapes.
     - ``vdd_pin_inside_rail`` (passes).
   * - D11
     - A pad too short for any landing was reported with its short side
       against the landing's short side (0.21 against 0.21), which reads as a
       pass. Shown by a run.
     - wrong result
     - The side that is too short is reported against the landing side it
       must hold.
     - ``pin_pad_short`` (``pin.track`` 0.25 against 0.29).
   * - D12
     - ``cleat drc`` emptied ``OUT/NAME/`` without looking, so an input file
       inside that folder was deleted. Shown by a run.
     - costly
     - The command refuses an input inside its folder, and empties only a
       folder that it marked as its own.
     - ``test_input_inside_the_folder_is_refused``,
       ``test_folder_not_made_by_cleat_drc_is_kept``,
       ``test_own_folder_is_emptied``.
   * - D13
     - Pin columns were counted from the number of sites, which holds only
       while the column pitch equals the site width. Worked by calculation.
     - wrong result
     - Columns are counted from their pitch and offset across the cell's
       width.
     - ``test_columns_follow_their_pitch`` (columns every 0.24 um).
   * - D14
     - A copy of ``cleat_inv_1`` whose prBoundary alone was 5 nm too wide was
       reported under seven rules (``cell.width``, ``rail.width``,
       ``well.edge``, ``implant.edge``, ``pin.track``, ``edge.keepout`` and
       ``flip.keepout``), since rails, NWell and pSD no longer spanned the
       frame and the rail metal was then judged as signal metal; a cell 5 nm
       too tall read as ``cell.height`` alone. Found by a random damage draw
       outside this review (the QA issue), shown again here by a run of the
       earlier deck on ``frame_wide``.
     - costly
     - The other rules judge the nearest whole-site width from the left edge,
       as they judge the template's height from the bottom edge. Rail metal
       in the template's rail band stays the rail for the keep-outs and pins
       where no rail spans the cell.
     - ``frame_wide``, ``frame_narrow`` (``cell.width`` alone), ``width_over``
       (``cell.width`` alone) and
       ``test_cell_narrower_throughout_leaves_gaps_at_its_placed_edge``
       (``cell.width``, ``rail.width`` twice, ``well.edge``,
       ``implant.edge``).


Review of the stick compiler and the filter
-------------------------------------------

The split compiler, the new statements of the stick language and
``cleat_clkfilt_2`` were read by one reviewer with no part in them, who
compiled a stick for each case, ran ``cleat drc`` on the results and signoff's
lvs on a configuration of their own. K9 and the spacer part of K8 were
partly reasoned. F1 to F3 came from our own runs while drawing the filter.
Every case below is in ``tests/cases/`` and every test in
``tests/test_packing.py``.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 28 30

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - K1
     - A poly pad just beside diffusion without touching it compiled and
       failed Gat.d and Cnt.e, 0.02 um off, three ways: a half-step pad on
       track 2 over a 0.40 um N strip, a pad on its own finger there, and a
       pad in a ``VDD:1`` column under a 0.82 um P strip. The packer saw
       diffusion only at contact columns. Shown by runs.
     - wrong result
     - Diffusion under each gate is a packer feature, features of one slot
       that come within their spacing are refused, and after drawing every pad
       and bar off the fingers keeps Gat.d, and every contact on poly Cnt.e,
       from diffusion.
     - ``test_pad_near_diffusion_refused`` (the three cases).
   * - K2
     - The pair rule was not applied within one column: A's driver on the N
       strip and d1 on the P strip shared column 2, 0.62 um apart, and
       compiled. Shown by a run.
     - wrong result
     - A driver and a stage diffusion in one slot are refused.
     - ``test_pair_in_one_column_refused``.
   * - K3
     - The walk from B took whole diffusion segments, so a C-element sharing
       its rail column with d2 joined the stage, and the filter drawn that
       way was refused in 21 sites. Shown by a run.
     - costly
     - The walk goes transistor by transistor, along the paths from a net to
       a rail through inner diffusion only. A shared contact column belongs to
       the group of the devices beside it.
     - ``test_pair_beside_a_shared_rail`` (exactly 2.0 um from A's driver to
       the shared column).
   * - K4
     - A pair whose B is driven from CLK was accepted, because B's segment
       also held a device gated by A. Shown by a run.
     - wrong result
     - Fixed with K3: the A-gated device leads to Y, not to a rail.
     - ``test_pair_through_a_pass_device_refused``.
   * - K5
     - Only the devices with a contact on A counted as A's driver, so the
       inverter from CLK to Ab could sit 0.51 um from the stage. Shown by a
       run.
     - wrong result
     - Every device in A's input cone, back to the cell's inputs, keeps the
       spacing.
     - ``test_pair_cone_keeps_the_spacing``.
   * - K6
     - Opens compiled: a pin on a strap that misses its track, two poly
       contacts of one net with nothing between them, a jumper that lands
       beside the straps it should join, and a VDD contact on the N strip.
       Two of them failed signoff's lvs. Shown by runs.
     - wrong result
     - The net check refuses a net whose Metal1, GatPoly, Via1 and Metal2
       pieces do not all join.
     - ``test_open_net_refused`` (the four cases).
   * - K7
     - A pin beside two half-step pads of its net held both to its column,
       and the second could not get there. Shown by a run.
     - costly
     - Such a pin is refused with a message that names both pads, and
       ``on=`` may name a pad, whose landing then lies along it. Jumpers may
       land on half-step pads.
     - ``test_two_pads_for_one_pin_refused``, ``test_pin_named_on_a_pad``.
   * - K8
     - A pin on its own half-step pad on track 2 over a 0.33 um N strip was
       refused, because the pad was packed at 0.29 um and had no room to grow
       to M1.d. Shown by a run. Separately, every wire and jumper across a
       spacer was refused, so a spacer could not stand between A's driver and
       the stage.
     - costly
     - Metal now crosses spacers, which still hold diffusion, poly and
       contacts apart. Packing such a pad at its M1.d length moved
       ``cleat_buf_4`` past its eight sites, so the pad part stays open.
     - ``test_metal_crosses_a_spacer``, ``test_poly_bar_across_a_spacer_refused``;
       the pad is the listed miss ``miss:halfstep_pin_area``.
   * - K9
     - doc/clkfilt.rst still described the first sizing, against a schematic
       already changed, and had no floorplan. Found by reading.
     - wrong result
     - Rewritten for the drawn sizing, with the floorplan.
     - doc/clkfilt.rst.
   * - F1
     - Into 0.6 pF at ss the filter takes 4.69 ns from CLK to X rising and
       3.68 ns falling (4.57 and 3.73 ns with d2's NMOS at 0.40 um), because
       the keeper, fed from X, fights the stack until X has moved.
       ``cleat char`` first stopped on the unsettled output. Shown by
       ``benches/clkfilt_load.sp``.
     - costly
     - The filter gets a 16 ns settle window in ``cleat char``. A keeper fed
       by its own inverter needs about 1 um that the 21 sites do not have, so
       none yet. It makes the filter the costliest cell to characterise
       (doc/glitch.rst, Cost in CI).
     - ``benches/clkfilt_load.sp`` (doc/clkfilt.rst, Heavy loads). The glitch
       search and the balance bench now run on the extracted cell, and both
       rows pass (F2, doc/glitch.rst).
   * - F2
     - At schematic level the rise and fall delays differ by 17.6% at ss,
       against 4.5% at tt, from the same fight. Shown by
       ``scripts/clkfilt_sizing.py``. The extracted cell in
       ``benches/balance.sp`` gave 16.4% at ss.
     - wrong result
     - Fixed by slowing the falling clock's path: d2's NMOS went from 0.74 to
       0.40 um in the stick and the schematic (doc/clkfilt.rst, Third round).
     - Signoff's ``balance_clkfilt_2`` on the extracted cell: 6.1% at tt,
       7.1% at ss and 7.5% at ff (``signoff run signoff/cleat.toml --only
       spec`` on the sources of 97271c2).
   * - F3
     - ``cleat_buf_2`` in five sites with a one-contact VSS column cannot hold
       pin A on a pin column (row L6).
     - costly
     - Fixed by the stick statement ``split n1 col=0``: n1's drains at the
       left edge keep a strap each, joined by wires on tracks 2 and 5 that
       meet n1's pad at half step 2.5, so track 3 is free at the edge and A's
       pad sits at half step 0.5 on the 0.48 um pin column, as in
       ``cleat_inv_1``.
     - ``tests/test_packing.py::test_buf_2_in_five_sites`` (was the listed
       miss ``miss:buf_2_five_sites``), ``test_buf_2_with_a_on_its_gate_refused``
       and the ``split`` tests beside them; signoff ``goals``, ``drc`` and
       ``lvs`` on ``cleat_buf_2``.

Review of the glitch bench plan
-------------------------------

The third revision of the plan made the glitch search a function of
``cleat`` and a signoff bench. Its reviewer showed G1, G2 and G5 by ngspice
runs on a stand-in filter and G3 and G4 by tracing the build and a user's run
(Design review of the architecture, Review of the revision for the glitch
bench, the pairing deck and the comparison). G3 and G5 belong to the glitch
bench, and G1, G2 and G4 to the pairing deck.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 28 30

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - G1
     - Comparing the delay stage's own A-to-B delay with the window fails a
       compliant filter: at ff a stage of 386 ps gave a 525 ps window in the
       stand-in, because the C-element needs A and B to agree long enough to
       overcome the keeper.
     - blocks
     - ``pair.window`` simulates the whole cell, as the deck extracted it, at
       ff with a pulse of the stated window on CLK in each polarity, and X
       must stay within 10% of its rail.
     - ``tests/test_pairing_deck.py``: the drawn filter passes, d2 at 0.99 um
       passes and at 0.98 um fails (``test_stage_below_the_window``);
       the ``filter_delay_cut`` fault fails ``pair.window`` with signoff's lvs
       passing (faults check at 697fa71); ``tests/test_pairing_window.py``
       puts the pulse test within 5% of the glitch search at ff.
   * - G2
     - A stage of three inverters gave 598 ps from A to B and passed every
       rule, while a 300 ps glitch drove X to full swing and held it.
     - wrong result
     - ``pair.distinct`` requires B within 10% of VDD of A 10 ns after a
       rising and a falling step on CLK, and ``pair.window`` fails such a
       cell too.
     - ``tests/test_pairing_deck.py::test_odd_stage``: both steps and the
       pulse test fail the three-inverter stage.
   * - G4
     - A user's filter with its C-element inputs tied on a Metal2 jumper and
       no stick has no declared pair, so a deck that works from the
       declaration skips it and exits 0.
     - wrong result
     - The deck finds every keeper-held node driven by two series stacks,
       takes A and B from the stacks' gates, lists each cell judged and not
       judged, and checks a stick's declared pair against the pair found.
     - ``tests/test_pairing_deck.py::test_tied_inputs_without_a_stick``,
       ``test_declared_pair_without_a_c_element``,
       ``test_declared_pair_other_than_found``; ``cleat lvs`` prints the
       judged and unjudged cells (``tests/test_lvs_command.py``).
   * - G3
     - Liberty is written early in ``make check`` and ``signoff run`` empties
       its report folder first, so a ``min_pulse_width`` taken from the
       signoff bench's runs would be missing on a clean clone, or stale.
     - blocks
     - The search is one function. ``cleat char`` calls it on
       ``build/extracted/cleat_clkfilt_2.spice`` during the build and writes
       the widths, signoff's ``glitch`` bench calls it on signoff's own
       extraction, and ``cleat pulse-check`` after ``signoff run`` compares
       the two within one bisection step.
     - ``make check`` runs ``cleat pulse-check build/signoff/cleat``. At
       97271c2 the Liberty's six widths and the bench's agreed within
       0.01 ps. ``tests/test_pulse_check.py`` fails swapped and doubled copies
       of the built Liberty.
   * - G5
     - The two polarities' windows can differ widely (about 860 against
       1040 ps at tt in the stand-in), so one ±10% check around one window
       gives a verdict that depends on the polarity, and a bench that swaps
       high and low keeps the window and the Liberty in agreement.
     - wrong result
     - The second simulation is made per polarity: 0.9 times that polarity's
       longest swallowed width must be swallowed and 1.1 times its
       ``min_pulse_width`` must pass, so a swap fails wherever the two differ
       by more than a tenth.
     - ``tests/test_glitch_second.py`` runs ``benches/clkfilt_pulse.sp`` on the
       extracted filter at tt, ss and ff. Besides the plan's two pulses it
       puts one at 0.97 times each ``min_pulse_width``, which must not swing
       X fully, because at tt the two full-swing widths differ by only 8.6%
       and 1.1 times the other polarity's width still passes (J2). The same
       deck with the polarities' figures swapped fails at all three corners
       (doc/glitch.rst, Second simulation).

Review of the glitch bench
--------------------------

A helper that had no part in the glitch search, the pulse check, the gate,
the filter's Liberty and ``protect_filter.tcl`` reviewed the three commits
that brought them (97271c2 to 9819b5c), in a clone of its own. Each row says
whether it was shown by a run or found by reading. The helper did not review
the fixes. Its rows were numbered H1 to H6 when they were written, and were
renamed J1 to J6 when the plan's fourth revision took H1 to H5.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 28 30

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - J1
     - ``*.log`` in ``.gitignore`` kept the pulse check's case logs out of
       the commit, so 21 of its tests failed on a clean clone. Shown by a run
       in a fresh clone, and by ``.ci/run`` on 9819b5c.
     - blocks
     - Fixed. ``.gitignore`` lets ``tests/cases/**/*.log`` through and the
       logs are committed.
     - ``.ci/run`` on a clean clone of 4f4d5f7.
   * - J2
     - A swap of high and low inside the search itself passes every check:
       ``cleat char`` and the bench run one function on one netlist, so the
       pulse check agrees with it, and at tt 1.1 times the other polarity's
       ``min_pulse_width`` still gives a full swing. Shown by planting the
       swap in the figures and all three Liberty files of a copy.
     - wrong result
     - Fixed. The second simulation runs at every corner and adds a pulse at
       0.97 times each ``min_pulse_width`` that must not swing X fully. doc/glitch.rst
       says which check finds what.
     - ``tests/test_glitch_second.py::test_second_simulation_agrees`` and
       ``test_swapped_polarities_fail`` at tt, ss and ff.
   * - J3
     - The search cost 459 CPU-seconds in ``cleat char`` and as much again in
       signoff, with a 5 ns settle after every pulse, about 7.7 minutes on two
       cores. Shown by summing the ngspice logs.
     - costly
     - Partly fixed. The two searches of a polarity share their runs until
       their brackets part, the edge delays come from the ends run, and each
       step settles for three edge delays. At 335f016 the search took 271 s
       in ``make liberty`` with the same figures. Signoff still runs it again
       on its own extraction, which the plan asks for.
     - ``tests/test_glitch.py::test_search_finds_both_edges_of_each_polarity``
       (runs shared) and ``test_steps_settle_for_three_edge_delays``; the
       cost table in doc/glitch.rst.
   * - J4
     - doc/glitch.rst said the window by hand would show a window off by a
       factor of two, but the hand models spread from 0.47 to 1.15 of the
       measured windows. Found by reading and arithmetic.
     - wrong result
     - Fixed in the document. It now says the hand figures confirm the order
       of magnitude and the shorter polarity at ff, and that the second
       simulation is what would show a factor of two.
     - doc/glitch.rst, Second simulation.
   * - J5
     - The pulse check took every Liberty value as ns, whatever its
       ``time_unit``. Found by reading.
     - wrong result
     - Fixed. It reads ``time_unit`` and refuses any unit but 1ns and 1ps.
     - ``tests/test_pulse_check.py::test_liberty_in_ps_is_read_in_ps`` and
       the cases with ``1us`` and no ``time_unit``.
   * - J6
     - ``tests/test_platform.py`` ran ``make -n block``, and make runs the
       recursive flow line even under ``-n``, so the test wrote into the
       real ``build/block/flow.log``. Shown by the file's contents.
     - costly
     - Fixed. The test moves ``BLOCK_WORK`` into its own temporary folder.
     - ``tests/test_platform.py::test_make_block_passes_flow_home``.

Review of the pairing deck
--------------------------

A helper that had no part in the pairing deck, ``cleat lvs``, the three
faults and the cases reviewed the commits 08a3c54 to f637e7c in a clone of its
own, and ran its findings again on 9ba5e10. It applied each fault in its own clone, ran the deck on sticks and GDS
edits of its own, and fed SPICE netlists of filters drawn other ways to the
deck's recognition. Each row says whether it was shown by a run or found by
reading. The helper did not review the fixes.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 28 30

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - P1
     - A filter with tied inputs whose keeper is two series devices a side
       passed ``cleat lvs`` with exit 0, listed as holding no keeper-held
       node, although signoff's lvs passed it. The recognition also missed
       fingered C-elements (the stack's middle node touches four devices)
       and a keeper gated by its own inverter when that inverter came after
       the output stage in the netlist. Shown by a run and by SPICE netlists
       fed to the recognition.
     - wrong result
     - Fixed. Fingers with one gate and the same ends are one device, every
       inverter driven from the node counts, the keeper is any path to a rail
       through a device gated by such an inverter, and a stack whose inputs
       are among the other stack's is a C-element too. The recognition is in
       ``decks/pairing_structure.rb``. A C-element with no keeper is still not
       judged, because the plan marks a filter by its keeper-held node.
     - ``tests/test_pairing_structure.py`` (fingered_tied, keeper_series,
       keeper_series_tied, keeper_inverter_before and _after, one_side_tied,
       latch); ``tests/test_pairing_deck.py::test_tied_inputs_with_a_series_keeper``
       on the helper's GDS case.
   * - P2
     - With CLK straight on the C-element and the stage (no buffer), the deck
       stopped in ``pair.apart`` on an empty driver instead of reporting.
       Shown by a run.
     - minor
     - Fixed. ``pair.apart`` is left out where there is no driver or no
       stage, which ``pair.distinct`` has already reported.
     - ``tests/test_pairing_deck.py::test_input_on_the_c_element_without_a_buffer``.
   * - P3
     - No test reached B found around the stage, an input without a driver,
       inputs that feed each other, A not reached from the input, or the
       port count of the pulse test. Found by reading and shown on SPICE
       netlists.
     - costly
     - Fixed with cases for each branch.
     - ``tests/test_pairing_structure.py`` (bypass, no_buffer, loop,
       unreached, separate_paths); the no_buffer GDS case gives the port
       count.
   * - P4
     - The deck was milder than signoff's extraction: d2 at 0.99 um passed
       the deck (9.41%) and moved X 13.1% of VDD on Magic's netlist, because
       facing edges were coupled through a third net. Shown by running the
       deck's bench on both netlists.
     - wrong result
     - Partly fixed. A conductor of a third net in the gap now shields two
       facing edges, each net carries 0 to 17% more than Magic's instead of 8
       to 36%, and the boundaries are one 10 nm step apart (1.01/1.02 um on
       the deck, 1.02/1.03 um on Magic). The stage cases were moved to 1.03
       and 1.01 um, where both extractions agree. At 1.02 um the deck still
       passes a stage that moves X 10.02% on Magic's netlist. No margin was
       added to the stated window.
     - ``tests/test_pairing_deck.py``: stage_above and stage_below;
       ``test_stage_below_the_window_on_signoffs_extraction`` is an xfail on
       the 1.02 um case, listed as ``miss:pairing_stage_between``.
   * - P5
     - ``test_only_the_nominal_section_counts`` passed with the filter on the
       nominal section removed, since that section comes first in the file.
       Shown by a run.
     - minor
     - Fixed. The test puts another style's value ahead of the nominal
       section, and fails with the filter removed (run).
     - ``tests/test_pairing_driver.py::test_only_the_nominal_section_counts``.
   * - P6
     - A fault's ``says`` matched the rule's name even where the planted copy
       had failed signoff's lvs. Found by reading.
     - minor
     - Fixed. ``cleat lvs`` ends with "signoff's lvs passed; decks/pairing.lvs
       found RULES", and each fault's ``says`` is that text with its rule.
     - The faults check of ``signoff run signoff/cleat.toml``;
       ``tests/test_lvs_command.py::test_exit_status``.
   * - P7
     - A filter with B fed from CLK through a buffer and a stage of its own,
       not through A, fails with "no delay stage lies between them". Shown on
       a SPICE netlist.
     - minor
     - None. The plan asks for B behind A through a delay stage and fails
       every other arrangement, and the message says what was found.
     - ``tests/test_pairing_structure.py`` (separate_paths).

Review of the QA deck
---------------------

``decks/qa.drc``, ``cleat/qa.py``, ``cleat qa``, ``make qa`` and
``make qa-kit`` were reviewed on 417dc15 by one reviewer with no part in them,
who worked in a clone, ran ``cleat qa`` on our library and on the kit's, read
every LEF of the kit's ``sg13g2_stdcell``, ``sg13g2_io`` and ``sg13g2_sram``
with the statement reader, compared ``lef.pin_track`` with a 5 nm brute-force
search over the kit's 283 signal pins, and checked the kit's inverter family
by hand. It found Q1 to Q14. It did not run ``signoff run`` or ``.ci/run``.
Each row says whether it was shown by a run, a calculation or by reading.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 28 30

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - Q1
     - ``cleat qa ..`` emptied ``build/qa/..``, the whole of ``build/`` with
       its virtual environments, before it read the library, and
       ``cleat qa .`` emptied ``build/qa`` with the kit's study. Shown by runs
       in scratch folders.
     - blocks
     - Fixed. The run folder is named from the resolved path, and
       ``decks.own_folder`` (now shared with ``cleat drc`` and ``cleat lvs``)
       empties only a folder marked ``.cleat-qa`` and refuses one that holds
       the library.
     - ``tests/test_qa.py::test_run_folder_is_never_a_stranger``.
   * - Q2
     - A LEF file holding both the routing layers and the macros could not be
       read, because KLayout was given it twice. Shown by a run.
     - blocks
     - Fixed. Such a file is read once as both.
     - ``test_one_lef_with_technology_and_cells``.
   * - Q3
     - A ``VIA`` placed in a pin's PORT was lost, so a pin given by a via on a
       crossing had no landing. Shown by a run.
     - wrong result
     - Fixed. The via's shapes are added to the pin's, and a via that no LEF
       defines stops the run.
     - ``test_via_in_a_port_is_pin_metal`` (a stub and a via, the via alone,
       the via 5 nm off), ``test_via_defined_nowhere_fails``.
   * - Q4
     - ``pin (A, B)`` in Liberty was read as A alone. Shown by a run.
     - wrong result
     - Fixed. Every name of the group is read.
     - ``multi_2`` in ``tests/cases/qa/ladder.lib``.
   * - Q5
     - Comparing the slowest timing group of each drive hid one condition
       that slowed down while another sped up. Shown by a run.
     - wrong result
     - Fixed. Groups with the same timing type and ``when`` are compared one
       by one. Where the drives have different groups, that is a finding and
       the slowest are compared.
     - ``cond_2`` and ``condr_2`` (the slow condition second and first),
       ``when_2`` and ``whenr_2``.
   * - Q6
     - A driving timing group with no ``cell_rise`` or ``cell_fall`` was
       skipped, and inout pins were left out of the capacitance rule. Shown
       by runs.
     - wrong result
     - Fixed. Such a group stops the run, and inout pins are judged.
     - ``test_garbled_liberty_fails`` (no cell_rise or cell_fall), ``io_2``.
   * - Q7
     - Distances off a diagonal were up to 0.4 nm short, because the 1 nm
       grown onto the places where a landing fits was added back as a length.
       Two values in ``doc/kit_findings.txt`` changed (0.05274 to 0.053151 and
       0.060682 to 0.060828 um). Shown by a run against a brute-force search.
     - minor
     - Fixed. Each piece of those places is shrunk back by 1 nm before the
       distance is taken.
     - ``test_diagonal_distance_is_measured_from_the_fit`` (0.1414 um by
       hand), the refreshed ``doc/kit_findings.txt``.
   * - Q8
     - ``template.match`` passed a macro with its VDD or VSS pin removed.
       Shown by a run.
     - wrong result
     - Fixed. Each macro needs exactly one pin of USE POWER with its rail on
       the top edge and one of USE GROUND on the bottom edge.
     - ``test_macro_without_its_supplies`` (VDD, VSS, both).
   * - Q9
     - The plan has ``template.match`` judge the GDS's pins against the
       template's tracks, and doc/qa.rst claimed it did, but the deck reads no
       pin layer. Found by reading.
     - wrong result
     - None in the deck. The library deck's ``pin.track`` is that check on
       every cell, and signoff's ``lef`` check ties each LEF pin to its net's
       metal in the GDS, so QA judges the LEF's pins. doc/qa.rst now says so.
     - ``pin.track`` cases in tests/test_library_deck.py; ``pin_a_left`` and
       ``pin_a_track6`` for the LEF.
   * - Q10
     - doc/qa.rst placed GDS findings from the cell's lower-left corner (they
       are in the cell's own coordinates) and put the kit's capacitance gaps at
       "a few aF" (up to 70 aF), and a tie's note named a library value that
       does not exist. Shown by runs and by reading the kit's findings.
     - minor
     - Fixed. The document says what is reported, and a tie's note says that
       no value is held by more cells than any other.
     - ``test_tie_names_no_library_value``, ``test_tied_sites_flag_both``.
   * - Q11
     - ``decks.run("qa", ...)`` without ``corners`` left the corners out, so a
       Liberty folder without its ff file passed. Shown by a run.
     - wrong result
     - Fixed. The corners come from the limits file unless given.
     - ``test_corners_come_from_the_limits``.
   * - Q12
     - Crossings were counted in R0 from the macro's corner alone, so a
       0.48 x 3.60 um site put every pin of the second row 0.24 um off the
       0.42 um tracks while the rule passed. Shown by calculation.
     - wrong result
     - Fixed. Every site that a macro names must be a whole number of track
       pitches, with twice each offset a whole pitch.
     - ``test_site_of_no_whole_tracks``.
   * - Q13
     - ``doc/kit_findings.txt`` is compared byte for byte, while
       ``pyproject.toml`` allowed any later KLayout or liberty-parser. Found by
       reading.
     - blocks
     - Fixed. Both are pinned to the versions that made the file (klayout
       0.30.12, liberty-parser 0.0.29). The deck runs in the machine's
       KLayout, which CI installs as it is.
     - signoff ``rebuilt`` on ``doc/kit_findings.txt`` in every CI run.
   * - Q14
     - The deck's test cases started KLayout 20 times at about 3.6 s each,
       for 0.005 s of work. Shown by timed runs.
     - costly
     - Fixed. The deck takes a list of GDS files and report databases, and
       the cases run in two starts (generic and with the template).
       tests/test_qa_deck.py went from 12.8 to 5.4 s on 8 cores.
     - tests/test_qa_deck.py, timed in ``make check``'s pytest step.

The reviewer found sound: the statement reader on PROPERTY strings holding
``END`` and ``#``, several PORTs, POLYGON, ``RECT MASK``, a SITE with a step
pattern, double-height macros, a non-zero ORIGIN and FOREIGN offsets; exact
landing fits and pins of several rectangles; table orientation, units and the
common point of ``drive.ladder``; the same tie handling in the Ruby deck and
the Python; the study's bytes through a linked ``PDK_ROOT``; and the exit
codes. No cleat family with pins is judged yet, because our library holds one
drive of each cell but the fill cells, which have no pins. If ``cleat_buf_4`` keeps the input stage of ``cleat_buf_2``, as the
kit's ``_2`` cells keep their ``_1``'s in 141 findings, ``drive.ladder`` will
fail ``make qa``.

Review of the fourth revision
-----------------------------

The fourth revision of the plan moved the comparison with the kit into a
second signoff configuration, added slew points where interpolation fails,
defined the datasheets, set the block's clock against the filter's pulse
widths and restated the CI budget from measured runs. One reviewer with no
part in the plan read the requirements and the plan and showed H1 to H5
(Design review of the architecture, Review of the fourth revision). The
rows below carry them into this table with the test or run that covers each
in this project. Rows whose part belongs to a later issue name that issue.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 28 30

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - H1
     - The kit's 1.50 V corners double every per-corner step, at least
       67.7 min on 2 cores in all, and a filter stage sized for 500 ps at ff
       gives about 410 ps at fast 1.65 V, under the locked window row.
     - blocks
     - The 1.50 V corners are outside this release. They come later in a
       configuration of their own, with the filter's rows and sizing at those
       corners decided first, and only with a measured 2-core run inside 60
       minutes.
     - Not built. A measured 2-core run when that step is filed.
   * - H2
     - A kit cell that our flow cannot reproduce must be left out and listed
       as ``kit:liberty:CELL/CORNER/present``, but a locked pending list
       without such rows refuses that row, so both configurations fail
       ``lock``.
     - blocks
     - The shared lock allows ``kit:liberty:*`` (our ``signoff/pending`` is
       checked against it by ``lock`` in every run). The kit's configuration
       has no other pending rows and lands only when it passes whole.
     - The comparison issue (``signoff/kit.toml``, ``make kit``) names the
       run that shows such a row accepted, or the whole passing run of the
       kit's configuration.
   * - H3
     - Signoff's between-point item is one interval per arc and edge, drawn
       with a fixed seed, so added slew points move the sample rather than
       prove the table, and kind cells (our configuration) has no such item
       at all, so our own inverters are never sampled between points.
     - wrong result
     - ``cleat char`` sweeps the midpoint of every slew interval at ss for the
       library's widest inverter and buffer, both edges, at three loads,
       against the table's interpolation, within 5% or 2 ps, and fails the
       build otherwise. The index gains points where the sweep fails
       (doc/characterisation.rst, The slew index). Signoff's item stays a
       spot check.
     - ``tests/test_slew_sweep.py`` (the sweep of the widest inverter at ss,
       and the judge's limits, orders and garbled inputs); the sweep inside
       every ``make liberty``, whose report ``build/liberty/slew_sweep.txt``
       gave 144 points within 1.73% (doc/characterisation.rst, The slew
       index); signoff's ``arcs`` on our configuration.
   * - H4
     - The filter's datasheet needs its window, but Liberty holds only
       ``min_pulse_width``, and the window is printed only in signoff's
       report, which every run empties.
     - wrong result
     - ``cleat char`` is to write the glitch search's figures per corner and
       polarity to a built file beside the Liberty, which the datasheet reads
       and the pulse check compares with the bench.
     - Not built. The datasheet issue brings that file, its tests and the
       pulse check on it.
   * - H5
     - At the plan's own rates the 2-core total reaches about 55 min once
       every cell and the kit's comparison are in, 5 min from the limit.
     - costly
     - The savings start with the ladder issue: the filter's table runs settle
       for a time that follows their load and slew, then pytest and the
       faults, never by dropping a check or a case. The target for this
       issue is 38 min on 2 cores.
     - ``.ci/run`` under ``taskset -c 0,1`` on a clean clone of this issue's
       last commit, whose step times are in the issue's closing note. The
       savings of this issue are the windows that follow the load
       (doc/characterisation.rst, Runs), pytest on one worker a core
       (pytest-xdist, each test file on one worker) and deck faults whose
       commands read alike, so that signoff runs their clean copy once.

Review of the inverter ladder and cleat_buf_2
---------------------------------------------

One reviewer with no part in them read commit 84cbed2 (``cleat_inv_2``,
``_4``, ``_8``, ``cleat_buf_2``, the stick statement ``split``, the ladder
check, the QA family report and the block's new instances) in a clone of its
own, ran ngspice on the extracted inverters, ``signoff run --only drc,lvs`` on
the 13 cells and the ``split`` cases, and read the LEF, the GDS and the kit's
netlists. It did not run the whole signoff configuration, ``make block``, the
protection probe or the slew sweep. Each row says how it was shown.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 28 30

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - N1
     - The commit's ``cleat/cli.py`` called functions of the slew sweep that
       its ``cleat/char.py`` did not have yet, so ``cleat char`` stopped with
       an ``AttributeError``, and its Liberty files were made by a run with
       absolute paths, not by ``make liberty``. Shown by a run.
     - blocks
     - Fixed. The sweep and its index landed in the next commit (bc40f63)
       with the rest of ``cleat char``, and the committed Liberty files were
       made again by ``make liberty`` and copied into ``liberty/``.
     - ``.ci/run`` on a clean clone of this issue's last commit.
   * - N2
     - The kit's load axis has no point between 1 fF and 23.4 fF times the
       drive, so a table read at four times the cell's own input reads the
       delay 7.8% (rise) and 9.9% (fall) under ngspice for ``cleat_inv_1``
       and 12.7% and 14.7% under for ``cleat_inv_8``. The ladder's ratios
       (0.914 to 0.940) then differ from those of direct runs (0.965 to
       0.973). Shown by ngspice runs of all four inverters.
     - wrong result
     - Fixed. The load index (``char/load_index.toml``) adds 0.012 pF times
       the drive, about four ``cleat_inv_1`` inputs, so the FO4 load lies next
       to a point at every drive, and the tt ladder now reads 0.953 to 0.966
       (doc/characterisation.rst, The load index). The first interval stays
       too wide at slow input slews (13.6% under at 1.885 ns and 48.5 fF at
       ss on ``cleat_inv_8``), listed as ``miss:first_load_interval``.
     - ``tests/test_ladder.py::test_fo4_lookup_against_ngspice`` (was the
       listed miss ``miss:fo4_load_interpolation``) and
       ``test_first_load_interval_at_a_slow_slew`` (a listed miss).
   * - N3
     - ``test_fo4_lookup_against_ngspice`` and the probe test behind
       ``miss:probe_repair_takes_buf_2`` were strict expected failures on
       ``AssertionError``, and checked their inputs with ``assert``, so a
       missing netlist or Liberty read as the listed miss. Shown by a run.
     - wrong result
     - Fixed. Their inputs are checked with ``pytest.fail``, and the probe
       test fails when the probe itself cannot run.
     - The two tests, in ``tests/test_ladder.py`` and
       ``tests/test_protect_filter.py``.
   * - N4
     - ``cleat_buf_2`` draws both stages at 0.87 of the drive-1 widths, so
       its output is 15% (rise) and 17% (fall) weaker than ``cleat_inv_2``'s,
       while the kit's ``sg13g2_buf_2`` trims its input stage only. The trim
       keeps A's capacitance (2.78 fF at tt) under ``cleat_buf_4``'s
       (2.97 fF), which ``drive.ladder`` asks. Shown by Liberty slopes, the
       extracted netlists and compiled variants.
     - costly
     - None in this issue. One strip has one width per segment, so the two
       stages of a five-site buffer share it, and ``cleat_buf_4``'s eight
       sites hold no larger input stage. The README states the 0.87. A
       notched strip in the stick language would let the output stage keep
       the drive-2 widths.
     - ``cleat qa`` on our library (``drive.ladder`` on ``cleat_buf_2`` and
       ``_4``) in ``make check``.
   * - N5
     - At 0.64 um the N strip holds one contact a column, so ``cleat_buf_2``
       carries 1.28 um of NMOS on one contact at X and at VSS, and the middle
       VSS column of ``cleat_inv_8`` (``VSS:1``, for A's pad) carries two
       fingers on one contact, about 0.16 mA at the Liberty's largest load at
       200 MHz and ff. Shown by reading the GDS and by calculation.
     - costly
     - None yet. The kit's documents read here give no per-contact current
       limit, so no check of ours judges it, and the cells stay as drawn.
     - Not covered.
   * - N6
     - ``cleat_inv_8``'s Y wire on track 4 was 0.16 um wide along its whole
       length, which holds no Via1 landing, so Y could be reached from Metal2
       at one column only (x = 2.88 um). Shown by reading the LEF.
     - costly
     - Fixed. The wire is 0.21 um wide except between columns 6 and 10,
       where A's tall pad needs the narrow wire to grow to M1.d, so Y offers
       landings at x = 0.96, 1.44, 3.36 and 3.84 um on track 4 as well.
     - Signoff ``drc``, ``lvs`` and ``lef`` on the cell; QA ``lef.pin_track``.
   * - N7
     - ``miss:probe_repair_takes_buf_2`` keeps an expected failure whose
       premise the commit removed on purpose (repair now buffers with
       ``cleat_buf_2``), while the new probe test with ``cleat_buf_2``
       dont_use covers the hazard. Found by reading.
     - costly
     - None. A written case that fails stays in as a listed miss.
     - ``tests/test_protect_filter.py``.
   * - N8
     - The ``split`` error read "is not a A contact column in both strips".
       Shown by a run.
     - costly
     - Fixed. It reads "column C does not hold a contact of NET in both the
       n and the p strip".
     - ``tests/test_packing.py::test_split_on_a_gate_column_refused``.

The reviewer found sound: ``split`` against an open split, a pin on a split
strap, columns out of range, gate and rail columns and crowded wires; the kit's
DRC and LVS on all 13 cells; the new schematics against their sticks; the
ladder's units, edges, limits and swapped-table test; the figures of
``miss:fo4_load_interpolation``; the coupling and pin access of
``cleat_inv_4``; Metal1 density of 33 to 39% in the new cells; the pins of
``cleat_buf_2``; the block's arithmetic and its use of the new cells; and the
area goals.

Faults found in the landed library
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 28 30

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - U1
     - At ss, 1.08 V and −40 C the filter's NMOS stack lost to its keeper, so
       X never rose.
     - wrong result
     - Keeper l 0.72 um, C-element PMOS 0.94 um (k6 in doc/clkfilt.rst).
     - ``tests/test_crossings.py`` at 27 crossings.
   * - U2
     - ``min_pulse_width``, taken on a near-empty X, failed with 0.2 pF on X,
       which Liberty allowed.
     - wrong result
     - X's ``max_capacitance`` 0.0468 pF; ``min_pulse_width`` the widest up
       to it.
     - ``tests/test_clkfilt_loads.py``, ``cleat pulse-check``.

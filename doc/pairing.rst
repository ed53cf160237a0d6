Pairing rules
=============

The SET filter ``cleat_clkfilt_2`` swallows a glitch on CLK because its
C-element only flips when its two inputs agree: A follows CLK through a buffer,
and B follows A through a delay stage (doc/clkfilt.rst). A filter whose two
C-element inputs are tied to one driver, or whose delay stage was cut until it
delays nothing, is still a correct layout of its own schematic, so signoff's
LVS passes it. ``decks/pairing.lvs`` fails it. It also fails a delay stage
drawn so close to A's driver that one particle strike upsets both, which is
the reason the two inputs exist.

Rules
-----

=================  ============================================================  ==================
rule               holds when                                                    value and limit
=================  ============================================================  ==================
``pair.distinct``  the C-element's two inputs are separate nets, each with        nets, stages or
                   drivers of its own; B is reached from A through a delay        fractions of VDD
                   stage and from no port around it; A is reached from the
                   input; 10 ns after a step on the input B lies within 10% of
                   VDD of A, after a rising and after a falling step; a pair
                   that the stick declares is the pair found
``pair.window``    the cell as the deck extracted it, at ff with the kit's        X's distance from
                   models, swallows a pulse of the specification's                its rail as a
                   ``filter_window`` minimum (500 ps) on its input in both        fraction of VDD,
                   polarities: X stays within 10% of VDD of its rail              limit 0.1
``pair.apart``     every diffusion that holds a device of A's driver lies at      um, limit
                   least ``redundant.spacing`` (2.0 um in tmpl/dense.toml)        2.0 um
                   from every diffusion that holds a device of the delay
                   stage, B's driver included
=================  ============================================================  ==================

The window is read from ``signoff/cleat.limits.toml`` (the ``[[spec]]`` row
named ``filter_window``, in ps), and the corner from its ``ff`` row (1.32 V,
-40 C), so the number is written once. The spacing is the same template value
that the packer keeps between A's input cone and the stage (doc/stick.rst).

Running it
----------

``cleat lvs`` runs signoff's LVS and then the deck on any GDS::

   cleat lvs my_cells.gds --schem my_netlists/

It needs ``my_netlists/CELL.spice`` for every cell with a prBoundary of its
own, and for the tap where the tap comes from ``build/gds``, and it names every
cell that has none before anything runs. It splits the file under
``build/lvs/my_cells/``, writes a signoff configuration there with
``schematic = "my_netlists/{cell}.spice"``, runs ``signoff run ... --only lvs``
(Magic and Netgen) and prints signoff's lines as they come. Then it runs the
deck, prints its findings, one line for each cell judged as a filter with its
A and B, and one line listing the cells with no keeper-held node, which the
pairing rules do not judge. It exits non-zero when signoff's lvs did not pass
or a finding is left. ``--sticks`` names the folder where ``CELL.stick`` may
declare ``pair A B`` (default ``cells/``).

From Python::

   from cleat import decks
   findings = decks.run("lvs", "my_cells.gds", template="tmpl/dense.toml",
                        schem="my_netlists", sticks="cells")

The result is a list of ``Finding`` records as for the library deck, with
``findings.judged`` (cell, A, B) and ``findings.not_judged``. Anything that
stops the deck is a ``DeckError``: a cell without a netlist, a missing or
garbled limits file or window, a missing kit file, KLayout or ngspice failing,
ngspice leaving out a measurement, a report database or a list of judged cells
that is missing, garbled or names other cells.

Finding the filter
------------------

The deck never takes a filter's word for it. It extracts every cell with its
own connectivity (Activ, GatPoly, Cont, Metal1, Via1, Metal2, pSD and NWell),
because the filter crosses A over the output stage on a Metal2 jumper. Labels
on Metal1 name the ports, and the cell's netlist names the other nets: KLayout's
netlist comparer matches the extracted circuit with ``CELL.spice`` and the deck
borrows the schematic's names (A, B, d1) for its messages. Where the comparer
cannot match a net, the deck's own name (``$7``) is printed.

A cell is judged when it holds a keeper-held node: a net Y driven by two PMOS
in series from VDD and two NMOS in series from VSS, and held by a keeper, a
path from Y to a rail through a device whose gate is driven by an inverter from
Y. In our filter Y is the C-element's output, the inverter is the output stage
and the keeper is the pair of long devices gated by X. A keeper of two devices
in series, or one gated by an inverter of its own, is found the same way.
Fingers of one device (the same gate and the same two ends) count as one
device. The stacks' gate nets are the C-element's inputs. B is the one whose
fan-in, traced back through drivers and their gates to the ports, reaches the
other, which is A. The devices between A and B are the delay stage. A cell
whose four stack gates are one net is still judged, and fails
``pair.distinct``, and so is one where a stack's inputs are among the other
stack's (one side tied). A node whose stacks have different inputs, such as a
latch's clocked inverter, is not a C-element. A cell with no keeper-held node
is listed as not judged, and where its stick declares a pair that is a
``pair.distinct`` finding too. The recognition is in
``decks/pairing_structure.rb``, and tests/test_pairing_structure.py runs it on
SPICE netlists of filters drawn other ways.

The extraction
--------------

The pulse tests run on the cell as the deck extracted it. Each transistor keeps
its drawn W and L and the AS, AD, PS and PD of its diffusion, with
``pre_layout=0`` as in signoff's extraction. The wiring capacitance comes from
the unit values of the kit's Magic extraction rules (the nominal style):

* each net's Metal1, Metal2 and field GatPoly, by area and perimeter to
  substrate, where no lower conductor of the cell lies under it;
* area over a lower conductor of another net (Metal1 over poly or diffusion,
  Metal2 over Metal1, poly or diffusion) as a capacitor between the two nets;
* facing edges of one layer within the rules' side halo (8 um) as a capacitor
  between the two nets, at the unit value over the separation plus offset,
  unless a conductor of a third net lies in the gap.

There is no resistance and no fringe from an edge to the layer below. On the
drawn filter the deck gives each net between 4% less (d1) and 17% more (Ab)
capacitance than Magic's extraction. The table sums each net's capacitors in
build/extracted/cleat_clkfilt_2.spice (``signoff extract``) and in the deck's
``runs/cleat_clkfilt_2/cell.sp``, both from the build of commit 6fedb87. The
deck's file comes from the run of tests/test_pairing_window.py below, whose
eight deck runs all extracted the same netlist.

=====  ==========  =========  =====
net    Magic (fF)  deck (fF)  ratio
=====  ==========  =========  =====
CLK    0.438       0.499      1.14
Ab     0.849       0.991      1.17
A      2.177       2.199      1.01
d1     1.462       1.398      0.96
B      0.755       0.877      1.16
Y      1.226       1.293      1.05
X      1.550       1.628      1.05
=====  ==========  =========  =====

The test bench puts four copies of the cell in one ngspice run (one thread, in
its own folder under the deck's run folder): a high pulse on a low input, a low
pulse on a high input, a rising step and a falling step. Each pulse is
trapezoidal with 30 ps edges and the stated width at half VDD, starting at
1 ns, and X drives 11.3 fF, the four ``cleat_clkbuf_2`` inputs of the glitch
search at ff. X must rest within 10% of VDD of a rail before the pulse, and its
largest distance from that rail until 10 ns after the pulse is the
``pair.window`` value. The steps give B's distance from A 10 ns after each
edge. The run's four figures land in ``runs/CELL/figures.txt``.

Against the glitch search
-------------------------

The pulse test is a simulation that signoff does not make, so we compare it
with the glitch search that ``cleat char`` runs at ff on signoff's extraction
(build/char/ff/cleat_clkfilt_2/glitch/figures.txt). On the build of commit
6fedb87 the search swallowed high pulses up to 552.729 ps and passed them in
full from 603.755 ps, and swallowed low pulses up to 590.063 ps and passed
them in full from 632.048 ps. tests/test_pairing_window.py runs the deck with
the window set to 5% under each polarity's longest swallowed pulse and 5% over
its full-swing width, rounded to 0.1 ps. The figures below are from
``pytest -s tests/test_pairing_window.py`` on that build, where all five tests
passed.

==========================  ==========  ======================  ==========
pulse                       width (ps)  X off its rail          must
==========================  ==========  ======================  ==========
high, 0.95 x 552.729        525.1       3.1% of VDD             under 10%
low, 0.95 x 590.063         560.6       1.9%                    under 10%
high, 1.05 x 603.755        633.9       101.8%                  over 90%
low, 1.05 x 632.048         663.7       101.2%                  over 90%
==========================  ==========  ======================  ==========

With the polarities' figures exchanged, the high pulse of 560.6 ps moves X by
11.0% and the low one of 633.9 ps by only 52.6%, so two of the four verdicts
fail, and a swapped polarity would show. Note that the high pulse fails by
only 1.0% of VDD, because 560.6 ps is only 1.4% longer than the longest
swallowed high pulse. An extraction off by a factor of two in capacitance
would move both windows by far more than 5%.

The cases ``stage_above`` and ``stage_below`` (d2 at 1.03 and 1.01 um) show the
other side of the comparison. On the deck's extraction a 500 ps high pulse
moves X by 8.74% and 10.53%, and on Magic's extraction, with the same bench, by
9.14% and 10.99%. The deck puts the boundary between 1.01 and 1.02 um and
Magic between 1.02 and 1.03 um, so at 1.02 um the deck passes a stage that
moves X 10.02% on Magic's netlist. That case is ``stage_between``, kept as a
listed miss (``miss:pairing_stage_between``). For the library, signoff's own
``filter_window`` row judges Magic's extraction at every corner. For a user's
GDS the deck is the only judge, and it is milder by that one step. Before the
review, when facing edges were coupled through a third net, the deck's nets
carried 8 to 36% more than Magic's and the boundaries lay four steps apart
(P4 in doc/design_review.rst).

A worked finding
----------------

The ``pair_side_by_side`` fault redraws the filter with d1 and d2 right of the
input buffer. Applied to a copy of the project::

   git worktree add ../cleat-side HEAD
   cd ../cleat-side
   patch -p1 < tests/faults/pair_side_by_side.patch
   make lvs-fault FAULT=pair_side_by_side

``make lvs-fault`` builds ``build/lvs-fault/pair_side_by_side/pair_side_by_side.gds``
(the filter and the tap) and their netlists, and runs ``cleat lvs`` on them.
Signoff's lvs passes (4 of 4 items), and the deck reports::

   rule           cell                     value     limit  note
   pair.apart     cleat_clkfilt_2           0.21         2  a diffusion of A's driver is 0.21 um from the delay stage
   cleat lvs: cleat_clkfilt_2 judged as a filter, A = A, B = B

To see it in KLayout::

   klayout build/lvs-fault/pair_side_by_side/pair_side_by_side.gds \
       -m build/lvs/pair_side_by_side/deck/pairing.lyrdb

The marker browser opens with the categories ``pair.distinct``,
``pair.window`` and ``pair.apart``. Under ``pair.apart`` the one item on
``cleat_clkfilt_2`` marks the 0.21 um gap between the P diffusion of the input
buffer (x 2.05 um) and that of d1 (x 2.26 um), with its value, its limit and
the text above.

Faults
------

Each fault is a ``[[fault]]`` of signoff/cleat.toml: a patch to a copy of the
project, ``make lvs-fault-gds`` to build the filter, the tap and their
netlists, and ``make lvs-fault``, which runs ``cleat lvs`` on them and must
print signoff's verdict and the rule ("signoff's lvs passed; decks/pairing.lvs
found RULE"). Where the circuit changes, the patch changes the stick and the
schematic together. The table is from ``signoff run signoff/cleat.toml --only
faults`` at 697fa71 (8 of 8 faults caught, 193 s on 8 cores), each row from
the same run of ``cleat lvs``.

======================  ==========================================  ===============  =================================
fault                   change                                      signoff's lvs    pairing deck
======================  ==========================================  ===============  =================================
``filter_inputs_tied``  the C-element's B gates moved onto A and    pass, 4 of 4     ``pair.distinct``: both inputs on
                        tied to it by a second Metal2 jumper; the                    net A, and the declared pair is
                        stage stays and drives only B's strap                        not the pair found;
                                                                                     ``pair.window``: 102.4% of VDD
``filter_delay_cut``    d1 from 0.35 to 0.13 um and d2 from 1.20    pass, 4 of 4     ``pair.window``: a 500 ps pulse
                        to 0.40 um (the glitch search gives a                        moves X 102.3% of VDD
                        202 ps window at ff)
``pair_side_by_side``   placement: d1 and d2 drawn right of the     pass, 4 of 4     ``pair.apart``: 0.21 um
                        input buffer; the packer's pair rule
                        (the redundant branch of ``apart()``) is
                        removed in the copy
======================  ==========================================  ===============  =================================

Cases
-----

tests/cases/pairing/README lists the cases and how they were made, and
tests/test_pairing_deck.py asserts the rules each one fires: the clean filter,
the filter mirrored, ``pair.apart`` at 2.0 um and at 1.995 um with the stage on
either side of A's driver, stages one 10 nm step either side of the window, a
stage of three inverters, B driven from Ab with no stage, inputs tied through
Metal2 with and without a stick, a stick that declares a pair in a cell with
no C-element, a stick that declares another pair, and a cell with no netlist.
tests/test_pairing_driver.py covers the limits, the kit's unit capacitances,
the list of judged cells and the failures of KLayout and ngspice.

Cost
----

``make bench-pairing`` times the deck against signoff's lvs on the filter and
the tap. At 697fa71, on a machine with nothing else running, the deck took
9.6 to 11.3 s in three runs, of which 5.3 to 6.0 s in ngspice and about 4 s
before the deck's own timer starts (KLayout took 4.8 s to start and end an
empty ``.lvs`` script), and signoff's lvs took 0.8 to 1.0 s (1.7 to 2.3 s with
its start). The deck is the slower of the two because it simulates, and a cell
that is not judged costs only its extraction.

What it does not check
----------------------

The deck knows one form of filter, the C-element with a keeper fed back
through an inverter. A C-element with no keeper is not judged, since the
keeper-held node is what marks a filter, and such a cell is only listed among
those not judged. It reads Metal1 labels for the ports and needs VDD and VSS
among them. It connects no layer above Metal2, and it does not judge the
filter's window at ss or tt, which signoff's ``filter_window`` row does on the
library.

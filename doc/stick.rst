Stick diagrams
==============

Every cell is a text file ``cells/NAME.stick``. The compiler reads it into a
plan of columns, packs the columns left to right at the least distance the
kit's rules allow, draws the shapes and refuses any layout in which one piece
of conductor carries two nets. Widths, spacings and enclosures come from the
kit's rule values and every number that two cells must share from the
template (``tmpl/dense.toml``). The parts are ``cleat/stick.py`` (parser),
``cleat/compiler.py`` (plan), ``cleat/packing.py``, ``cleat/drawing.py`` and
``cleat/netcheck.py``, with the rule and template values in
``cleat/dimensions.py``.

A small inverter reads::

   cell cleat_inv_1
   sites 3
   p VDD [A] Y   w=1.04
   n VSS [A] Y   w=0.74
   poly A col=0.5
   pin A track=3 col=1
   pin Y track=2..5 col=2 on=2

Statements
----------

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - statement
     - meaning
   * - ``cell NAME``, ``sites N``
     - the cell's name and its width in sites
   * - ``p ... w=W`` and ``n ... w=W``
     - the P and N strips, one token per column. ``w=`` gives one width for
       every diffusion segment, or one per segment from left to right
       (``w=0.74,0.33``).
   * - ``NET``
     - a diffusion contact column on NET
   * - ``NET:K``
     - the same with at most K contacts; on a rail they are the ones nearest
       the rail, so ``VSS:1`` ends its strap at 0.58 um
   * - ``[NET]``, ``[NET:L]``
     - a gate, of Gat.a or of length L um (10 nm steps). The N and P gates of
       one column are one finger and have one length.
   * - ``|``, ``.``, ``~W``
     - a break in the diffusion, an empty column, and a spacer that keeps
       everything on its two sides W um apart
   * - ``poly NET [col=C] [track=T] [pad=tall]``
     - a poly contact at column C (a half step lies between two columns) on
       track T. A net may have several; each finger is joined by a poly bar to
       the nearest one. ``pad=tall`` stands the Metal1 pad along the column.
   * - ``wire NET track=T cols=A..B [w=W]``, ``wire NET path=C@T,C@T,... [w=W]``
     - a Metal1 wire along a track, or one that changes track at the columns
       given; ``w=`` down to M1.a
   * - ``jumper NET track=T cols=A,B,...``
     - a Via1 on NET's metal at each column (a half step where a poly contact
       sits), joined in Metal2 along the track; the LEF covers it with OBS
   * - ``pin NET track=T[..U] col=J [on=C]``
     - a pin on pin column J; ``on=`` holds column C (a strap or a pad of the
       net) on that pin column. Without it a pin is held on the one half-step
       pad of its net on its tracks, if there is one.
   * - ``split NET col=C``
     - the P and N contacts of NET at column C keep a strap each, from its own
       strip, and wires join them. The gap between the straps leaves track 3
       free at that column, as ``cleat_buf_2`` needs for A's pin.
   * - ``tie n|p NET [y=Y]``
     - a well or substrate tie across the cell (taps only)
   * - ``pair A B``
     - A and its delayed copy B: every diffusion of A's drivers stays at least
       the template's redundant spacing (2.0 um) from every diffusion of the
       delay stage that leads from A to B

Packing
-------

Each column is a slot of features (diffusion, contacts, straps, fingers,
pads). A bar, a wire leg or a jumper adds features at the slots of its two
ends, and a slot between the ends must hold nothing that it would touch. A
slot is placed at the least x that keeps every feature of it clear of every
feature placed before it, then the slots are pulled right onto the pin columns
that hold them. A pin's landing sits on a fixed pin column, so a slot that
meets a landing or its bridge is moved right of it and the placement runs
again. A pad that no wire, pin or strap meets is drawn at its M1.d length, and
the packer spaces it at that length.

After drawing, the net check joins the Metal1, GatPoly, Via1 and Metal2 pieces
through contacts on poly and Via1. A group that holds two nets is a short, and
a net in more than one group is an open, and both are refused. So are shapes of
two nets within their layer's spacing, a width or space under the kit's rule
on Metal1, GatPoly or Metal2, and a pad or bar within Gat.d (its contact
within Cnt.e) of diffusion.

A stick that cannot be packed in its sites, or whose shapes would short, is an
error that names the file, the line where it can and what failed, for example::

   cells/x.stick: x: wire A on track 3 crosses metal1 of Y at column 2

The filter ``cleat_clkfilt_2`` uses most of the statements above, and
doc/clkfilt.rst gives its floorplan.

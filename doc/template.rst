Dense template
==============

The dense template holds every number that two cells must agree on. It lives in
``tmpl/dense.toml`` and is read by the stick compiler, the LEF writer, the
library decks and the block's platform files, so each value is written once.
Our cells are seven Metal1 tracks (2.94 um) tall on the kit's 0.48 um site,
where the kit's sg13g2_stdcell library uses nine tracks (3.78 um). A drive-1
inverter is three sites wide in both libraries, so ours takes 4.23 um² against
5.44 um², which is 22% less.

Rule values below are the kit's DRC rule values and carry the kit's rule names.
Coordinates are in um, with y measured up from a cell's bottom edge and x from
its left edge. Every template value is on the kit's 5 nm grid.

Site, tracks and columns
------------------------

.. list-table::
   :header-rows: 1
   :widths: 25 30 45

   * - item
     - value
     - note
   * - site
     - ``cleat_dense_site``, 0.48 x 2.94 um, SYMMETRY Y
     - the kit's site width
   * - Metal1 tracks
     - y = 0.42 k, k = 0 to 7
     - the kit's Metal1 pitch, rails on k = 0 (VSS) and k = 7 (VDD)
   * - pin tracks
     - k = 2 to 5 (y = 0.84, 1.26, 1.68, 2.10)
     - Metal1 pins are centred on these
   * - pin columns
     - x = 0.48 j, j = 1 to sites − 1
     - the kit's Metal2 grid (pitch 0.48 um from offset 0)

A pin is a Metal1 shape centred on a pin track and a pin column, so the Via1
that lands on it sits under a Metal2 track and the router reaches it without
off-grid access. The columns on the cell's own sides (j = 0 and j = sites) are
never used, because Metal1 keeps 0.09 um from the sides.

Tracks 1 and 6 carry wiring but no pins. A 0.16 um wire (M1.a) on track 1 spans
y = 0.34 to 0.50 and keeps 0.20 um from the rail, but a 0.21 um Via1 landing
there spans 0.315 to 0.525 and keeps only 0.175 um, under M1.b (0.18 um).

Layers
------

Layers use the kit's names and GDS numbers.

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - layer
     - GDS
     - use
   * - Activ
     - 1/0
     - diffusion and ties
   * - GatPoly
     - 5/0
     - gates and their contact pads
   * - Cont
     - 6/0
     - contacts to Activ and GatPoly
   * - Metal1
     - 8/0
     - rails, straps and pins
   * - Metal1 pin, text
     - 8/2, 8/25
     - pin shapes and their labels
   * - Via1
     - 19/0
     - sizes the pin landing, never drawn in a cell
   * - NWell
     - 31/0
     - the upper band
   * - pSD
     - 14/0
     - the upper band and P+ ties
   * - prBoundary
     - 189/4
     - the cell outline, on the boundary purpose as in the kit's cells

Rails
-----

The rails are 0.28 um of Metal1 centred on the bottom and top edges, so 0.14 um
of each lies inside the cell. A 0.16 um wire on track 1 then has its lower edge
at 0.42 − 0.08 = 0.34 um, which is 0.34 − 0.14 = 0.20 um from the rail, above
M1.b (0.18 um). M1.b alone would allow a rail up to 2 x (0.34 − 0.18) = 0.32 um.
Above 0.30 um, however, M1.e asks for 0.22 um to any line with more than 1.0 um
of parallel run, and a track-1 wire would then need a rail of at most
2 x (0.34 − 0.22) = 0.24 um. The rail can therefore never exceed 0.30 um.

We take 0.28 um rather than 0.30 um so that the library deck's width cases stay
on the grid. A centred rail 10 nm narrower or wider (0.27 or 0.29 um) keeps both
edges on 5 nm, while a 5 nm change to a 0.30 um rail does not (0.295 um puts its
edges at ±0.1475 um), and 0.305 um would arm M1.e.

Note that the rail width and the contact keep-off below are tied. At 0.29 um a
strap at the keep-off would sit 0.175 um from the rail, so the two values must
change together.

Vertical budget
---------------

The cell is built up from the rules, bottom to top. The PMOS half mirrors the
NMOS half about the middle of the cell.

.. list-table::
   :header-rows: 1
   :widths: 12 38 50

   * - y (um)
     - edge
     - worked from
   * - 0
     - bottom edge, VSS rail centre
     - origin
   * - 0.09
     - lowest GatPoly end
     - half of Gat.b (0.18)
   * - 0.14
     - VSS rail top
     - half of the 0.28 um rail
   * - 0.27
     - NMOS diffusion bottom
     - 0.09 + Gat.c (0.18)
   * - 0.32
     - lowest end of a signal strap
     - 0.14 + M1.b (0.18)
   * - 0.37
     - lowest Cont
     - 0.32 + M1.c1 (0.05)
   * - 1.01
     - NMOS diffusion top
     - 0.27 + Wn (0.74)
   * - 1.32
     - NWell and pSD line
     - 1.01 + NW.d (0.31), and 1.63 − NW.c (0.31)
   * - 1.63
     - PMOS diffusion bottom
     - 2.67 − Wp (1.04)
   * - 2.57
     - highest Cont
     - 2.94 − 0.37
   * - 2.67
     - PMOS diffusion top
     - 2.94 − 0.27
   * - 2.94
     - top edge, VDD rail centre
     - 7 x 0.42
   * - 2.99
     - pSD top
     - 2.94 + 0.05
   * - 3.25
     - NWell top
     - 2.94 + 0.31

Diffusion ends
~~~~~~~~~~~~~~

Every other row is flipped, so two rows share each rail and face each other
across it. Every GatPoly shape therefore keeps half of Gat.b, 0.09 um, from the
top and bottom edges, and two gates that meet across a rail are 0.18 um apart. A gate extends
Gat.c (0.18 um) beyond its diffusion, so the NMOS diffusion can start no lower
than 0.09 + 0.18 = 0.27 um. By the same argument the PMOS diffusion ends at
2.94 − 0.27 = 2.67 um.

The wells and the gap
~~~~~~~~~~~~~~~~~~~~~

NWell must enclose P+ Activ by NW.c (0.31 um) and keep NW.d (0.31 um) from N+
Activ outside it. The gap between the NMOS and PMOS diffusion is therefore at
least 0.31 + 0.31 = 0.62 um, with the NWell edge exactly in its middle. That
leaves 2.94 − 2 x 0.27 − 0.62 = 1.78 um for the two devices. We give the NMOS
0.74 um (0.27 to 1.01 um), the kit's drive-1 width, and the PMOS the rest,
1.04 um (1.63 to 2.67 um), against the kit's 1.12 um. The NWell line is then at
1.01 + 0.31 = 1.63 − 0.31 = 1.32 um, with no slack on either side.

pSD starts on the same line. That keeps it 0.31 um from the NMOS diffusion,
above pSD.d (0.18 um), and makes it reach 0.31 um below the PFET gate, above
pSD.i (0.30 um).

The gap also holds each input's poly contact. A Cont is Cnt.a (0.16 um) wide and
keeps Cnt.e (0.14 um) from Activ, which takes 0.14 + 0.16 + 0.14 = 0.44 um. Its
GatPoly pad encloses it by Cnt.d (0.07 um) and keeps Gat.d (0.07 um) from Activ,
which takes 0.07 + 0.07 + 0.16 + 0.07 + 0.07 = 0.44 um as well. The gap has
0.18 um to spare, and the contact's centre can lie anywhere from
1.01 + 0.14 + 0.08 = 1.23 um to 1.63 − 0.14 − 0.08 = 1.41 um. Track 3
(y = 1.26 um) falls in that window and track 4 (1.68 um) does not, so an input
whose pad sits over its poly contact uses track 3.

Contact keep-off
~~~~~~~~~~~~~~~~

No Cont lies within 0.37 um of the top or bottom edge. A Metal1 strap that runs
along a diffusion to its last contact must cover that contact with an endcap of
M1.c1 (0.05 um), and when the strap carries a signal it must keep M1.b (0.18 um)
from the rail, whose edge is 0.14 um inside the cell. That gives
0.14 + 0.18 + 0.05 = 0.37 um. The keep-off applies to every Cont, whatever its
net.

The keep-off costs no contacts. A column of k contacts needs
0.16 k + 0.18 (k − 1) um (Cnt.a and Cnt.b), and each contact stays Cnt.c
(0.07 um) inside its diffusion.

.. list-table::
   :header-rows: 1
   :widths: 16 28 14 14 28

   * - device
     - contact window (um)
     - span
     - fits
     - without keep-off
   * - NMOS, 0.74 um
     - 0.37 to 1.01 − 0.07 = 0.94
     - 0.57
     - 2 (0.50)
     - 0.34 to 0.94, 0.60, still 2
   * - PMOS, 1.04 um
     - 1.63 + 0.07 = 1.70 to 2.57
     - 0.87
     - 3 (0.84)
     - 1.70 to 2.60, 0.90, still 3

Three NMOS contacts would need 0.84 um and four PMOS contacts 1.18 um. The
PMOS column has only 0.03 um to spare.

Above the top edge
~~~~~~~~~~~~~~~~~~

NWell reaches 0.31 um and pSD 0.05 um above the top edge. Inside a block the
row above is flipped and shares the VDD rail, so its NWell and pSD continue
ours. At a block's top row nothing continues them, and the cell's own shapes
must meet the rules.

pSD.i wants pSD 0.30 um beyond the PFET gate, whose top is 2.67 um, so pSD
must reach 2.97 um, which is 0.03 um above the edge. The overhang cannot grow
much further, because it enters the row above, where a flipped ``cleat_tap``
has its N+ tie. That tie's top is at most 2.71 um in its own cell, so it lies
0.23 um from the shared edge, and keeping 0.18 um (pSD.d) to it leaves at most 0.05 um of
overhang. The template takes that upper value.

Note that the architecture (cleat-deck architecture, The dense template) names
pSD.d for this limit. The kit's deck applies pSD.d only to N+ Activ in PWell.
An N+ tie sits in NWell, where the rule is pSD.d1 at 0.03 um, which would allow
a tie top of 2.94 − 0.05 − 0.03 = 2.86 um (2.835 um after the Activ flip
keep-out). We keep 0.18 um and the 2.71 um limit as margin.

The architecture also gives NW.c as the reason for the 0.31 um NWell overhang.
NW.c is measured from the P+ Activ, and from the PMOS top at 2.67 um it needs
NWell only up to 2.98 um, 0.04 um above the edge. Even P+ Activ at the flip
keep-out (2.835 um) would need 0.205 um. The 0.31 um overhang covers both, but
it is a choice, not NW.c's value.

Horizontal pitch
----------------

A single contacted device needs, across its diffusion, Cnt.c, Cnt.a, Cnt.f, the
gate length Gat.a, Cnt.f, Cnt.a and Cnt.c:

   0.07 + 0.16 + 0.11 + 0.13 + 0.11 + 0.16 + 0.07 = 0.81 um

Every further gate that shares a contact with its neighbour adds
Gat.a + 2 Cnt.f + Cnt.a = 0.13 + 0.22 + 0.16 = 0.51 um, so n contacted gates in
one strip take 0.30 + 0.51 n um.

With the Activ keep-out of 0.105 um on each side, a single device needs
0.81 + 0.21 = 1.02 um, more than two sites (0.96 um), so the drive-1 inverter is
three sites (1.44 um) wide. Drawn to these numbers, its diffusion runs from
x = 0.31 to 1.12 um with the gate at 0.65 to 0.78 um, and its pins take the two
inner columns, A at x = 0.48 um and Y at x = 0.96 um.

Pin pads
--------

Every signal pin holds a Via1 landing on its column and track. Via1 is V1.a
(0.19 um) square, and Metal1 encloses it by V1.c1 (0.05 um) at two opposite
ends and V1.c (0.01 um) at the other two sides, so the landing is
0.19 + 0.10 = 0.29 um by 0.19 + 0.02 = 0.21 um. The template holds the two
sides as ``landing.long`` and ``landing.short``, which the compiler and the
library deck read, and the compiler refuses a template whose landing is
smaller than the kit's Via1 rules give. That is only 0.061 um², under
M1.d (0.09 um²), so a pad must be larger than its landing. At 0.21 um wide it
must be at least 0.43 um long (0.0903 um²). The pad of A on the drive-1
inverter runs from x = 0.14 to 0.625 um and y = 1.155 to 1.365 um
(0.485 x 0.21 um, 0.102 um²), with its landing centred on x = 0.48 um and track
3.

Edge and flip keep-outs
-----------------------

Each shape keeps half of its layer's spacing rule from the left and right
edges, so any two cells abut in either order and either mirror. The same halves
apply from the top and bottom edges, so two rows that share a rail are clean in
every flip. The keep-outs cover Activ, GatPoly, Cont and Metal1. The rails are
exempt, and NWell and pSD run the full width with their own overhangs.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - layer
     - keep-out (um)
     - half of
   * - Activ
     - 0.105
     - Act.b (0.21)
   * - GatPoly
     - 0.09
     - Gat.b (0.18)
   * - Cont
     - 0.09
     - Cnt.b (0.18)
   * - Metal1
     - 0.09
     - M1.b (0.18)
   * - P+ Activ, sides only (``keepout.pactiv``)
     - 0.18
     - pSD.c, see below
   * - pSD under the well line (``keepout.psd``)
     - 0.155
     - pSD.b (0.31), for the tap's island

The rules between layers then hold across an edge with room. GatPoly to a
neighbour's Activ is at least 0.09 + 0.105 = 0.195 um (Gat.d, 0.07 um), and Cont
to a neighbour's GatPoly at least 0.18 um (Cnt.f, 0.11 um).

Note that the Activ keep-out lets P+ Activ come within 0.105 um of a side, where
NW.c needs 0.31 um of NWell beyond it. Inside a row the neighbour's NWell
provides that, but at a row end it does not, so the outer cell of every row
must be a tap, which holds no P+ Activ in NWell.

P+ Activ keeps 0.18 um (pSD.c) from the left and right edges, more than the
Activ keep-out. The tap opens pSD over its full width around its N+ tie (see
below), so a neighbour's PMOS beside a tap finds no pSD across the edge at that
height and must be enclosed by its own pSD. The compiler applies this to every
P strip, and N strips keep the plain 0.105 um. The value is the template key
``keepout.pactiv``, so the library deck checks the same number, and the
compiler refuses a template that sets it under pSD.c.

Taps
----

The row cells are tapless. ``cleat_tap`` is two sites wide and holds an N+ tie
in NWell to VDD and a P+ tie to VSS, and signoff's configuration names it as the
library's tap with VDD and VSS joined.

.. list-table::
   :header-rows: 1
   :widths: 35 20 45

   * - item
     - value
     - from
   * - tie Activ, least width
     - 0.30 um
     - Cnt.a + 2 Cnt.c = 0.16 + 0.14
   * - tie inset from the sides
     - 0.24 um
     - NW.e
   * - N+ tie bottom, lowest
     - 1.66 um
     - 1.32 + pSD.a (0.31) + pSD.d1 (0.03), for the pSD under the tie's hole
   * - P+ tie top, highest
     - 0.83 um
     - 1.32 − pSD.b (0.31) − pSD.c (0.18), for the island under the line
   * - N+ tie top, highest
     - 2.71 um
     - pSD overhang of the row above, see above. The contact keep-off holds
       a one-contact tie to 2.64 um, under this bound
   * - tie Activ area, least
     - 0.122 um²
     - Act.d
   * - P+ tie pSD area, least
     - 0.25 um²
     - pSD.k
   * - tap spacing in a row, most
     - 28 um
     - LU.a and LU.b (20 um)
   * - other cell width, most
     - 56 sites (26.88 um)
     - fits between two taps

A tie's Activ must hold one contact, so it is at least 0.30 um wide. One site
leaves 0.48 − 2 x 0.105 = 0.27 um inside the keep-outs, which is too narrow. At
a row end the NWell stops at the tap's outer side, and NW.e wants it to enclose
the N+ tie by 0.24 um, so the N+ tie keeps 0.24 um from the sides. The P+ tie
keeps the same inset for the sake of its pSD (below). Two sites leave
0.96 − 2 x 0.24 = 0.48 um between the insets.

The areas need more than the contact. A 0.30 x 0.30 um tie has only 0.09 um²,
so for Act.d a tie grows, for example to 0.30 x 0.41 um or 0.48 x 0.30 um.
Below the line pSD is drawn only around P+ ties, and that island needs
0.25 um² for pSD.k and at least 0.31 um of width (pSD.a). Where it sits is set
by pSD.b and pSD.j against the neighbours, as the next paragraph shows.

The tap as drawn differs from the insets above in two places, both found in
signoff's abutment runs. The pSD hole around the N+ tie spans the whole tap
width and reaches pSD.d1 (0.03 um) above and below the tie, because side strips
of pSD next to the hole would be under pSD.a (0.31 um) at a row end. The P+
tie's pSD island keeps half of pSD.b (0.155 um) from every edge, the bottom
edge included. Taps abut taps in every flip, so two islands then never come
closer than pSD.b, and the island stays more than pSD.j (0.30 um) from the NFET
gates of the row below, which start 0.27 um beyond the shared rail. An island
that reached the bottom edge failed pSD.j there, and islands 0.075 um from the
sides failed pSD.b between two taps.

.. list-table::
   :header-rows: 1
   :widths: 35 30 35

   * - shape
     - x (um)
     - y (um)
   * - N+ tie Activ
     - 0.24 to 0.72
     - 2.34 to 2.64
   * - P+ tie Activ
     - 0.24 to 0.72
     - 0.30 to 0.60
   * - pSD hole
     - 0 to 0.96
     - 2.31 to 2.67
   * - pSD island
     - 0.155 to 0.805
     - 0.155 to 0.78

The hole's margin beyond the tie (0.03 um) is the template key
``tap.hole_margin`` and the island's inset (0.155 um) is ``keepout.psd``. The
compiler draws the tap from them and refuses values under pSD.d1 and half of
pSD.b, and the library deck's ``implant.edge`` and keep-out rules check the
drawn tap against the same keys.

LU.a and LU.b allow 20 um from any P+ Activ in NWell or N+ Activ in PWell to a
tie. Taps are placed at both ends of every row and at most 28 um apart, so no
device is more than about 14 um from a tie. A cell of 56 sites still fits
between two taps (28 − 0.96 = 27.04 um). In the block, OpenROAD's
``tapcell -distance`` is half the in-row pitch, so the platform passes 14 um and
names ``cleat_tap`` as the end cap.

History
-------

The template was drawn at seven tracks (2.94 um) and has not changed. If the
first cells show that seven tracks cannot hold a pin on every input, it moves
to eight tracks (3.36 um), and the reason is recorded here. The height is never
chosen by a check.

The routed block
================

The cells must route in a real block before more of them are drawn, so the
library carries a small one, ``cleat_block``, and ``make block`` takes it
through the OpenROAD flow scripts from its structural netlist to GDS. Signoff's
``routed`` check then runs the kit's DRC (latch-up rules included) and LVS on
the result and asks for an instance of every row cell as it is drawn now.

The design
----------

``block/cleat_block.v`` is written by hand and is never synthesised
(``SYNTH_NETLIST_FILES``). Each later cell adds instances to it.

.. list-table::
   :header-rows: 1
   :widths: 20 12 50

   * - cell
     - instances
     - where
   * - ``cleat_clkbuf_2``
     - 7
     - a tree from CLK, one root, two branches and four leaves driving CKO[3:0]
   * - ``cleat_clkfilt_2``
     - 1
     - between the second branch and its two leaves, so CKO[3:2] pass the SET
       filter
   * - ``cleat_inv_1``
     - 35
     - four chains A[i] of three inverters, each ending in a fanout of four
       (Y[15:0]), the two loads of the buffer chain (Z[1:0]), the four loads
       of ``cleat_buf_2`` (V[3:0]) and the first stage of the driver from D
   * - ``cleat_inv_2``, ``cleat_inv_4``, ``cleat_inv_8``
     - 1, 1, 1
     - the rest of the driver from D, each stage twice the one before, so
       each drives a fanout of two
   * - ``cleat_inv_2``
     - 8
     - the loads of ``cleat_inv_8``, driving W[7:0]
   * - ``cleat_buf_2``
     - 1
     - at the end of the buffer chain, driving four ``cleat_inv_1`` (V[3:0])
   * - ``cleat_buf_4``
     - 8
     - one at the end of each inverter chain, and a chain of four from B
   * - ``cleat_tie``
     - 2
     - HI[1:0] and LO[1:0]
   * - ``cleat_tap``
     - placed by the flow
     - end caps and a checkerboard in every row
   * - ``cleat_fill_1``, ``_2``, ``_4``
     - placed by the flow
     - every free site

The block has no register, because the library has no flip-flop yet. The SDC
(``block/cleat_block.sdc``) therefore gives a virtual clock of 3 ns and times
every path from port to port, the path through the clock tree and the SET
filter included. A clock
on the CLK port would make CTS treat the inputs of the tree's buffers as sinks
and try to rebuild the tree, which stops the flow, because those buffers are
dont_touch.

The die is 96 by 58.8 um with a core of eight rows of 126 sites (60.48 by
23.52 um). The core's lower left corner is at (17.76, 17.64), which is 37
columns and 42 Metal1 tracks from the origin, so every pin column and pin track
of a placed cell lies on the routing grid in either row orientation. The margin
holds the kit's power ring.

The platform
------------

``cleat platform -o DIR`` writes the platform at run time into a folder outside
the repository (``make block`` picks one under ``$TMPDIR``, named after a hash of
the clone's path). It reads the kit's ORFS platform in ``$FLOW_HOME`` and our
own views and template, and copies nothing of either into the repository.

.. list-table::
   :header-rows: 1
   :widths: 25 60

   * - item
     - source
   * - technology LEF, RC values, global-route adjustment
     - the kit's platform (``sg13g2_tech.lef``, ``setRC.tcl``, ``fastroute.tcl``)
   * - KLayout technology and layer properties
     - the kit's platform, copied beside the generated files
   * - cell LEF
     - one file made from ``build/lef``: our site and every cell
   * - Liberty, GDS
     - ``build/liberty/cleat_dense_tt.lib``, ``build/lib.gds``
   * - site and tracks
     - ``cleat_dense_site``, tracks at 0.48 um in x and 0.42 um in y from offset
       0 on Metal1 to Metal5; the top metals keep the kit's tracks
   * - power grid
     - the kit's ring on TopMetal1 and TopMetal2, with Metal1 followpins of the
       rail width (0.28 um) joined to it at both ends of every row
   * - taps
     - ``tapcell -distance 14 -tapcell_master cleat_tap -endcap_master cleat_tap``
   * - fill
     - ``cleat_fill_4``, ``cleat_fill_2``, ``cleat_fill_1``
   * - ties and smallest buffer
     - ``cleat_tie`` (HI, LO) and ``cleat_buf_2``

The kit's TopMetal stripes (2.2 um at a 75.6 um pitch) do not fit this core,
whose eight rows are only 23.52 um high (pdngen stops with ``PDN-0185``), so the
grid has none. Every followpin is fed from the ring at both row ends. The flow's
own power analysis reports a worst drop of 0.65 mV on VDD for this block, which
no check of ours or of signoff judges.

OpenROAD's ``tapcell -distance`` is half the in-row pitch of its checkerboard.
The template allows taps 28 um apart in a row (``tap.max_pitch``), so the
platform passes 14. Worked for this core, with a site of 0.48 um: 14 um is
29 sites (13.92 um), so the interior taps of alternate rows sit 13.92 and
27.84 um in from the row start and repeat every 27.84 um, and the end caps sit
at 0 and 59.52 um. The six inner rows get two interior taps each and the two
boundary rows four (at a pitch of 13.44 um), which is 20 taps and 16 end caps.
The run below inserted exactly these (``TAP-0004`` and ``TAP-0005`` in the
tapcell log).

Protection and the usage check
------------------------------

Before the floorplan, ``block/dont_touch.tcl`` (``PRE_FLOORPLAN_TCL``) joins the
supply pins and sets every instance of the netlist dont_touch. The order
matters, because ``global_connect`` skips dont_touch instances. The flag stays
in the database through every later step, so neither the floorplan's buffer
removal and repair nor timing-driven global placement can take a cell out.
The netlist's two ties drive ports only, so ``SKIP_REPAIR_TIE_FANOUT`` keeps the
flow from copying them.

After the flow, ``make block`` fails when the detailed router's report
(``5_route_drc.rpt``) is missing or not empty. Then ``block/cell_usage.tcl``
writes two reports of the final database, the masters with their counts and
every instance with its master and lower left corner, and ``cleat block-check``
fails on any of these:

* a CORE macro of ``build/lef`` with no instance;
* an instance of ``block/cleat_block.v`` that is gone, or that has another
  master (cells the flow adds, such as port buffers, are allowed);
* a row whose leftmost or rightmost instance is not ``cleat_tap``;
* two taps in a row further apart than the template's ``tap.max_pitch``
  (28 um), measured corner to corner.

A report it cannot read, an empty one or a line of the wrong form fails too.
The second check is needed because a master can survive while its instances do
not. In the first probe below the flow removed all eight ``cleat_buf_4`` of the
netlist and then inserted 23 of its own, so a count of masters alone still saw
``cleat_buf_4``. ``make block`` then copies ``6_final.odb`` and ``6_final.gds``
to ``build/block/``, where ``[routed]`` in ``signoff/cleat.toml`` finds them,
and prints the benchmark line.

The block's instances stay dont_touch through the repairs after global routing
too. When a net of the block breaks a slew, capacitance or fanout limit there,
the resizer cannot buffer in front of a dont_touch load and the flow stops
(``RSZ-3006``). We leave it so, because such a net is a fault of the netlist
and must be mended there. The finish report of the run below shows no such
violation.

The run
-------

The figures here are from ``make block`` on commit bc40f63, which brought
the load index after ``cleat_inv_2`` to ``_8`` and ``cleat_buf_2`` had joined
the block, on 8 cores. It printed ``cleat block: 287 instances, flow 85 s on
8 cores`` while other simulations shared the machine.
``signoff run signoff/cleat.toml --only routed`` passed on that block, with
every row cell used as now drawn, LVS matched and no violation from the kit's
DRC. The
flow's timing report gives a worst slack of 1.21 ns against the 3 ns virtual
clock.

The instance count can be worked by hand. The netlist has 65 instances and the
flow adds 36 taps (above). The core has 8 × 126 = 1008 sites, of which the
logic takes 297 (35 × 3, 9 × 4, 6, 10, 5, 8 × 8, 7 × 6, 21 and 2 × 4 sites)
and the taps 72, which leaves 639 for fill. The run placed 142
``cleat_fill_4``, 27 ``cleat_fill_2`` and 17 ``cleat_fill_1``, which is
568 + 54 + 17 = 639 sites in 186 instances. So 65 + 36 + 186 = 287, which is
the count that ``make block`` and signoff's ``routed_instances`` report.

Probes of the design review's faults
------------------------------------

``scripts/block_probe.sh PATCH`` copies the project with its built library into
a temporary folder, applies a patch from ``tests/faults/`` there, runs
``make block`` and then ``signoff run signoff/cleat.toml --only routed``. Each
patch begins by saying that it is a deliberate test bug. The probes are not
part of CI. Each took about a minute and a half on six cores. The outcomes
below are from runs on commit 1d18cdb.

.. list-table::
   :header-rows: 1
   :widths: 25 30 40

   * - patch
     - what it plants
     - outcome
   * - ``block_no_dont_touch``
     - no dont_touch before the floorplan (R1)
     - Global placement removed 15 buffers (``RSZ-0026``) and inserted 23
       ``cleat_buf_4`` port buffers. ``cleat block-check`` failed on the
       missing ``cleat_clkbuf_2`` and named all 15 removed instances, and
       signoff's routed failed on ``uses/cleat_clkbuf_2``.
   * - ``block_tap_distance_no_endcap``
     - ``-distance 28`` and no end cap, the tap placement first planned (R2)
     - ``cleat block-check`` failed on rows that start or end on a filler.
       Signoff's routed failed on four LU.a and three LU.b markers, all
       between 4.5 and 8 um in from the row starts.
   * - ``block_tap_distance_pitch``
     - ``-distance 28`` with the end caps kept
     - ``cleat block-check`` failed on taps 55.68 and 31.68 um apart in the
       six inner rows. Signoff's routed passed, because with the end caps and
       the neighbouring rows' taps every device stays within the 20 um of LU.a
       and LU.b. So the kit's rules allow this block, and only our own tap
       pitch refuses it.

Protecting the filter
---------------------

OpenROAD takes ``cleat_clkfilt_2`` for a plain buffer (X = CLK). The Liberty
marks it ``dont_use``, which keeps repair from inserting it, our platform lists
every cell that the Liberty marks ``dont_use`` in ``DONT_USE_CELLS`` as well,
and the shipped
``block/protect_filter.tcl`` sets dont_touch on the instances a design already
has. In ORFS it can be the design's ``PRE_FLOORPLAN_TCL``. In any other flow
it is sourced after ``link_design`` and before the first buffer removal, and
the flag then stays in the database. It prints how many instances it
protected, or that it found none. Other masters can be named in
``::cleat_filter_masters`` before sourcing. Because ``global_connect`` skips
dont_touch instances, the script joins the filter's supply pins first, through
the flow's global connections when it has any and to ``VDD`` and ``VSS``
otherwise (``::cleat_filter_power``, ``::cleat_filter_ground``). Our block's
``dont_touch.tcl`` sources it after joining the supplies.

``scripts/protect_filter_probe.sh`` links ``scripts/protect_filter_probe.v``
(the filter between clock buffers, and a data path with a fanout of sixteen)
and runs ``remove_buffers``, global placement, ``repair_design`` and
``repair_timing -setup`` and ``-hold`` against a 1 ns virtual clock, with the
script and without it. It fails when, with the script, a filter is lost or a
new one appears. We ran ``scripts/protect_filter_probe.sh --work
build/protect_probe/run-final`` on commit 97271c2, before the script and the
probe were committed, on a Liberty that marks the filter ``dont_touch`` and
``dont_use``. It passed, and both runs took about a second. The same command
on 2ccea27 (``--work build/protect_probe/final-2ccea27``) gave the same
result.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - case
     - the netlist's filter
     - buffers that repair inserted
   * - with the script
     - kept, and ``remove_buffers`` took only the two data buffers
     - four ``cleat_buf_4``, five ``cleat_clkbuf_2``
   * - without it
     - removed by ``remove_buffers`` with the other nine buffers, so the
       Liberty's ``dont_touch`` alone does not keep it
     - two ``cleat_buf_4``, ten ``cleat_clkbuf_2``

Given a copy of the Liberty from before ``dont_use`` was written
(``--liberty``), the probe failed, because ``repair_design`` inserted four
``cleat_clkfilt_2`` as fanout and slew buffers.

SET filter window
=================

``cleat_clkfilt_2`` passes a clock edge only once node A (the buffered clock)
and node B (A through the delay stage) agree, and its C-element holds X while
they disagree. A pulse on CLK that ends before B has followed A, and before
the stack has pulled Y past the output inverter's threshold against the
keeper, leaves X where it was. A longer pulse passes, delayed by the stage. In
between lies a narrow band of pulses that move X only part of the way. The
circuit and its sizing are in doc/clkfilt.rst.

This document measures the window on the extracted cell at the
specification's three corners. The rows it must meet are ``filter_window``
(the longest swallowed pulse, at least 500 ps) and ``filter_gray`` (the band of
partly passed pulses, at most 25% of the window).

The glitch search
-----------------

The search is ``cleat/glitch.py``. It drives CLK through a ``cleat_clkbuf_2``,
so the pulse reaches the filter with a real gate's edges, and X drives four
``cleat_clkbuf_2`` inputs. The source is ngspice's double-exponential ``exp``
source with a 20 ps rising and a 60 ps falling time constant, starting 500 ps
into the run. A high pulse starts from a low clock and a low pulse from a high
one.

.. list-table:: Terms
   :header-rows: 1
   :widths: 25 75

   * - term
     - meaning
   * - width
     - the pulse width on CLK at half VDD, measured in the run
   * - swallowed
     - X stays within 10% of VDD of its rail for the whole run
   * - full swing
     - X gets within 10% of VDD of the other rail and comes back
   * - window
     - the smaller of the two polarities' longest swallowed widths
   * - gray
     - (shortest full-swing width − longest swallowed width) / longest
       swallowed width of one polarity, the larger of the two, in percent

For each polarity two bisections run side by side, one for the longest
swallowed pulse and one for the shortest full-swing pulse. Both bisect the
source's duration between 100 ps and 4196 ps in 12 steps, so the last step is
1 ps. Before the steps, one run checks both ends for each polarity: the
100 ps pulse (about 150 ps on CLK) must be swallowed and the 4196 ps pulse
must pass in full. When either fails, the search stops with an error that
says every pulse passes or none does, and prints no figure. A run in which X
does not rest at its rail before the pulse, or does not come back to it
afterwards, is an error too, and so is any missing or garbled measurement. A
last run times an ordinary edge each way (a 4196 ps pulse) from CLK to X at
half VDD.

Every run is one ngspice process with one thread in its own folder. A corner
makes 50 runs: the ends, four bisections of 12 steps and the edge run. The
bisections of a corner go on in parallel, and every run takes a slot of one
gate that bounds the ngspice processes to the cores given.

The search runs in three places:

* ``cleat glitch NETLIST --corner C`` on any netlist of the filter, with the
  kit's MOS models at that corner or with ``--header`` a header that another
  tool wrote for the corner. It prints every figure as ``name = number``.
* Signoff's bench ``glitch`` in ``signoff/cleat.toml`` calls the same command
  once per corner, on the netlist that signoff extracts and with signoff's own
  header, and judges ``window_ps`` and ``gray_pct``. The clock buffer comes
  from ``build/extracted/``, which signoff extract wrote.
* ``cleat char`` runs it on ``build/extracted/cleat_clkfilt_2.spice`` at each
  corner beside the tables and writes each polarity's shortest full-swing
  width into that corner's Liberty as ``min_pulse_width_high`` and
  ``min_pulse_width_low`` on CLK (doc/characterisation.rst).

``cleat pulse-check`` runs in ``make check`` after ``signoff run``. It reads
the glitch bench's log of each corner in signoff's report folder, checks that
the log's window is the one signoff judged at that corner
(``spec/values.csv``), and compares each polarity's full-swing width with
that corner's Liberty. Each must lie within one bisection step (1 ps). The
bench's figures have to be read from its logs, because ``report.json`` keeps
only each row's worst value. ``tests/test_pulse_check.py`` applies a swapped
and a doubled copy of the built Liberty, and both fail every comparison.

Results
-------

The figures below come from ``cleat char`` in ``make liberty`` on the
extracted cell at commit 97271c2. Signoff's glitch bench, run with
``signoff run signoff/cleat.toml --only spec`` on the same sources, printed
the same window and gray figures at every corner, and ``cleat pulse-check``
found each Liberty width within 0.01 ps of the bench's.

.. list-table:: Window of the extracted cell (ps, gray in %)
   :header-rows: 1
   :widths: 10 10 14 14 10 14 16

   * - corner
     - pulse
     - longest swallowed
     - shortest full swing
     - gray
     - CLK to X edge
     - min_pulse_width (ns)
   * - tt
     - high
     - **871.3**
     - 954.3
     - 9.5
     - 1071.8 rising
     - 0.9543
   * - tt
     - low
     - 982.9
     - 1035.9
     - 5.4
     - 1130.7 falling
     - 1.0359
   * - ss
     - high
     - 1567.3
     - 1716.3
     - 9.5
     - 1905.5 rising
     - 1.7163
   * - ss
     - low
     - **1533.7**
     - 1602.7
     - 4.5
     - 1757.5 falling
     - 1.6027
   * - ff
     - high
     - **566.7**
     - 626.7
     - 10.6
     - 703.3 rising
     - 0.6267
   * - ff
     - low
     - 653.1
     - 691.0
     - 5.8
     - 752.5 falling
     - 0.6910

The window (bold) is 871 ps at tt, 1534 ps at ss and 567 ps at ff, so
``filter_window`` holds with 67 ps to spare at ff. Gray is at most 10.6%,
against 25%. At tt and ff the high pulse is the weaker one, because it passes
only once two 0.33 um NMOS in series beat the 1.04 um keeper PMOS. At ss the
low pulse is weaker, because d1's PMOS charges d2's gate slowly when hot and
at 1.08 V, while the C-element's fight is about the same on both sides.

Transients of 100 to 500 ps
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The scan cell proposal (Radiation-Hardened Mux-Type Scan Cell, Full-Custom
Design: Thesis Proposal, section 3.1) models a strike by a double-exponential
pulse of 100 to 500 ps. A transient of that width on the clock net at the
filter's input is swallowed at every corner, of either polarity. The margin
is smallest at ff, where the high window is 567 ps, 67 ps past the widest such
transient. At tt the margin is 371 ps and at ss 1034 ps. A transient between
567 and 627 ps at ff falls in the gray band and can reach X as a short pulse,
and one wider than that passes as a clock pulse.

The hardened flip-flop paper (The Design of a SEE Hardened D Flip-Flop,
section 3) finds that clock pulses under 1.42 ns do not flip its output, with
a 1 ns delay stage at 0.5 um and 5 V. That is the same idea at a much older
node, so its figures serve only as context.

Clocking cost
~~~~~~~~~~~~~

A clock that must pass the filter needs each phase longer than that
polarity's ``min_pulse_width``: at ss 1.72 ns high and 1.60 ns low, so a clock
of 50% duty needs a period of at least 3.43 ns there (about 290 MHz). At tt
the bound is 2.07 ns and at ff 1.38 ns. The CLK-to-X delay (1.9 ns at ss into
four clock-buffer inputs) comes on top of the tree's own. The block's virtual
3 ns clock (doc/block.rst) does not time the filter's input as a clock, so
this bound is not checked there.

Sweep
-----

``scripts/glitch_sweep.py --corner C`` runs 40 pulses of each polarity, from
the search's floor to 2800 ps of source duration, and draws X's peak
excursion, as a share of VDD away from its rest rail, against the width on
CLK into ``build/glitch_sweep/C.svg`` (and ``C.csv``). In its runs at tt, ss
and ff the excursion stayed under 0.01 VDD for short pulses, crept up just
before the window and then jumped to a full swing within one or two points
(69 ps apart). Both polarities rose monotonically at all three corners, as the
bisection assumes. Only one partial point was seen at tt and three at ss.

Second simulation
-----------------

``benches/clkfilt_pulse.sp`` checks the search with a plain deck. It puts
trapezoid pulses with 30 ps edges straight on CLK of the extracted filter,
with the same four loads. ``tests/test_glitch_second.py`` runs it at tt with
0.9 times each polarity's longest swallowed width, which must be swallowed,
and 1.1 times each polarity's ``min_pulse_width``, which must swing X fully
and let it come back. ``pytest -s tests/test_glitch_second.py`` on the build
of 97271c2 gave:

.. list-table:: Second simulation at tt
   :header-rows: 1
   :widths: 30 20 25 25

   * - pulse
     - width (ps)
     - X's extreme (V)
     - verdict
   * - high, 0.9 × 871.3
     - 784.2
     - 0.027
     - swallowed
   * - high, 1.1 × 954.3
     - 1049.7
     - 1.220
     - full swing
   * - low, 0.9 × 982.9
     - 884.6
     - 1.190
     - swallowed
   * - low, 1.1 × 1035.9
     - 1139.5
     - −0.009
     - full swing

The same test with each polarity's figures taken from the other one must
fail, and it does: a high pulse of 0.9 × 982.9 ps is not swallowed. At tt the
two polarities' swallowed widths differ by 12.8%, so a swap shows there. Their
full-swing widths differ by only 8.6%, so a swap of ``min_pulse_width`` alone
would pass this deck at tt. ``cleat pulse-check`` compares within 1 ps and
catches that case.

The window is also set beside the delay stage worked by hand (doc/clkfilt.rst,
Window by hand). The stage's delay plus the time the stack needs to flip Y
against the keeper gives 264 ps (high) and 402 ps (low) at ff with step edges,
0.47 and 0.62 of the search's windows, and 412 and 752 ps (0.73 and 1.15) when
d2 and the stack are taken to act only at the end of their input's ramp. The
second model lands within a factor of two on both polarities, so a window
figure off by a factor of two would show.

Cost in CI
----------

The filter is the slowest cell to characterise, because its tables need a
16 ns settle window (doc/clkfilt.rst, Heavy loads) and its glitch search is a
chain of runs. In ``make liberty`` at 97271c2 on 8 workers, the ngspice logs
give these run times, summed over the runs of each part:

.. list-table:: ngspice time in ``cleat char`` (s)
   :header-rows: 1
   :widths: 30 20 20 20

   * - part
     - tt
     - ss
     - ff
   * - cleat_clkfilt_2 tables
     - 202
     - 195
     - 333
   * - cleat_clkfilt_2 glitch search
     - 163
     - 171
     - 125
   * - the other four timing cells
     - 103
     - 139
     - 126

The filter takes 1189 s of the 1549 s. The other cells' tables are unchanged.
The gate serves the glitch search's runs before the table runs, so the
search's chains of dependent runs are not left for the end, and the whole
step keeps every core busy. ``.ci/run``'s times are in the closing note of
the issue that added the search.

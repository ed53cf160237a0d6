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
afterwards, is an error too, and so is any missing or garbled measurement.
The same run times an ordinary edge each way from CLK to X at half VDD, on
its 4196 ps pulses.

Every run is one ngspice process with one thread in its own folder. The ends
run lets X settle for 5 ns after its longest pulse, and every later run for
three times the slower edge's delay (2.1 ns at ff, 5.2 ns at ss). The two
bisections of a polarity ask for the same durations until one of them meets a
partly passed pulse, and such a run is made once and shared, since its deck
is the same. A corner made 37 to 40 runs in ``make liberty`` at 335f016,
against 50 without the sharing. The bisections of a corner go on in
parallel, and every run takes a slot of one gate that bounds the ngspice
processes to the cores given.

The search runs in three places:

Beside the search at the bench's own load, the shortest full-swing pulse of
each polarity is searched again with X's ``max_capacitance`` (0.0468 pF) added
to the four loads as a capacitor. That search bisects for the full swing
alone, with its own ends run and settle time, in ``load_1/`` beside the
others. ``{polarity}_min_pulse_ps``, the wider full-swing pulse of that
polarity of the two loads, is the ``min_pulse_width`` (Loads on X below). The window and gray stay at the
bench's own load, where the window is smallest.

The search runs in three places:

* ``cleat glitch NETLIST --corner C`` on any netlist of the filter, with the
  kit's MOS models at that corner or with ``--header`` a header that another
  tool wrote for the corner. It reads the filter's drive and
  ``max_capacitance`` from ``char/cells.toml`` and the load axis from
  ``char/load_index.toml``, and prints every figure as ``name = number``.
* Signoff's bench ``glitch`` in ``signoff/cleat.toml`` calls the same command
  once per corner, on the netlist that signoff extracts and with signoff's own
  header, and judges ``window_ps`` and ``gray_pct``. The clock buffer comes
  from ``build/extracted/``, which signoff extract wrote.
* ``cleat char`` runs it on ``build/extracted/cleat_clkfilt_2.spice`` at each
  corner beside the tables and writes each polarity's ``min_pulse_ps`` into
  that corner's Liberty as ``min_pulse_width_high`` and
  ``min_pulse_width_low`` on CLK (doc/characterisation.rst).

``cleat pulse-check`` runs in ``make check`` after ``signoff run``. It reads
the glitch bench's log of each corner in signoff's report folder, checks that
the log's window is the one signoff judged at that corner
(``spec/values.csv``), and compares each polarity's ``min_pulse_ps`` with
that corner's Liberty. Each must lie within one bisection step (1 ps). The
log's ``min_pulse_ps`` must be the widest full-swing width it prints, and its
last added load must reach the Liberty's ``max_capacitance`` on X. The
bench's figures have to be read from its logs, because ``report.json`` keeps
only each row's worst value. ``tests/test_pulse_check.py`` applies a swapped
and a doubled copy of the built Liberty, and both fail every comparison. Note
that the bench and ``cleat char`` run one function on the same extracted
netlist, so this check finds a Liberty that disagrees with the search, not a
search that is wrong. The second simulation below checks the search itself.

Results
-------

The figures below come from ``cleat char`` in ``make check`` on the build of
commit 28f8fa6 (the cell drawn in 6fedb87). In the same ``make check``,
signoff's glitch bench printed exactly these figures at every corner,
``spec/values.csv`` holds the same window and gray, and ``cleat pulse-check``
found each Liberty width within 0.01 ps of the bench's. The last column is
the widest full-swing width over X's loads up to its ``max_capacitance``
(Loads on X), so it lies above the shortest full swing at the bench's own
load.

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
     - **831.3**
     - 900.3
     - 8.3
     - 1022.0 rising
     - 0.9763
   * - tt
     - low
     - 897.9
     - 955.9
     - 6.5
     - 1051.0 falling
     - 1.0489
   * - ss
     - high
     - 1407.3
     - 1524.3
     - 8.3
     - 1719.1 rising
     - 1.6653
   * - ss
     - low
     - **1399.7**
     - 1476.7
     - 5.5
     - 1631.9 falling
     - 1.6027
   * - ff
     - high
     - **552.7**
     - 603.8
     - 9.2
     - 682.3 rising
     - 0.6517
   * - ff
     - low
     - 590.1
     - 632.0
     - 7.1
     - 693.6 falling
     - 0.6920

The window (bold) is 831 ps at tt, 1400 ps at ss and 553 ps at ff, so
``filter_window`` holds with 53 ps to spare at ff. Gray is at most 9.2%,
against 25%.

Each polarity's window is roughly the A-to-B delay of its edge plus the time
the stack then needs to pull Y past the output inverter's threshold against
the keeper, and the two polarities differ in both parts. A rising A gets
through the stage sooner, because d1's NMOS discharges d2's gate faster than
d1's 0.36 um PMOS charges it. The high pulse is the slower one to flip Y,
because two 0.33 um NMOS in series must beat the keeper PMOS (0.94 um wide,
0.72 um long), while a low pulse has the 0.94 um PMOS stack against the
0.33/0.72 um keeper NMOS. To see which part wins at each corner, we ran a copy
of the search's ends deck of each corner again, keeping its 4196 ps pulses and
timing A, B and Y on their edges (ngspice in a scratch folder on the build of
commit 6fedb87, the copy not committed). The four parts add up to the CLK-to-X
edges above.

.. list-table:: Ordinary edges of the extracted cell, split at A, B and Y (ps)
   :header-rows: 1
   :widths: 12 12 15 15 15 15

   * - corner
     - edge
     - CLK to A
     - A to B
     - B to Y
     - Y to X
   * - tt
     - rising
     - 93.3
     - 503.6
     - 286.1
     - 139.1
   * - tt
     - falling
     - 84.8
     - 681.6
     - 159.9
     - 124.7
   * - ss
     - rising
     - 148.6
     - 819.0
     - 514.1
     - 237.4
   * - ss
     - falling
     - 138.4
     - 1066.2
     - 241.4
     - 185.8
   * - ff
     - rising
     - 60.2
     - 347.6
     - 186.4
     - 88.1
   * - ff
     - falling
     - 53.7
     - 462.1
     - 98.0
     - 79.9

At tt the falling stage is 178 ps slower than the rising one, and the high
pulse's flip only 126 ps slower than the low pulse's. At ff the two
differences are 114 and 88 ps. In both the stage wins, so the high pulse is
the weaker one. At ss (1.08 V, 125 C) the NMOS stack loses the most against
the keeper, and the high flip is 273 ps slower against a stage that is 247 ps
faster, so the low pulse is the weaker one there, by 7.6 ps.

Transients of 100 to 500 ps
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The scan cell proposal (Radiation-Hardened Mux-Type Scan Cell, Full-Custom
Design: Thesis Proposal, section 3.1) models a strike by a double-exponential
pulse of 100 to 500 ps. A transient of that width on the clock net at the
filter's input is swallowed at every corner, of either polarity. The margin
is smallest at ff, where the high window is 553 ps, 53 ps past the widest such
transient. At tt the margin is 331 ps and at ss 900 ps. A transient between
553 and 604 ps at ff falls in the gray band and can reach X as a short pulse,
and one wider than that passes as a clock pulse.

The hardened flip-flop paper (The Design of a SEE Hardened D Flip-Flop,
section 3) finds that clock pulses under 1.42 ns do not flip its output, with
a 1 ns delay stage at 0.5 um and 5 V. That is the same idea at a much older
node, so its figures serve only as context.

Loads on X
~~~~~~~~~~

The keeper is driven from X, so it fights the stack that flips Y until X has
moved (doc/clkfilt.rst, Heavy loads), and the heavier X's load, the longer A
and B must agree before Y stays flipped. ``tests/test_clkfilt_loads.py`` puts
1.05 times each corner's ``min_pulse_width`` of each polarity through the
search's setting with 0, 1/3, 2/3 and all of X's ``max_capacitance`` added to
the four loads, and requires a full swing wherever a plain ``cleat_clkbuf_2``
in the filter's place swings fully. On the build of commit 5650465, whose
Liberty took ``min_pulse_width`` at the bench's own load and allowed 0.6 pF,
it failed at every corner. With 0.2 pF added the filter swallowed those
pulses, X moving 8.2 and 7.6% of VDD at tt (high, low), 7.1 and 8.4% at ss and
9.4 and 8.7% at ff, while the buffer swung 96.3 to 99.6%. At 0.4 and 0.6 pF
the buffer itself reached only 51 to 79%.

So X's ``max_capacitance`` is now 0.0468 pF, the third point of its axis, and
``min_pulse_width`` is the wider full-swing pulse of the bench's own load
(about 11 fF of four clock-buffer inputs) and that load with 0.0468 pF added.
The stated ``min_pulse_width`` holds for loads on X up to that
``max_capacitance`` of 0.0468 pF, at every corner, as far as the loads
searched and the four that the test runs show. The widths below come from
``cleat char`` in ``make check`` on the build of commit 7d29d27, when the
search also added 0.024 pF, and signoff's bench printed the same in that run.
That width lay between the other two at every corner and never set the
figure, so the search no longer runs it. ``make check`` on the build of
commit 28f8fa6 gave the same widths at the own load and at 0.0468 pF.

.. list-table:: Shortest full-swing pulse against the load added on X (ps)
   :header-rows: 1
   :widths: 10 10 16 16 16 16

   * - corner
     - pulse
     - own load
     - 0.024 pF added
     - 0.0468 pF added
     - min_pulse_width (ns)
   * - tt
     - high
     - 900.3
     - 942.3
     - 976.3
     - 0.9763
   * - tt
     - low
     - 955.9
     - 1005.9
     - 1048.9
     - 1.0489
   * - ss
     - high
     - 1524.3
     - 1603.3
     - 1665.3
     - 1.6653
   * - ss
     - low
     - 1476.7
     - 1543.7
     - 1602.7
     - 1.6027
   * - ff
     - high
     - 603.8
     - 629.7
     - 651.7
     - 0.6517
   * - ff
     - low
     - 632.0
     - 664.1
     - 692.0
     - 0.6920

The width grows by 1.6 to 2.0 ps per fF at tt, 2.7 to 3.0 at ss and 1.0 to
1.3 at ff, so the figure rose 8 to 10% over the bench's own load. In both
runs of ``make check``, ``tests/test_clkfilt_loads.py`` passed at every
corner: at each added load and both polarities the filter swung X fully, as
the buffer did. The routed block's filter drives two ``cleat_clkbuf_2`` inputs and
1.4 fF of wire, 6.6 fF in the SPEF of ``make block`` on the same build.

Clocking cost
~~~~~~~~~~~~~

A clock that must pass the filter needs each phase longer than that
polarity's ``min_pulse_width``: at ss 1.67 ns high and 1.60 ns low, so a clock
of 50% duty needs a period of at least 3.33 ns there (about 300 MHz). At tt
the bound is 2.10 ns (477 MHz) and at ff 1.38 ns (723 MHz), both set by the
low phase. The CLK-to-X delay (1.72 ns rising and 1.63 ns falling at ss into
four clock-buffer inputs) comes on top of the tree's own. Note that a 3 ns
clock of 50% duty, such as the block's virtual clock (doc/block.rst), has
1.5 ns phases, shorter than both ss figures. That clock does not time the
filter's input as a clock, so this bound is not checked there.

Sweep
-----

``scripts/glitch_sweep.py --corner C`` runs 40 pulses of each polarity, from
the search's floor to 2800 ps of source duration, and draws X's peak
excursion, as a share of VDD away from its rest rail, against the width on
CLK into ``build/glitch_sweep/C.svg`` (and ``C.csv``). We ran it at tt, ss and
ff with ``--jobs 2`` on the build of commit 6fedb87, 80 ngspice runs and about
50 s a corner. The source durations are 69.2 ps apart, and so are the widths
on CLK, except for the first step at ss (76.5 ps high and 78.3 ps low). The
excursion stayed under 0.01 VDD for short pulses and crept up just before the
window, to between 0.012 and 0.034 VDD at the last swallowed point. The next
point was partial, and X swung fully at the point after that, or at ss one
point later. That makes one partial point for each polarity at tt and ff and
two at ss. Every verdict agrees with the search's figures for its corner. The
excursion rose monotonically with width for both polarities at every corner,
as the bisection assumes, except between the two shortest low pulses at ss
(148 and 227 ps on CLK), where it fell from 0.0054 to 0.0049 VDD, far inside
the swallowed band.

Second simulation
-----------------

``benches/clkfilt_pulse.sp`` checks the search with a plain deck. It puts
trapezoid pulses with 30 ps edges straight on CLK of the extracted filter,
with the same four loads, so neither the source nor the driving buffer is
the search's. ``tests/test_glitch_second.py`` runs it at every corner with
three pulses of each polarity, taken from the search's figures
(``build/char/CORNER/cleat_clkfilt_2/glitch/figures.txt``) and the Liberty:

* 0.9 times the longest swallowed width, which must be swallowed;
* 0.97 times ``min_pulse_width``, which must not swing X fully;
* 1.1 times ``min_pulse_width``, which must swing X fully and let it come
  back.

The last two carry on X the capacitor that the search added where it found
that polarity's ``min_pulse_width``, 0.0468 pF for both polarities at every
corner, and the first none.

``pytest -s tests/test_glitch_second.py`` on the build of commit 28f8fa6 gave
these extremes of X (VDD is 1.2, 1.08 and 1.32 V, and the 10% bands are 0.12,
0.108 and 0.132 V from each rail):

.. list-table:: Second simulation, width on CLK in ps and X's extreme in V
   :header-rows: 1
   :widths: 10 15 15 15 15 15 15

   * - corner
     - high, 0.9 × swallowed
     - high, 0.97 × mpw
     - high, 1.1 × mpw
     - low, 0.9 × swallowed
     - low, 0.97 × mpw
     - low, 1.1 × mpw
   * - tt
     - 748.2: 0.015
     - 947.0: 0.347
     - 1073.9: 1.216
     - 808.1: 1.190
     - 1017.5: 0.772
     - 1153.8: −0.012
   * - ss
     - 1266.6: 0.016
     - 1615.4: 0.318
     - 1831.8: 1.094
     - 1259.7: 1.074
     - 1554.6: 0.713
     - 1762.9: −0.010
   * - ff
     - 497.5: 0.018
     - 632.2: 0.386
     - 716.9: 1.337
     - 531.1: 1.311
     - 671.3: 0.831
     - 761.3: −0.013

Every pulse did what its figure says, and all six tests passed. The pulses at
0.97 and 1.1 times ``min_pulse_width`` put each polarity's full-swing width at
its load between two runs of another method, 3% below and 10% above it. The
two polarities' ``min_pulse_width`` differ by 7.4% at tt, 3.9% at ss and 6.2%
at ff, so a search that swapped them would fail here at every corner, at ss
by the least. There the low pulse at 0.97 times the high figure is
1615.4 ps, 12.7 ps past the low ``min_pulse_width``. The same test also runs
every corner with each polarity's figures taken from the other one, and each
of those runs gave one wrong verdict, as it must. At tt and ff the high pulse
at 0.97 times the low figure (1017.5 and 671.3 ps) swung X fully, and at ss
the low pulse of 1615.4 ps did (a run from a scratch script of the test's own
functions on the build of commit 7d29d27, whose figures are the same, which
prints what the test only asserts).

The window is also set beside the delay stage worked by hand (doc/clkfilt.rst,
Window by hand). The stage's delay plus the time the stack needs to flip Y
against the keeper gives 267 ps (high) and 431 ps (low) at ff with step edges,
0.48 and 0.73 of the search's windows on the build of commit 6fedb87, and 436
and 807 ps (0.79 and 1.37) when d2 and the stack are taken to act only at the
end of their input's ramp. The high window with step edges falls outside a
factor of two on its own, and the hand figures spread over more than a factor
of two between them (0.48 to 1.37). They confirm the order of magnitude and
that the high window is the shorter at ff, but on their own they would not show
a window off by a factor of two. The second simulation does that.

Cost in CI
----------

The filter is the slowest cell to characterise, because its glitch search is
a chain of dependent runs and its tables once needed a 16 ns settle window
(doc/clkfilt.rst, Heavy loads). In ``make liberty`` on the build of 335f016
with 8 workers and nothing else running, with that window, the ngspice logs
give these times, summed over the runs of each part:

.. list-table:: ngspice time in ``cleat char`` (s)
   :header-rows: 1
   :widths: 40 20 20 20

   * - part
     - tt
     - ss
     - ff
   * - cleat_clkfilt_2 tables and leakage
     - 182.5
     - 179.9
     - 152.8
   * - cleat_clkfilt_2 glitch search
     - 80.0
     - 119.9
     - 70.8
   * - the other cells
     - 104.5
     - 118.7
     - 94.7

The filter takes 786 s of the 1104 s, and the step took 154 s. The glitch
search took 459 s before its runs were shared and shortened (the same
``make liberty`` at 97271c2, on a machine that was busy with other runs, so
that figure is high by some amount). The other cells' tables are unchanged.
Signoff's glitch bench runs the search again on its own extraction, once per
corner. ``.ci/run``'s times on 8 and 2 cores are in the closing note of the
issue that added the search.

Each table run's window now follows its load and slew (doc/characterisation.rst,
Runs). ``cleat char --jobs 2`` under ``taskset -c 0,1``, on the sources of
commit bc40f63 (13 cells), took 1265 ngspice-seconds and 634 s. The filter's
tables and leakage took 285 s of them over the three corners, its glitch search
275 s and the other cells 705 s, the slew sweep included.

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
three times the slower edge's delay (2.3 ns at ff, 5.7 ns at ss). The two
bisections of a polarity ask for the same durations until one of them meets a
partly passed pulse, and such a run is made once and shared, since its deck
is the same. A corner made 37 to 40 runs in ``make liberty`` at 335f016,
against 50 without the sharing. The bisections of a corner go on in
parallel, and every run takes a slot of one gate that bounds the ngspice
processes to the cores given.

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
and a doubled copy of the built Liberty, and both fail every comparison. Note
that the bench and ``cleat char`` run one function on the same extracted
netlist, so this check finds a Liberty that disagrees with the search, not a
search that is wrong. The second simulation below checks the search itself.

Results
-------

The figures below come from ``cleat char`` in ``make liberty`` on the
extracted cell at commit 97271c2, and the same run at 335f016 gave the same
figures. In ``.ci/run`` on a clean clone of 4f4d5f7, signoff's glitch bench
printed the same window and gray figures at every corner, and
``cleat pulse-check`` found each Liberty width within 0.01 ps of the bench's.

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
with the same four loads, so neither the source nor the driving buffer is
the search's. ``tests/test_glitch_second.py`` runs it at every corner with
three pulses of each polarity, taken from the search's figures
(``build/char/CORNER/cleat_clkfilt_2/glitch/figures.txt``) and the Liberty:

* 0.9 times the longest swallowed width, which must be swallowed;
* 0.97 times ``min_pulse_width``, which must not swing X fully;
* 1.1 times ``min_pulse_width``, which must swing X fully and let it come
  back.

``pytest -s tests/test_glitch_second.py`` on the build of 335f016 gave these
extremes of X (VDD is 1.2, 1.08 and 1.32 V, and the 10% bands are 0.12,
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
     - 784.2: 0.027
     - 925.6: 0.316
     - 1049.7: 1.220
     - 884.6: 1.190
     - 1004.8: 0.956
     - 1139.5: −0.009
   * - ss
     - 1410.6: 0.030
     - 1664.8: 0.280
     - 1887.9: 1.099
     - 1380.3: 1.073
     - 1554.6: 0.899
     - 1762.9: −0.007
   * - ff
     - 510.0: 0.033
     - 607.9: 0.352
     - 689.4: 1.341
     - 587.8: 1.310
     - 670.3: 1.015
     - 760.1: −0.011

Every pulse did what its figure says. The pulses at 0.97 and 1.1 times
``min_pulse_width`` put each polarity's full-swing width between two runs of
another method, 3% below and 10% above it. The two polarities'
``min_pulse_width`` differ by 8.6% at tt, 6.6% at ss and 10.3% at ff, so a
search that swapped them would fail here at every corner. The same test run
with each polarity's figures taken from the other one fails at all three
corners, as it must.

The window is also set beside the delay stage worked by hand (doc/clkfilt.rst,
Window by hand). The stage's delay plus the time the stack needs to flip Y
against the keeper gives 264 ps (high) and 402 ps (low) at ff with step edges,
0.47 and 0.62 of the search's windows, and 412 and 752 ps (0.73 and 1.15) when
d2 and the stack are taken to act only at the end of their input's ramp. The
hand figures thus spread over more than a factor of two between them, so they
confirm the order of magnitude and that the high window is the shorter at ff,
but on their own they would not show a window off by a factor of two. The
second simulation does that.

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

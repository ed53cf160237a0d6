SET filter clock buffer
=======================

``cleat_clkfilt_2`` is a clock buffer (X = CLK) that swallows short pulses on
its input, such as a single-event transient in the clock tree. It compares the
clock with a delayed copy of itself in a C-element, and the output only follows
once the two agree. This is the clock hardening of The Design of a SEE Hardened
D Flip-Flop (section 2.2), with the retentive-state inverter of section 2.3
holding the output while the two disagree. The transients we want to filter
are 100 to 500 ps wide (Radiation-Hardened Mux-Type Scan Cell, Full-Custom
Design: Thesis Proposal, section 3.2).

Circuit
-------

CLK is buffered into node A by two inverters of one size (inv1 and inv2). A
delay stage of two long-channel inverters (d1 and d2) makes node B, a copy of
A delayed by a few hundred ps. The C-element is a stack of two PMOS and a stack
of two NMOS driving node Y, with the B devices at the rails and the A devices
at Y, so Y is the inverse of A whenever A and B agree. While they disagree both
stacks are off, and a weak keeper (an inverter from X back to Y) holds Y. The
output inverter drives X at drive 2 with the output stage of
``cleat_clkbuf_2``.

As an example, take a low clock, so that A, B and X are low and Y is high. A
400 ps high glitch on CLK lifts A at once, but B only rises about 340 ps later.
A and B are then both high for too short a time for the NMOS stack to pull Y
past the output inverter's threshold against the keeper, and X stays low. A
real clock edge gets through 673 ps late at ff (683 ps for a falling edge).
These are schematic figures of the drawn sizing (k6, see Sizing below). The
extracted cell takes 682 and 694 ps in the glitch search's setting.

.. list-table:: Ports
   :header-rows: 1
   :widths: 15 15 70

   * - port
     - direction
     - function
   * - CLK
     - input
     - clock
   * - X
     - output
     - CLK with pulses shorter than the window removed
   * - VDD
     - supply
     - also the PMOS bulk
   * - VSS
     - supply
     - also the NMOS bulk

Every device is an ``sg13_lv_nmos`` or ``sg13_lv_pmos`` with one finger, except
the output stage. Nets are given as drain, gate, source and bulk.

.. list-table:: Devices of ``schematics/cleat_clkfilt_2.py``
   :header-rows: 1
   :widths: 16 10 10 10 6 48

   * - name
     - kind
     - w (um)
     - l (um)
     - ng
     - nets
   * - nmos_inv1
     - NMOS
     - 0.74
     - 0.13
     - 1
     - Ab CLK VSS VSS
   * - pmos_inv1
     - PMOS
     - 0.33
     - 0.13
     - 1
     - Ab CLK VDD VDD
   * - nmos_inv2
     - NMOS
     - 0.74
     - 0.13
     - 1
     - A Ab VSS VSS
   * - pmos_inv2
     - PMOS
     - 0.33
     - 0.13
     - 1
     - A Ab VDD VDD
   * - nmos_d1
     - NMOS
     - 0.33
     - 0.35
     - 1
     - d1 A VSS VSS
   * - pmos_d1
     - PMOS
     - 0.36
     - 0.35
     - 1
     - d1 A VDD VDD
   * - nmos_d2
     - NMOS
     - 0.74
     - 1.20
     - 1
     - B d1 VSS VSS
   * - pmos_d2
     - PMOS
     - 1.04
     - 1.20
     - 1
     - B d1 VDD VDD
   * - nmos_b
     - NMOS
     - 0.33
     - 0.13
     - 1
     - nstack B VSS VSS
   * - nmos_a
     - NMOS
     - 0.33
     - 0.13
     - 1
     - Y A nstack VSS
   * - pmos_b
     - PMOS
     - 0.94
     - 0.13
     - 1
     - pstack B VDD VDD
   * - pmos_a
     - PMOS
     - 0.94
     - 0.13
     - 1
     - Y A pstack VDD
   * - nmos_keep
     - NMOS
     - 0.33
     - 0.72
     - 1
     - Y X VSS VSS
   * - pmos_keep
     - PMOS
     - 0.94
     - 0.72
     - 1
     - Y X VDD VDD
   * - nmos_out
     - NMOS
     - 1.20 (2 x 0.60)
     - 0.13
     - 2
     - X Y VSS VSS
   * - pmos_out
     - PMOS
     - 2.08 (2 x 1.04)
     - 0.13
     - 2
     - X Y VDD VDD

The layout allows each device a w from 0.33 um up to 0.74 um (NMOS) or 1.04 um
(PMOS), and the NMOS and PMOS of an inverter share one poly finger and so one
l. In the drawn floorplan (21 sites, 10.08 um wide) devices that share a
diffusion segment also share its width, and this is the limit that binds the
sizing. The rules are:

* inv1 and inv2 share one segment, so both inverters have the same NMOS w and
  the same PMOS w.
* The keeper and both C-element stacks share one segment, so the keeper NMOS
  has the w of the NMOS stack and the keeper PMOS that of the PMOS stack.
* d1 and d2 have a segment each, so their w and l are free.
* The output stage is that of ``cleat_clkbuf_2``.

The floorplan has room for 2.27 um of keeper, d1 and d2 length together, and
the drawn sizing uses all of it (0.72 + 0.35 + 1.20 um). The compiled cell
ends its last diffusion on the right keep-out (x = 9.90 um), and a keeper
0.02 um longer is refused by the packer. The first sizing round
worked to a budget of 1.35 um for these three lengths. That budget came from a
floorplan estimate that counted each contact-to-gate step twice, and the drawn
floorplan gave room for more length, at the price of the shared widths.

Sizing
------

The figures in this section come from ``scripts/clkfilt_sizing.py`` on the
schematic netlist, with CLK driven by an ideal source with 30 ps edges and X
loaded by 4 fF (about four clock-buffer inputs). They are schematic-level
figures, except for those of the extracted cell at the end of the Fourth round
and of b2 at the end of the Third round.
The corners are those of the Characterisation document (section "Corners and
netlist"). Each ngspice run has one thread and its own folder under
``build/clkfilt_sizing/``, and at most six run at a time::

   scripts/clkfilt_sizing.py b2 k1 k2 k3 k4 k5 k6 k7 --jobs 6   # fourth round
   scripts/clkfilt_sizing.py s2 b1 b2 b3 b4 b5 b6 --jobs 6   # third round
   scripts/clkfilt_sizing.py s1 s2 s3 s4      # second round at ff, tt and ss
   scripts/clkfilt_sizing.py --shared-grid    # second-round grid, ff only
   scripts/clkfilt_sizing.py s2 --netlist netlists/cleat_clkfilt_2.spice
   scripts/clkfilt_sizing.py --devices        # per-um figures for CHOSEN
   scripts/clkfilt_sizing.py                  # first round, c1 to c7
   scripts/clkfilt_sizing.py --grid           # first-round grid, ff only
   scripts/clkfilt_sizing.py x1 x2 x3         # first round past its budget

Before any run the script checks each candidate against the layout. Every w
must lie in the range above on the 5 nm grid. A candidate of the second,
third or fourth round must have one w per shared segment, and a first-round
one must keep to the 1.35 um budget.

The window is searched with a high pulse on a low clock and a low pulse on a
high clock, each pulse's width taken on CLK at half VDD. A pulse is swallowed
when X stays within 10% of its rail, and passes when X gets within 10% of the
other rail. Each polarity's longest swallowed and shortest passing width are
found by bisection between 40 and 2088 ps in 10 steps (2 ps), the four
searches of a corner sharing each run. The window is the smaller of the two
longest swallowed widths. The gray share of a polarity is (shortest passing −
longest swallowed) / longest swallowed. Clock delays are CLK to X at half VDD
for an ordinary edge. Where X does not rest at its rail before the pulse, or
the 40 and 2088 ps pulses do not bracket a search, the script drops that
search and notes why.

The keeper is checked at an operating point with A, B and X held by sources,
so the keeper stays fully on against a stack that is trying to flip Y. This is
how every flip starts, and it is pessimistic, since X begins to move as soon as
Y nears the output inverter's threshold. Y must get past that threshold, which
we take from a self-biased copy of the output inverter. With A and B apart, Y
must stay at its rail. The keeper margin of a flip is the distance of Y past
the trip point, as a share of VDD, and it is negative when the keeper wins.
The check runs at every crossing of 1.08, 1.20 and 1.32 V with −40, 25 and
125 C, with tt, ss and ff transistors and with sf and fs, and the script
prints the least margin of each flip and the crossing where it lies, once for
tt, ss and ff and once for sf and fs. Either stack is weakest at 1.08 V and
−40 C, where the threshold voltages are highest against the supply.

Where the delay comes from
~~~~~~~~~~~~~~~~~~~~~~~~~~

When A falls, d1's PMOS (0.36 um wide, 0.35 um long) charges the gate of d2
(23.6 fF, ``--devices``), and d2 is drawn 1.20 um long to make that gate large.
That edge is slow. When A rises, d1's NMOS discharges the same node, and it
hardly slows down with length. At ff its current per um drops only from 663 to
496 uA between l = 0.13 and 0.35 um, against 368 to 129 uA for the PMOS
(``--devices``). The A-to-B delay at ff is therefore 344 ps for a rising A and
454 ps for a falling one (``k6``).

The two polarities' windows differ by much less than that, 548 ps for a high
pulse against 584 ps for a low one at ff (``k6``), because the high pulse has
a second hurdle. For it to pass, two 0.33 um NMOS in series must pull Y down
against the keeper PMOS, which shares the PMOS stack's segment and so is
0.94 um wide, 0.10 um narrower than the segment allows. A low pulse only needs
the PMOS stack to beat a 0.33 um keeper NMOS. The keeper PMOS can only be
narrowed together with the PMOS stack, which then loses the same share of its
current, so length remains the main handle on it. Its current per um at ff is
368 uA at 0.13 um and 67 uA at 0.72 um (``--devices``), and the longer the
keeper, the shorter the overlap of A and B that flips Y.

b2 had a 0.56 um keeper, a 1.04 um P strip in the C-element, d2's NMOS at
0.40 um and d1's PMOS at 0.33 um. Its stage took 300 and 505 ps and its
windows were 560 and 642 ps at ff (``b2 --corners ff``). k6's rising stage is
43 ps slower, but its weaker keeper PMOS lets a shorter overlap flip Y (92
against 110 ps by hand, see Window by hand), so its high window is still 12 ps
shorter than b2's. The wider d2 NMOS, with d1's wider PMOS, takes 51 ps off the
falling stage, and the low window comes down by 58 ps, to 36 ps above the high
one.

The input inverters help less than in the first round. With one size for both,
A's rising edge passes through inv1's NMOS and inv2's PMOS and its falling edge
through the other two, so a narrow PMOS slows both edges. It costs more on
A's rising edge, where inv2's PMOS drives the larger node. At ff A rises 54 ps
and falls 49 ps after CLK (``k6``, within 0.1 ps of ``b2``), and a high pulse
reaches A only 6 ps narrower than it left CLK.

Fourth round
~~~~~~~~~~~~

The keeper check over every crossing finds b2's NMOS stack 0.156 VDD short of
the trip point at ss, 1.08 V and −40 C, and at that crossing the extracted b2
passes no rising clock edge (``tests/test_crossings.py``). The fourth round
weakens the keeper against the stacks. Its l is the first handle, and it takes
the floorplan's last 0.16 um of length (0.72 um). The second is the
C-element's P strip, which gives the keeper PMOS and the PMOS stack one w, so
narrowing it helps the falling flip of Y and costs the rising one. The delay
stage is then rebalanced, because a weaker keeper speeds up the rising clock
most. Every candidate is b2 with the change given. The keeper margins are the
least over every crossing with tt, ss and ff transistors, and for every
candidate that of Y falling lies at ss, 1.08 V and −40 C and that of Y rising
at tt, 1.08 V and −40 C.

.. list-table:: Fourth round (``scripts/clkfilt_sizing.py b2 k1 k2 k3 k4 k5 k6 k7 --jobs 6``), swallowed high / low and delay rise / fall in ps, keeper margin fall / rise in VDD
   :header-rows: 1
   :widths: 6 14 9 9 9 13 13 13 14

   * - name
     - against b2
     - ff swallowed
     - tt swallowed
     - ss swallowed
     - ff delay (difference)
     - tt delay (difference)
     - ss delay (difference)
     - keeper margin
   * - b2
     - none
     - 560 / 642
     - 850 / 958
     - 1510 / 1480
     - 693 / 738 (−6.2%)
     - 1041 / 1095 (−5.0%)
     - 1829 / 1682 (+8.4%)
     - −0.156 / +0.137
   * - k1
     - keeper l 0.72
     - 520 / 630
     - 778 / 934
     - 1316 / 1454
     - 652 / 725 (−10.6%)
     - 966 / 1070 (−10.2%)
     - 1619 / 1655 (−2.2%)
     - +0.092 / +0.225
   * - k2
     - k1, d2 NMOS 0.60
     - 550 / 608
     - 822 / 912
     - 1388 / 1420
     - 682 / 703 (−3.1%)
     - 1010 / 1049 (−3.8%)
     - 1692 / 1621 (+4.3%)
     - +0.092 / +0.225
   * - k3
     - k1, d2 NMOS 0.74
     - 572 / 602
     - 852 / 906
     - 1440 / 1412
     - 703 / 697 (+0.9%)
     - 1040 / 1043 (−0.3%)
     - 1744 / 1614 (+7.7%)
     - +0.092 / +0.225
   * - k4
     - k3, P strip 0.99
     - 558 / 606
     - 832 / 914
     - 1398 / 1420
     - 687 / 702 (−2.2%)
     - 1015 / 1052 (−3.6%)
     - 1694 / 1624 (+4.2%)
     - +0.159 / +0.203
   * - k5
     - k3, P strip 0.94
     - 546 / 610
     - 812 / 922
     - 1360 / 1430
     - 672 / 709 (−5.4%)
     - 991 / 1063 (−7.0%)
     - 1648 / 1636 (+0.7%)
     - +0.210 / +0.177
   * - **k6**
     - **k5, d1 PMOS 0.36**
     - **548 / 584**
     - **816 / 882**
     - **1364 / 1364**
     - **673 / 683 (−1.4%)**
     - **994 / 1023 (−2.9%)**
     - **1653 / 1571 (+5.1%)**
     - **+0.210 / +0.177**
   * - k7
     - k5, d1 PMOS 0.38
     - 550 / 570
     - 816 / 858
     - 1368 / 1326
     - 675 / 668 (+1.0%)
     - 996 / 1000 (−0.4%)
     - 1656 / 1533 (+7.7%)
     - +0.210 / +0.177

k1 passes the keeper check at every crossing, but its falling clock is 10.6%
slower than its rising one at ff and 10.2% at tt. A wider d2 NMOS puts more
gate on node d1 and slows the rising stage (300 to 347 ps at ff from k1 to
k3), which brings the delays back within 7.7% and lengthens the high window
from 520 to 572 ps at ff. With the 0.72 um keeper alone, the NMOS stack keeps
0.092 VDD at ss, 1.08 V and −40 C. A P strip of 0.99 and 0.94 um raises that
to 0.159 and 0.210 VDD, and the PMOS stack's margin falls from 0.225 to
0.177 VDD. k5's falling clock is 7.0% slower at tt, and a wider d1 PMOS
speeds up the falling stage (479 to 454 ps at ff). At 0.36 um (k6) every
corner is within 5.1%, and 0.38 um (k7) overshoots to +7.7% at ss. We chose
k6. Its high window of 548 ps at ff is the shorter of its two. sf and fs are
no corners of the specification, but at 1.08 V and −40 C k6 keeps 0.154 VDD
for Y falling (sf) and 0.014 VDD for Y rising (fs), where b2 had −0.137 and
−0.051 VDD.

On the extracted cell (the build of commit 6fedb87) signoff's balance bench
gives the figures below.

.. list-table:: k6 extracted in the balance bench
   :header-rows: 1
   :widths: 16 28 28 28

   * - corner
     - rise (ps)
     - fall (ps)
     - difference
   * - ff
     - 691
     - 708
     - −2.5%
   * - tt
     - 1036
     - 1075
     - −3.7%
   * - ss
     - 1741
     - 1671
     - +4.1%

The glitch search on the extracted cell at ff (``cleat glitch
build/extracted/cleat_clkfilt_2.spice --corner ff``) drives CLK through a
``cleat_clkbuf_2`` with double-exponential pulses, loads X with four
``cleat_clkbuf_2`` inputs and takes each width on CLK at half VDD. It
swallows high pulses up to 552.7 ps and low pulses up to 590.1 ps, and passes
them at full swing from 603.8 and 632.0 ps. An ordinary edge takes 682 ps
from CLK to X rising and 694 ps falling. The window of 552.7 ps clears the
specification's 500 ps. ``tests/test_crossings.py`` passes every clock edge of
the extracted cell at each of its 27 crossings.

Third round
~~~~~~~~~~~

s2's rising clock is 17.6% slower than its falling one at ss (Second round
below), and the extracted s2 had 16.4% in the balance bench
(``benches/balance.sp``, the filter driven by a filter and loaded by four
filter inputs), over the 10% limit. The third round leaves the stacks and the
keeper alone and works on the delay stage. It slows the falling clock's path
through the stage (d1's PMOS, then d2's NMOS) or speeds up the rising one's
(d1's NMOS). Every candidate is s2 with the change given, so the keeper
margins are those of s2. The difference is that of the rise and fall delays
as a share of their mean, positive where the rising edge is the slower one.

.. list-table:: Third round (``scripts/clkfilt_sizing.py s2 b1 b2 b3 b4 b5 b6 --jobs 6``), swallowed high / low and delay rise / fall in ps
   :header-rows: 1
   :widths: 6 16 11 11 11 15 15 15

   * - name
     - against s2
     - ff swallowed
     - tt swallowed
     - ss swallowed
     - ff delay (difference)
     - tt delay (difference)
     - ss delay (difference)
   * - s2
     - none (d2 NMOS 0.74)
     - 610 / 614
     - 924 / 930
     - 1638 / 1440
     - 745 / 710 (+4.9%)
     - 1116 / 1067 (+4.5%)
     - 1957 / 1641 (+17.6%)
   * - b1
     - d2 NMOS 0.50
     - 574 / 630
     - 872 / 944
     - 1548 / 1458
     - 708 / 725 (−2.3%)
     - 1063 / 1081 (−1.7%)
     - 1866 / 1659 (+11.8%)
   * - **b2**
     - **d2 NMOS 0.40**
     - **560 / 642**
     - **850 / 958**
     - **1510 / 1480**
     - **693 / 738 (−6.2%)**
     - **1041 / 1095 (−5.0%)**
     - **1829 / 1682 (+8.4%)**
   * - b3
     - d2 NMOS 0.33
     - 550 / 656
     - 834 / 974
     - 1484 / 1510
     - 683 / 752 (−9.5%)
     - 1026 / 1111 (−8.0%)
     - 1802 / 1711 (+5.2%)
   * - b4
     - d1 NMOS 0.60
     - 552 / 630
     - 838 / 952
     - 1484 / 1476
     - 685 / 725 (−5.7%)
     - 1029 / 1091 (−5.8%)
     - 1802 / 1679 (+7.0%)
   * - b5
     - d1 l 0.45
     - 644 / 708
     - 976 / 1068
     - 1734 / 1662
     - 779 / 805 (−3.3%)
     - 1168 / 1206 (−3.2%)
     - 2053 / 1865 (+9.6%)
   * - b6
     - d1 NMOS 0.50, d2 NMOS 0.40
     - 526 / 652
     - 800 / 972
     - 1420 / 1506
     - 660 / 748 (−12.6%)
     - 991 / 1111 (−11.4%)
     - 1737 / 1707 (+1.7%)

A narrower d2 NMOS works on both paths. It weakens B's fall, and it takes gate
area off node d1, so d1 falls sooner and the rising clock gets through faster.
Going from 0.74 um to 0.50, 0.40 and 0.33 um moves the difference towards the
falling edge at every corner, and at ss it drops from 17.6% through 11.8% and
8.4% to 5.2%. The high window follows the rising stage down (610 to 550 ps at
ff) and the low window follows the falling stage up (614 to 656 ps).

b1 is still over the limit at ss. b3 brings ss down to 5.2% but leaves the
falling edge 9.5% slower at ff, near the limit the other way, with nothing left
for extraction. b4 balances about as well as b2, but d1's N strip cannot widen
under the A poly pad on track 2 at column 24 (Floorplan). b5 stays at 9.6% at
ss. b6 overshoots, with the falling edge 12.6% slower at ff and 11.4% at tt. We
chose b2, which keeps every corner within 8.4% and still swallows 560 ps at ff,
the schematic target of the second round. The schematic and the layout were
both changed to it, and b2 stayed the drawn sizing until the fourth round.

On the extracted b2 the balance bench gave the figures below (``signoff run
signoff/cleat.toml``, row ``cleat:spec:balance_clkfilt_2``), against 3.4%,
16.4% and 3.5% for the extracted s2 at tt, ss and ff.

.. list-table:: b2 extracted in the balance bench
   :header-rows: 1
   :widths: 16 28 28 28

   * - corner
     - rise (ps)
     - fall (ps)
     - difference
   * - ff
     - 709
     - 764
     - −7.5%
   * - tt
     - 1082
     - 1150
     - −6.1%
   * - ss
     - 1919
     - 1788
     - +7.1%

The glitch search on the extracted b2 at ff swallowed high pulses up to
566.7 ps and low pulses up to 653.1 ps, and passed them at full swing from
626.7 and 691.0 ps.

Second round
~~~~~~~~~~~~

We want a window of 560 ps at schematic level, which leaves 60 ps above the
specification's 500 ps for extraction and mismatch. The second round kept d1
at 0.33/0.33 um and 0.35 um, d2 at 0.74/1.04 um, and the stacks and keeper at
0.33/1.04 um, and varied the input inverters, d2's l and the keeper's l.
Windows are the longest swallowed pulse of each polarity. Keeper margins are
the worst over ff, tt and ss.

.. list-table:: Second round (``scripts/clkfilt_sizing.py s1 s2 s3 s4``)
   :header-rows: 1
   :widths: 7 29 12 12 12 14 14

   * - name
     - sizes, against s1 for the others
     - ff high / low (ps)
     - tt high / low (ps)
     - ss high / low (ps)
     - tt delay rise / fall (ps)
     - keeper margin fall / rise
   * - s1
     - inv1 and inv2 0.74/0.33, d2 l 1.10, keeper l 0.40
     - 768 / 600
     - 1348 / 922
     - X does not rise
     - 1571 / 1067
     - −0.15 / 0.12
   * - **s2**
     - **d2 l 1.20, keeper l 0.56**
     - **610 / 614**
     - **924 / 930**
     - **1638 / 1440**
     - **1116 / 1067**
     - **0.12 / 0.22**
   * - s3
     - inv1 and inv2 0.33/1.04
     - 744 / 600
     - 1308 / 920
     - X does not rise
     - 1520 / 1068
     - −0.15 / 0.12
   * - s4
     - inv1 and inv2 0.50/0.60
     - 750 / 596
     - 1320 / 916
     - X does not rise
     - 1529 / 1057
     - −0.15 / 0.12

With a keeper of 0.40 um (s1, s3 and s4) the keeper wins the falling flip at
ff, tt and ss, by 0.05 VDD at ff and 0.15 VDD at ss. At ff and tt high pulses
still pass, because the check is pessimistic, but at ss neither a 2088 ps high
pulse nor an ordinary rising edge brings X up. Those three fail at ss. The low-pulse figures of s1 and s4 at ss (1400 and 1388 ps) start from
an operating point with X high, which no rising clock edge can reach, and s3
starts with X low.

The twelve points of the grid take the same d1, d2 width, stacks and keeper
widths as s1, and each keeper length has the keeper margins of s1 (0.40 um) or
s2 (0.56 um).

.. list-table:: Second-round grid at ff, high / low swallowed in ps (``--shared-grid``)
   :header-rows: 1
   :widths: 25 15 30 30

   * - inv1 and inv2 (um)
     - d2 l (um)
     - keeper l 0.40
     - keeper l 0.56
   * - 0.33/1.04
     - 1.00
     - 688 / 558
     - 504 / 530
   * - 0.33/1.04
     - 1.20
     - 802 / 642
     - 592 / 614
   * - 0.74/0.33
     - 1.00
     - 712 / 558
     - 524 / 530
   * - 0.74/0.33
     - 1.20
     - 828 / 642
     - 610 / 614
   * - 0.50/0.60
     - 1.00
     - 694 / 554
     - 508 / 528
   * - 0.50/0.60
     - 1.20
     - 810 / 640
     - 596 / 612

The inverters at 0.74/0.33 give the longest high window by 14 to 26 ps and
move the low one by at most 4 ps. Going from 0.40 to 0.56 um of keeper costs
184 to 218 ps of the high window and 26 to 28 ps of the low one, which is the
price of a keeper that loses. The window grows by about 43 ps for every 0.1 um
added to d2's l (524 / 530 ps at 1.00 um against 610 / 614 ps at 1.20 um,
with inverters at 0.74/0.33 and the keeper at 0.56 um).

We chose s2. It is the only one of the four that works at ss, it swallows
610 ps at ff with the two polarities within 4 ps of each other, and its tt
delays differ by 4.5% of their mean. The netlist written from the schematic
(``s2 --netlist``) gives exactly the same figures as the script's own copy at
all three corners.

.. list-table:: s2 at the three corners (``scripts/clkfilt_sizing.py s2``)
   :header-rows: 1
   :widths: 10 18 18 18 18 18

   * - corner
     - high pulse swallowed / passes (ps)
     - low pulse swallowed / passes (ps)
     - gray high / low (%)
     - window (ps)
     - delay rise / fall (ps)
   * - ff
     - 610 / 676
     - 614 / 654
     - 10.8 / 6.5
     - 610
     - 745 / 710
   * - tt
     - 924 / 1014
     - 930 / 984
     - 9.7 / 5.8
     - 924
     - 1116 / 1067
   * - ss
     - 1638 / 1800
     - 1440 / 1510
     - 9.9 / 4.9
     - 1440
     - 1957 / 1641

.. list-table:: s2 keeper check at the three corners and at sf and fs at 1.08 V and 125 C, Y and the trip point as shares of VDD (``scripts/clkfilt_sizing.py s2``, which stores every crossing in results.json)
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - corner
     - Y, NMOS stack against keeper
     - Y, PMOS stack against keeper
     - trip point
     - Y with A and B apart
   * - ff
     - 0.33
     - 0.73
     - 0.51
     - within 1e-6 of its rail
   * - tt
     - 0.32
     - 0.73
     - 0.51
     - within 1e-6 of its rail
   * - ss
     - 0.39
     - 0.79
     - 0.51
     - within 1e-5 of its rail
   * - sf
     - 0.49
     - 0.84
     - 0.55
     - within 1e-4 of its rail
   * - fs
     - 0.26
     - 0.74
     - 0.48
     - within 1e-4 of its rail

Of these five points, sf (slow NMOS, fast PMOS, 1.08 V and 125 C) leaves the
NMOS stack the least margin, 0.05 VDD. Cold is worse than hot for the stack,
though. Over every crossing of the corners' supplies and temperatures, s2's
NMOS stack is weakest at ss, 1.08 V and −40 C, where Y stops at 0.66 VDD
against a trip point of 0.51 VDD, so the keeper wins by 0.15 VDD and X never
rises. The fourth round mends that.

The rise and fall delays of s2 differ by 4.9% of their mean at ff and 4.5% at
tt, but by 17.6% at ss, over the 10% that the specification allows this cell
(c6 had 16.9% at ss). The difference lies after the delay stage. From B to X
a rising clock takes 1035 ps at ss and a falling one 429 ps, since Y's fall is
the flip where two 0.33 um NMOS in series fight the 1.04 um keeper PMOS.

First round
~~~~~~~~~~~

The first round kept the keeper's l plus d1's and d2's to the 1.35 um budget,
with every width free. Its candidates stay in the script so that the table can
be made again. Windows and gray shares are at ff, delays at tt, and the keeper
margin is the worst over ff, tt and ss and over both flips.

.. list-table:: First round (``scripts/clkfilt_sizing.py``, ``--grid`` and ``x1 x2 x3``)
   :header-rows: 1
   :widths: 8 40 12 12 14 14

   * - name
     - sizes, against the one before
     - window high / low (ps)
     - gray high / low (%)
     - delay rise / fall (ps)
     - keeper margin
   * - c1
     - inv1 0.33/0.55, inv2 0.74/1.04, d1 0.33/1.04 l 0.45, d2 0.74/1.04 l 0.65, stacks 0.74 and 1.04, keeper 0.33/0.33 l 0.25
     - 296 / 372
     - 4 / 13
     - 542 / 827
     - −0.06
   * - c2
     - d1 0.33/0.33 and d2 0.74/0.33, both l 0.50, keeper l 0.35
     - 276 / 322
     - 4 / 14
     - 521 / 660
     - 0.07
   * - c3
     - NMOS stack 0.33, keeper PMOS 0.74
     - 386 / 316
     - 13 / 14
     - 765 / 654
     - 0.01
   * - c4
     - inv1 0.33/1.04, inv2 0.74/0.33
     - 440 / 294
     - 12 / 14
     - 831 / 629
     - 0.01
   * - grid
     - c4 with keeper PMOS 0.66, d1 l 0.35 to 0.65 and PMOS 0.33 or 0.45, d2 l = 1.0 − d1's, NMOS 0.5 or 0.74, PMOS 0.74 or 1.04 (32 points), best 386 / 396 at c5's stage
     - 304 to 424
     - 9 to 13
     - (ff only)
     - 0.07
   * - c5
     - c4 with d1 l 0.35, d2 0.74/1.04 l 0.65, keeper PMOS 0.66
     - 386 / 396
     - 12 / 11
     - 725 / 778
     - 0.07
   * - c6
     - c5 with d2 l 0.60, keeper 0.33/0.74 l 0.40
     - 372 / 364
     - 13 / 10
     - 709 / 715
     - 0.12
   * - c7
     - c6 with d1 l 0.30, d2 l 0.67, keeper PMOS 0.70 l 0.38
     - 382 / 364
     - 13 / 11
     - 720 / 722
     - 0.10
   * - x1 to x3
     - c6 with d2 l 1.00, 1.10 and 1.20 (1.75 to 1.95 um in all, past the budget)
     - 524 / 524 to 610 / 610
     - 10 / 8 to 9 / 7
     - 936 / 959 to 1066 / 1090
     - 0.12

The round settled on c6, whose window of 364 ps at ff fell short of the
specification. Its high window owed much to c4's inverters, a narrow NMOS in
inv1 and a narrow PMOS in inv2, which in c6 made a high pulse reach A 37 ps
narrower than it left CLK (A rose 66 ps and fell 30 ps after CLK at ff). The
shared inverter segment no longer allows that.
Its keeper NMOS needed 0.40 um to lose to the PMOS stack with 0.12 VDD to
spare, since an NMOS barely weakens with length, and at 0.25 um it won at tt
(c1). x1 to x3 showed that reaching 560 ps needed about 1.85 um of keeper and
delay-stage length, 0.5 um more than the budget.

Delay stage by hand
-------------------

We derived the device figures ourselves, rather than reading the PSP cards,
from one run at ff (``scripts/clkfilt_sizing.py --devices``). A DC operating
point gives the drain current per um of width at \|Vgs\| = VDD, for
\|Vds\| = VDD and VDD/2. A transient ramps the input of an inverter with
1 um NMOS and 1 um PMOS over the full swing with its output free, and the
charge drawn, divided by VDD and by 2, is the gate capacitance per um of one
device, Miller charge included. The same run ramps the drain of an off device
for its drain capacitance per um. k6 has the lengths of b2 except the
keeper's, which is now 0.72 um, so the table has a 0.72 um row where b2's had
0.56 um. The other three rows came out as they did for b2
(``--devices --work build/clkfilt_hand`` with ``CHOSEN`` set to k6).

.. list-table:: Per-um figures at ff (1.32 V, −40 C, ``--devices``)
   :header-rows: 1
   :widths: 10 18 18 18 18 18

   * - l (um)
     - NMOS current at VDD / VDD/2 (uA)
     - PMOS current at VDD / VDD/2 (uA)
     - gate (fF)
     - NMOS drain (fF)
     - PMOS drain (fF)
   * - 0.13
     - 663 / 570
     - 368 / 299
     - 2.17
     - 0.88
     - 0.72
   * - 0.35
     - 496 / 436
     - 129 / 114
     - 4.40
     - 0.88
     - 0.72
   * - 0.72
     - 313 / 279
     - 67 / 60
     - 8.14
     - 0.88
     - 0.72
   * - 1.20
     - 208 / 186
     - 41 / 37
     - 12.95
     - 0.88
     - 0.72

Node d1 carries the gate of d2 and the drains of d1:
12.95 × (0.74 + 1.04) + 0.88 × 0.33 + 0.72 × 0.36 = 23.6 fF, where b2's
narrower d2 NMOS made it 19.2 fF. Node B carries the B gates of the C-element
and the drains of d2: 2.17 × (0.33 + 0.94) + 0.88 × 0.74 + 0.72 × 1.04 =
4.2 fF. Each edge then takes t = C × (VDD/2) / I, with I the mean of the two
currents times the device's width. For d1 falling, for example,
I = 0.33 × (496 + 436) / 2 = 154 uA, and t = 23.6 fF × 0.66 V / 154 uA =
101 ps. The script prints these sums as well, and those of the window below
(at A).

The transient figures come from ``benches/clkfilt_stage.sp`` (``ngspice -b
clkfilt_stage.sp`` in a folder of its own), which drives A with a 30 ps edge
into d1 and d2 loaded by the C-element's B gates. d2's own rows are the
bench's A-to-B delay less its A-to-d1 delay.

.. list-table:: Delay stage at ff, hand estimate against ``benches/clkfilt_stage.sp``
   :header-rows: 1
   :widths: 28 24 16 16 16

   * - edge
     - pulled by
     - hand (ps)
     - bench (ps)
     - hand / bench
   * - A rises, d1 falls
     - d1 NMOS, 154 uA
     - 101
     - 91
     - 1.11
   * - A falls, d1 rises
     - d1 PMOS, 44 uA
     - 357
     - 320
     - 1.11
   * - d1 falls, B rises
     - d2 PMOS, 41 uA
     - 67
     - 238
     - 0.28
   * - d1 rises, B falls
     - d2 NMOS, 146 uA
     - 19
     - 135
     - 0.14
   * - A rises, B rises
     - both
     - 169
     - 329
     - 0.51
   * - A falls, B falls
     - both
     - 376
     - 455
     - 0.83

d1 alone agrees within 12% on both edges, because its input is a sharp edge.
The hand figure for d2 is far too short, at 0.28 and 0.14 of the bench, well
outside a factor of two. It assumes that d2's gate steps to the rail, but d2
is driven by the slow ramp on d1, so for most of B's edge it has only part of
its gate drive while its other device still conducts. The bench shows how late
B switches. Its self-biased copy of d2 puts the threshold at 0.52 V
(0.39 VDD), below half VDD because d2's NMOS is 3.6 times as strong as its
PMOS (146 against 41 uA above). Yet B crosses half VDD only once d1 has fallen
to 0.05 V on the rising edge, and once d1 has risen to 0.83 V on the falling
edge. Before it moves towards its new level, B is even pushed the other way
through d2's large gate, to 1.53 V as d1 starts to rise and to −0.27 V as d1
starts to fall (a copy of the bench that also measures B's extremes).

With b2's 0.40 um NMOS the same bench put the threshold at 0.57 V, and B fell
only once d1 had risen to 0.97 V. k6's wider NMOS lets B fall earlier in d1's
slow rise. In the bench d1 rises 35 ps later than in b2, because the wider
NMOS adds more gate to node d1 than the wider d1 PMOS makes up for, but B then
falls 86 ps sooner, so the falling stage is 51 ps shorter (455 against
506 ps). The same gate costs the rising stage 43 ps (329 against 286 ps).

Over the whole stage the hand estimate is 0.51 of the bench for a rising A and
0.83 for a falling A. Both are within the factor of two that we ask of such a
check, the rising edge only just. The cell itself gives 344 and 454 ps
(``k6`` at ff), 14.5 ps more than the bench on the rising edge because its
own A rises more slowly than the bench's 30 ps edge, and 1.0 ps less on the
falling edge.

Window by hand
~~~~~~~~~~~~~~

The window is longer than the stage's delay. Take a high pulse on a low clock.
The NMOS stack only starts to pull Y down once B has risen, and A must then
stay high long enough for the stack to bring Y past the output inverter's
threshold against the keeper PMOS. The window is therefore about the A-to-B
delay of that edge plus the time the stack needs to flip Y, corrected for the
change of the pulse's width between CLK and A. A low pulse is the same with
the PMOS stack against the keeper NMOS.

Node Y carries the output stage's gates, the drains of the two A devices and of
the keeper, and 1.23 fF of wiring (net y's capacitors in
``build/extracted/cleat_clkfilt_2.spice`` on the build of commit 6fedb87,
summed):

   2.17 × (1.20 + 2.08) + 0.88 × 0.33 + 0.72 × 0.94 + 0.88 × 0.33 +
   0.72 × 0.94 + 1.23 = 10.27 fF

We take the threshold as VDD/2, so Y moves by 0.66 V either way. Two equal
devices in series count as one of half the width, with the mean of the two
currents as before. The keeper carries nothing while Y sits at its rail and
reaches its VDD/2 figure as Y gets to the threshold, so we count half of that
figure. Taking the currents to one decimal, for a high pulse the NMOS stack
gives 0.165 × (663.5 + 569.6) / 2 = 101.7 uA against 0.94 × 60.2 / 2 =
28.3 uA from the keeper PMOS. That leaves 73.4 uA, and Y takes
10.27 fF × 0.66 V / 73.4 uA = 92 ps. For a low pulse the PMOS stack gives
0.47 × (367.8 + 298.8) / 2 = 156.7 uA against 0.33 × 278.7 / 2 = 46.0 uA from
the keeper NMOS. That leaves 110.7 uA, and Y takes 61 ps. A high pulse reaches
A 5.8 ps narrower than it left CLK and a low pulse 5.8 ps wider (A rises
54.4 ps and falls 48.7 ps after CLK in ``k6`` at ff). That one part is
simulated.

With the stage's hand delays the high window comes to 169 + 92 + 6 = 267 ps
and the low one to 376 + 61 − 6 = 431 ps, which is 0.48 and 0.73 of what the
glitch search found. The high pulse falls outside the factor of two, and the
low one is within it. The model misses the same thing twice. d2 and the
C-element are each driven by a slow ramp, and each must overcome a device of
about the strength of its own pull (d2's other device, or the keeper), so
little happens at their output until the ramp on their input is nearly over.
We therefore let d2 act only at the end of d1's swing and the stack only at
the end of B's swing, each swing taking twice its hand half-swing time. The
high window becomes 2 × (101.4 + 67.4) + 92.3 + 5.8 = 436 ps and the low one
2 × (357.0 + 18.8) + 61.2 − 5.8 = 807 ps.

To see how close each part is, we timed the extracted cell's inner nodes at ff
in the glitch search's own setting. The deck is the search's delay deck with
two more filters, fed with the source settings of the longest swallowed pulse
of each polarity, 508 and 545 ps of source duration in the search's runs
(``ngspice -b deck.sp`` in ``build/clkfilt_hand/ext_ff``). The overlap is the
time from B crossing half VDD to A crossing it back in those two pulses.

.. list-table:: Window at ff, hand (step edges and ramps) against the extracted cell, in ps
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - part
     - high, step
     - high, ramps
     - high, extracted
     - low, step
     - low, ramps
     - low, extracted
   * - A to B
     - 169
     - 270
     - 347.6
     - 376
     - 733
     - 462.1
   * - overlap that flips Y
     - 92
     - 160
     - 199.1
     - 61
     - 80
     - 133.6
   * - width lost from CLK to A
     - 6
     - 6
     - 6.0
     - −6
     - −6
     - −5.6
   * - window on CLK
     - 267
     - 436
     - 552.7
     - 431
     - 807
     - 590.1
   * - hand / extracted
     - 0.48
     - 0.79
     -
     - 0.73
     - 1.37
     -

The extracted windows are those of the glitch search in ``cleat char`` on the
build of commit 6fedb87. The parts come from our own run, where the two pulses
measure 552.7 and 590.1 ps on CLK, as in the search's runs. X gets to 0.129 V
on the high pulse and down to 1.192 V on the low one, inside the 0.132 V and
1.188 V lines, so both pulses are swallowed here as they were in the search.
Each pulse alone, in the search's own deck with the inner nodes timed, gives
the same parts to within 0.01 ps. With step edges both parts are short on both
polarities, the stage at 0.49 and 0.81 of the extracted cell and the overlap
at 0.46 and 0.46, so the high pulse's stage and both overlaps fall outside the
factor of two. With ramps every part is within it, the stage at 0.78 and 1.59
and the overlap at 0.80 and 0.60. The low window's 1.37 is two errors that
partly cancel. The falling stage is over-counted, because d2's NMOS is much
the stronger device and B falls long before d1 reaches the rail. In the bench
B falls with d1 at 0.63 VDD, and in the longest swallowed low pulse d1 gets no
further than 0.73 VDD before A comes back. The overlap is short. Half VDD is
a fair threshold. At the swallow limit Y reached 0.49 VDD on the high pulse
and 0.54 VDD on the low one before the keeper brought it back, each just past
the output inverter's trip point of 0.51 VDD at ff (``k6``, keeper check). The
bench's stage delays (329 and 455 ps) with the hand overlap of step edges give
427 and 511 ps, or 0.77 and 0.87.

Both hand models put the high window below the low one, as the search does. A
swap of the two polarities would show in that order but not in the factor of
two alone, since the two measured windows are only 7% apart, and both models
make the gap far wider than it is (267 against 431 ps with step edges, 436
against 807 ps with ramps).

Heavy loads
-----------

The keeper takes its input from X, so it keeps fighting the stack that flips Y
until X itself has moved. Into a small load that costs little, but into the
last load of the drive-2 Liberty tables it is slow. ``benches/clkfilt_load.sp``
on the extracted cell at ss (0.6 pF on X, run from the project's root after
``make extracted``) gives 3.60 ns from CLK rising to X rising and 3.52 ns for
the falling edge on the build of commit 6fedb87 (b2 took 4.57 and 3.73 ns). Y
is at 0.06 V 3 ns after the rising edge, and X gets within 2% of VDD 6.8 ns
after it. The same fight makes the shortest pulse that passes grow with X's
load, so the Liberty gives X a ``max_capacitance`` of 0.0468 pF, the third
point of its axis, and the stated ``min_pulse_width`` holds for loads on
X up to that 0.0468 pF (doc/glitch.rst, Loads on X). The tables still run to
0.6 pF, past that limit. ``cleat
char`` once gave this cell a fixed 16 ns settle window where every other cell
had 8 ns. Each run's window now follows its load and slew, and most of the
filter's ss runs settle in their second, longer window
(doc/characterisation.rst, Runs).

A keeper fed by an inverter of its own from Y would not wait for X, but it
needs two more devices, about 1 um in a new segment, and the cell has no
length left in its 21 sites. The same fight made s2's rising clock 17.6%
slower than its falling one at ss (Sizing, Second round), which the third
round offset in the delay stage. The balance and glitch characterisation run
on the extracted cell. The balance figures are in the Fourth round, and
doc/glitch.rst holds the window study.

Floorplan
---------

The cell is 21 sites wide (10.08 by 2.94 um, 29.64 um²), against the 30 um²
goal of the specification. Its devices sit in five diffusion segments, left to
right: the input buffer, the output stage, the keeper with the C-element, d2,
and d1. Devices that share a segment share its width, which is why inv1 and
inv2 have one size and the keeper is as wide as the stacks. A's driver (the
input buffer) and the delay stage are at the two ends, 4.50 um apart in
diffusion, where ``pair A B`` in the stick asks the packer for at least the
template's 2.0 um.

The template has seven Metal1 tracks at 0.42 um, and only track 3 passes
between a full-width N strip and a full-width P strip. Every column that joins
an N and a P contact of one net (an output) blocks all tracks there, so a net
that must get past another block's output needs another layer. The sketch
gives each stick column with its x (um), the N and P tokens, and what runs on
tracks 2, 3 and 4 across it. ``M2`` is the Metal2 jumper, ``pad`` a poly
contact, ``|`` a net's vertical strap.

.. code-block:: text

   col  x     N     P     track 4        track 3          track 2
   ---  ----  ----  ----  -------------  ---------------  -------------------
    0   0.49  Ab    Ab    |Ab            |Ab  Ab ->       |Ab
    1   0.92  [CLK] [CLK] CLK pad, pin     Ab ->
    2   1.18  VSS   VDD                    Ab ->
    3   1.43  [Ab]  [Ab]                   Ab pad
    4   1.86  A     A     |A             |A               |A  Via1, M2 A ->
    6   2.37  VSS   VDD                                    M2 A ->
    7   2.63  [Y]   [Y]                    Y bar ->         M2 A ->
    8   2.88  X     X     |X  pin X      |X  pin X         |X  X ->, M2 A ->
    9   3.14  [Y]   [Y]                    Y bar ->         X ->, M2 A ->
   10   3.39  VSS:1 VDD                    Y pad, Y ->      X ->, M2 A ->
   12   3.90  VSS:1 VDD                    Y ->             X ->, M2 A ->
   13   4.45  [X]   [X]                    Y ->             X pad, M2 A ->
   14   5.00  Y     Y     |Y             |Y               |Y  M2 A ->
   15   5.50  [A]   [A]                                    A pad, Via1, M2 A ->
   16   5.90  [B]   [B]                    <- B bar         M2 A ->
   17   6.15  VSS   VDD                    B pad, B ->      M2 A ->
   19   6.66  B     B     |B             |B               |B  M2 A ->
   20   7.45  [d1]  [d1]                   d1 pad, <- d1    M2 A ->
   21   8.24  VSS   VDD                    <- d1            M2 A ->
   23   8.75  VSS   VDD                    <- d1            M2 A ->
   24   9.25  [A]   [A]                    <- d1            A pad, Via1
   25   9.75  d1    d1    |d1            |d1              |d1

Columns 5, 11, 18 and 22 are the breaks between segments and take no room of
their own. The crossings are these:

* CLK enters on its own poly contact on track 4 at column 1, where the input
  buffer's P strip is only 0.33 um wide, and its pin sits there at the 0.96 um
  pin column. Ab runs beside it on track 3 to inv2's gate.
* A is the one net that must cross blocks, because it feeds the C-element in
  the middle and d1 at the far end. It leaves A's strap at column 4 on a Via1
  and runs in Metal2 on track 2 over the output stage, the keeper and d2, with
  a Via1 down onto the C-element's A pad (column 15) and d1's A pad (column
  24). Both pads sit on track 2, where the keeper's segment and d1's segment
  are narrow enough (N 0.33 um) for a poly contact. The LEF covers the
  jumper's Metal2 and Via1 with OBS.
* B meets nothing, because d2's output at column 19 faces the C-element's B
  gate across one VDD and VSS column, where B's pad sits on track 3.
* Y passes under X's strap as the poly bar that joins the output stage's two
  fingers, and reaches the keeper's output on track 3.
* X runs on track 2 from its strap to the keeper's gate, 0.16 um wide. It
  passes the two VSS columns at 10 and 12, which hold one contact each, so
  their straps end at 0.58 um and leave 0.18 um to the wire (M1.b). This is
  the one-contact rail column and the narrow wire of design review row L6.
* d1 runs on track 3 from its strap at the right end back to d2's long gate,
  over d1's own A gate, whose pad is on track 2.

Metal1 alone would need a second free track through the output stage or an
output column with its N and P contacts in different columns, and neither
fits in 21 sites, so the filter uses the jumper. The compiler's net check
joins Via1 and Metal2 to Metal1 and GatPoly, so a jumper that lands on another
net's metal or overlaps another jumper is refused
(``tests/test_packing.py``).

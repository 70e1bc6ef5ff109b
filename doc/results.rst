Liberty results
===============

This page gives the measured figures of the Liberty characterisation. Three
runs made them:

.. list-table::
   :header-rows: 1

   * - run
     - what ran
     - where
   * - CI10
     - ``.ci/run`` on a clean clone of commit be1644f with an empty HOME, which
       builds the six cells at tt_025C_1v80 and tt_025C_1v20 on their
       committed indices, maps the comparator onto both libraries and runs
       both signoff configurations
     - pinned to two cores with ``taskset -c 0,1`` on an 8-core machine
   * - T2
     - ``jetrim lib`` refining clkbuf_4, clkdlybuf4s25_1, inv_6 and nand2_4 at
       tt_025C_1v80 and tt_025C_1v20 from the kit's index with the code of
       commit 74d50ec, which wrote the committed indices that CI10 ran on
     - at most two runs at a time on the same machine, beside other work
   * - T1
     - ``jetrim lib`` for all six cells at all seven corners from commit
       e85bd89, which has the step, settling, calibration and reference rules
       of CI10 but refined with midpoints only. Each pair without a committed
       index refined from the kit's index first and then ran again on its own
       refined index. These indices were not committed.
     - four runs at a time on the same machine, beside other work

You can read the CI10 figures from build/lib/CORNER/CELL.json and
build/signoff/jetrim/report.json after ``make check``.

Characterisation
----------------

The transients count every ngspice transient of an arc: the four calibration
corners, the committed grid, the centre sample, any settling extension and the
four reference runs, whose seconds are also given apart. A step divisor of 40
means that a reference missed at a twentieth of the slew when the index was
refined, and the arc's step was halved. No point of CI10 settled late, so every
point took one transient. The twelve cell and corner pairs of CI10 spent 313 s
in ngspice, 162 s at tt_025C_1v80 and 151 s at tt_025C_1v20.

.. list-table:: CI10, one row per arc
   :header-rows: 1

   * - cell
     - corner
     - arc
     - index
     - step divisor
     - transients
     - seconds
     - references, seconds
     - worst centre share
     - worst simulator share
   * - clkinv_2
     - tt_025C_1v80
     - A to Y
     - 11 x 12
     - 20
     - 178
     - 11.3
     - 1.5
     - 0.52
     - 0.04
   * - clkinv_8
     - tt_025C_1v80
     - A to Y
     - 10 x 12
     - 20
     - 165
     - 27.4
     - 5.1
     - 0.56
     - 0.04
   * - clkbuf_4
     - tt_025C_1v80
     - A to X
     - 8 x 7
     - 20
     - 86
     - 15.5
     - 4.0
     - 0.30
     - 0.03
   * - clkdlybuf4s25_1
     - tt_025C_1v80
     - A to X
     - 7 x 7
     - 40
     - 77
     - 29.3
     - 11.9
     - 0.17
     - 0.11
   * - inv_6
     - tt_025C_1v80
     - A to Y
     - 11 x 12
     - 20
     - 178
     - 24.9
     - 3.9
     - 0.55
     - 0.06
   * - nand2_4
     - tt_025C_1v80
     - A to Y
     - 10 x 11
     - 20
     - 153
     - 23.9
     - 4.8
     - 0.54
     - 0.05
   * - nand2_4
     - tt_025C_1v80
     - B to Y
     - 11 x 11
     - 20
     - 165
     - 29.2
     - 4.6
     - 0.44
     - 0.06
   * - clkinv_2
     - tt_025C_1v20
     - A to Y
     - 12 x 10
     - 20
     - 163
     - 11.7
     - 1.8
     - 0.41
     - 0.06
   * - clkinv_8
     - tt_025C_1v20
     - A to Y
     - 11 x 9
     - 20
     - 140
     - 26.8
     - 6.1
     - 0.49
     - 0.05
   * - clkbuf_4
     - tt_025C_1v20
     - A to X
     - 7 x 7
     - 20
     - 77
     - 15.1
     - 5.0
     - 0.19
     - 0.04
   * - clkdlybuf4s25_1
     - tt_025C_1v20
     - A to X
     - 7 x 7
     - 40
     - 77
     - 25.1
     - 8.7
     - 0.10
     - 0.10
   * - inv_6
     - tt_025C_1v20
     - A to Y
     - 10 x 10
     - 20
     - 139
     - 28.9
     - 5.8
     - 0.45
     - 0.03
   * - nand2_4
     - tt_025C_1v20
     - A to Y
     - 11 x 9
     - 20
     - 140
     - 22.9
     - 4.6
     - 0.35
     - 0.05
   * - nand2_4
     - tt_025C_1v20
     - B to Y
     - 9 x 8
     - 20
     - 105
     - 20.8
     - 5.3
     - 0.36
     - 0.05

The centre share is the worst sampled cell centre as a share of the allowed
error, and its limit is 0.6. The worst, 0.56, lies at 1288 ps slew and 44.3 fF
load for clkinv_8 at tt_025C_1v80. inv_6 at tt_025C_1v80, which missed at 0.66
with 12 points per axis when refinement only halved intervals, passes at 0.55
with 11 by 12 points placed by re-spacing (see the README's "How the tables are
made").

The simulator share compares each corner of the grid with a reference run at
a tenth of the production step, and its limit is 0.2.

.. list-table:: CI10, simulator share at the four grid corners
   :header-rows: 1

   * - cell
     - corner
     - arc
     - smallest slew, smallest load
     - smallest slew, largest load
     - largest slew, smallest load
     - largest slew, largest load
   * - clkinv_2
     - tt_025C_1v80
     - A to Y
     - 0.006
     - 0.026
     - 0.021
     - 0.037
   * - clkinv_8
     - tt_025C_1v80
     - A to Y
     - 0.005
     - 0.024
     - 0.018
     - 0.042
   * - clkbuf_4
     - tt_025C_1v80
     - A to X
     - 0.028
     - 0.029
     - 0.021
     - 0.022
   * - clkdlybuf4s25_1
     - tt_025C_1v80
     - A to X
     - 0.007
     - 0.111
     - 0.010
     - 0.050
   * - inv_6
     - tt_025C_1v80
     - A to Y
     - 0.004
     - 0.028
     - 0.023
     - 0.058
   * - nand2_4
     - tt_025C_1v80
     - A to Y
     - 0.008
     - 0.026
     - 0.021
     - 0.047
   * - nand2_4
     - tt_025C_1v80
     - B to Y
     - 0.015
     - 0.029
     - 0.026
     - 0.061
   * - clkinv_2
     - tt_025C_1v20
     - A to Y
     - 0.037
     - 0.018
     - 0.020
     - 0.060
   * - clkinv_8
     - tt_025C_1v20
     - A to Y
     - 0.028
     - 0.016
     - 0.021
     - 0.050
   * - clkbuf_4
     - tt_025C_1v20
     - A to X
     - 0.039
     - 0.010
     - 0.015
     - 0.015
   * - clkdlybuf4s25_1
     - tt_025C_1v20
     - A to X
     - 0.008
     - 0.102
     - 0.007
     - 0.027
   * - inv_6
     - tt_025C_1v20
     - A to Y
     - 0.010
     - 0.019
     - 0.016
     - 0.026
   * - nand2_4
     - tt_025C_1v20
     - A to Y
     - 0.046
     - 0.018
     - 0.020
     - 0.039
   * - nand2_4
     - tt_025C_1v20
     - B to Y
     - 0.048
     - 0.023
     - 0.012
     - 0.040

The reference itself is checked by the ngspice test
``Simulation.ReferenceStepAgreesWithAMuchFinerOne``. At tt_025C_1v80 with a
10 ps input into 395.5 fF, the production step differs from a tenth of it by
0.017 of the allowed error and from a hundredth by 0.019. A tenth and a
hundredth differ by 0.020 there. A convergence run of that point alone, at
eight steps from 67 ps down to 0.067 ps in one deck, showed why: the delay moves by about 1 ps
between a step of 6.7 ps and one of 0.67 ps, and by under 0.03 ps below that,
so a coarse step misses the first picoseconds of the output under a 10 ps
input. At tt_025C_0v90 with 1.5 ns into 395.5 fF the
production step misses by 0.26 of the allowed error, so an arc there runs at a
fortieth of the slew.

The written pin capacitance is the charge drawn over the whole input edge
divided by the supply. Each input of nand2_4 is measured in its own arc, with
the other input high.

.. list-table:: CI10, written pin capacitance
   :header-rows: 1

   * - cell
     - corner
     - pin
     - rise_capacitance (fF)
     - fall_capacitance (fF)
   * - clkinv_2
     - tt_025C_1v80
     - A
     - 5.519
     - 5.507
   * - clkinv_8
     - tt_025C_1v80
     - A
     - 22.161
     - 22.103
   * - clkbuf_4
     - tt_025C_1v80
     - A
     - 2.310
     - 2.305
   * - clkdlybuf4s25_1
     - tt_025C_1v80
     - A
     - 2.280
     - 2.280
   * - inv_6
     - tt_025C_1v80
     - A
     - 14.395
     - 14.385
   * - nand2_4
     - tt_025C_1v80
     - A
     - 9.404
     - 9.407
   * - nand2_4
     - tt_025C_1v80
     - B
     - 9.488
     - 9.320
   * - clkinv_2
     - tt_025C_1v20
     - A
     - 4.923
     - 4.910
   * - clkinv_8
     - tt_025C_1v20
     - A
     - 19.774
     - 19.736
   * - clkbuf_4
     - tt_025C_1v20
     - A
     - 2.095
     - 2.087
   * - clkdlybuf4s25_1
     - tt_025C_1v20
     - A
     - 2.065
     - 2.065
   * - inv_6
     - tt_025C_1v20
     - A
     - 12.933
     - 12.933
   * - nand2_4
     - tt_025C_1v20
     - A
     - 8.434
     - 8.412
   * - nand2_4
     - tt_025C_1v20
     - B
     - 8.472
     - 8.227

Sign-off
--------

In CI10, ``signoff run signoff/jetrim.toml`` ended SIGNOFF OPEN, with every
failed item standing in signoff/pending. Those items are the five corners
without a library. Its arcs check passed all 126 items, 56 delays, 56 slews and
14 pin capacitances. The largest delay or slew comparison was 0.36 of the
allowed error (the fall slew of clkinv_2 at tt_025C_1v20 between grid points).
Its logic check passed all 12 cells and corners. Its reference check gave a
kit median error of 4.64% at tt_025C_1v80 over 2880 table entries of the six
cells, against the bound of 10%, with clkinv_8 furthest at 8.28%. The rebuilt
check passed on the sample samples/clkinv_2_tt_025C_1v20.lib, which was copied
from an earlier build with the same index. ``signoff run signoff/benches.toml``
ended SIGNOFF OPEN with only the rows of benches that are not built.

The reference check writes each compared table entry to
build/signoff/jetrim/models/reference.tt_025C_1v80.csv, with jetrim's value
and the kit's at the kit's own index points. The median of the relative
difference per cell, from CI10's file, is:

.. list-table:: CI10, kit median by cell at tt_025C_1v80
   :header-rows: 1

   * - cell
     - table entries
     - median difference from the kit (%)
   * - clkinv_2
     - 528
     - 3.90
   * - clkinv_8
     - 480
     - 8.28
   * - clkbuf_4
     - 224
     - 5.71
   * - clkdlybuf4s25_1
     - 196
     - 4.74
   * - inv_6
     - 528
     - 4.64
   * - nand2_4
     - 924
     - 3.84

The kit ships no table at tt_025C_1v20, so no cell is compared there.

Mapping
-------

In CI10, ``make map`` mapped the four-bit comparator of tests/cases/map onto
both corners' libraries. Each netlist holds 43 cells, 21 clkinv_2 and 22
nand2_4, and each was proved equal to the RTL under the cell functions of the
library and under the hand-written truth tables.

Ring case
---------

ctest ``RingCase.*`` ran at commit 6fe276b on the libraries of tt_025C_1v80
and tt_025C_1v20 built with the straight ramp and whole-edge pin capacitance.
The 11-stage clkinv_2 ring was simulated on its extracted netlist, measured
over cycles 3 to 8, and its opened ring was timed by OpenSTA with each
library. An error is OpenSTA's path against the simulated half-period that
begins with the same edge at the first node.

.. list-table::
   :header-rows: 1

   * - corner
     - period (ps)
     - half from a rising edge (ps)
     - half from a falling edge (ps)
     - OpenSTA from a rising start (ps)
     - OpenSTA from a falling start (ps)
     - error, rising start
     - error, falling start
   * - tt_025C_1v80
     - 864.79
     - 431.06
     - 433.73
     - 421.63
     - 420.80
     - -2.19%
     - -2.98%
   * - tt_025C_1v20
     - 2588.94
     - 1284.66
     - 1304.29
     - 1176.59
     - 1187.99
     - -8.41%
     - -8.92%

The middle stage's error splits as follows, by the stage's output edge. The
driver waveform's share is the stage driven by the library's ramp at the
ring's slew against the stage driven by three real stages, the pin
capacitance's share is the stage loaded by the written rise_capacitance or
fall_capacitance against the real next stage, and the rest is OpenSTA's
stage delay against the ring's less the two.

.. list-table::
   :header-rows: 1

   * - corner
     - edge
     - ngspice (ps)
     - OpenSTA (ps)
     - error
     - driver waveform
     - pin capacitance
     - rest
   * - tt_025C_1v80
     - rise
     - 40.64
     - 37.88
     - -6.80%
     - -9.44%
     - +3.01%
     - -0.37%
   * - tt_025C_1v80
     - fall
     - 37.98
     - 38.71
     - +1.92%
     - -8.60%
     - +12.03%
     - -1.51%
   * - tt_025C_1v20
     - rise
     - 127.49
     - 113.18
     - -11.22%
     - -12.20%
     - +3.50%
     - -2.53%
   * - tt_025C_1v20
     - fall
     - 107.86
     - 101.78
     - -5.64%
     - -14.31%
     - +7.37%
     - +1.30%

The rest holds the slew OpenSTA carries to the stage as well as table
interpolation. At the first node OpenSTA's transitions were -3.32% (rise)
and -1.40% (fall) off the simulated slews at 1.8 V, and +4.85% and -8.96% at
1.2 V.

Six cells at seven corners
--------------------------

Every one of the 42 cell and corner pairs of T1 settled and wrote its tables,
with one miss: inv_6 at tt_025C_1v80 misses a centre by 0.66 of the allowed
error at 12 points per axis (slew 1394 ps, load 9.3 fF). The table sums the
runs on the refined indices by corner. A step divisor of 40 means that a
reference missed at 20 and the arc's step was halved.

.. list-table:: T1, by corner, on refined indices
   :header-rows: 1

   * - corner
     - arcs
     - transients
     - seconds
     - references, seconds
     - arcs at step divisor 40
     - worst centre share
     - worst simulator share
   * - tt_025C_1v80
     - 7
     - 1053
     - 142
     - 30
     - 1
     - 0.56 (inv_6 apart)
     - 0.11
   * - tt_025C_1v50
     - 7
     - 949
     - 124
     - 31
     - 1
     - 0.54
     - 0.05
   * - tt_025C_1v20
     - 7
     - 880
     - 125
     - 33
     - 1
     - 0.49
     - 0.10
   * - tt_025C_0v90
     - 7
     - 696
     - 241
     - 66
     - 4
     - 0.56
     - 0.19
   * - ss_100C_1v20
     - 7
     - 853
     - 118
     - 28
     - 1
     - 0.58
     - 0.12
   * - tt_150C_1v80
     - 7
     - 981
     - 136
     - 32
     - 1
     - 0.59
     - 0.15
   * - tt_025C_1v20_vpb1v50
     - 7
     - 835
     - 141
     - 34
     - 1
     - 0.52
     - 0.09

clkdlybuf4s25_1 runs at a fortieth of the slew at every corner but
tt_025C_0v90, because its reference at a 10 ps input into 152 fF missed by
0.22 to 0.48 at a twentieth. At tt_025C_0v90, clkinv_2, clkinv_8 and both
arcs of nand2_4 missed at a 1.5 ns input into their largest load (0.23 to
0.34) and run at a fortieth.

At tt_025C_0v90 the calibration of each arc took these runs on the refined
index. clkdlybuf4s25_1 needed two settling extensions of its first small-load
window.

.. list-table:: T1, tt_025C_0v90
   :header-rows: 1

   * - cell
     - arc
     - index
     - calibration, transients and seconds
     - transients
     - seconds
   * - clkinv_2
     - A to Y
     - 9 x 9
     - 4 in 1.5
     - 117
     - 18.4
   * - clkinv_8
     - A to Y
     - 9 x 8
     - 4 in 2.2
     - 105
     - 57.2
   * - clkbuf_4
     - A to X
     - 7 x 7
     - 4 in 1.6
     - 77
     - 13.2
   * - clkdlybuf4s25_1
     - A to X
     - 7 x 7
     - 6 in 2.4
     - 79
     - 15.8
   * - inv_6
     - A to Y
     - 10 x 8
     - 4 in 2.1
     - 115
     - 37.1
   * - nand2_4
     - A to Y
     - 9 x 9
     - 4 in 2.0
     - 117
     - 50.4
   * - nand2_4
     - B to Y
     - 8 x 7
     - 4 in 2.9
     - 86
     - 48.8

A transient at tt_025C_0v90 costs 0.16 to 0.57 s against 0.06 to 0.30 s at
tt_025C_1v80, because its edges and settling windows are much longer. The
allowed error grows with the delay, so the refined grids at 0.9 V hold 49 to
81 points against up to 144 at 1.8 V, and the corner costs 1.7
times as much as tt_025C_1v80 in all.

Budget
------

In CI10, ``make check`` took 603 s on two cores, and the whole ``.ci/run``
10 min 2 s. That covers the build of the binary, the 394 unit tests, the six
cells at both built corners, the mapping check and both signoff
configurations. In the first slice's run (commit ea370b5) the clkinv_2 and
clkinv_8 arcs took 26.7 to 97.4 s each with two reference runs at a 0.1 ps
step. In CI10 they take 11.3 to 27.4 s, with the references at a tenth of the
production step.

At tt_025C_1v80 and tt_025C_1v20, T1 spent 142 s and 125 s in ngspice on its
refined indices, and CI10 162 s and 151 s on the committed ones. The two runs
differ in their indices and in the load beside them, and this page does not
split the difference between the two.

On refined indices the 42 pairs of T1 spent 1027 s in ngspice, 254 s of it in
references. Each ``jetrim lib`` run spends about 2 s more on its truth table,
its capacitance run and the kit's Liberty, about 84 s over 42 runs. Six cells
at seven corners on committed indices therefore project to about 19 core
minutes, or about 10 minutes on two cores, against the plan's line of 23 core
minutes and 12 minutes. The longest single run is nand2_4 at tt_025C_0v90, 99 s
in ngspice. T1 ran four jobs at a time beside other work. In CI6, a
``.ci/run`` of commit 7b67f15 that built only clkinv_2 and clkinv_8 on two
cores, those arcs ran within 13% of their
T1 times.

A first build of a new cell or corner refines before it writes, which cost
1555 s in T1 for the 38 pairs without a committed index, once, before their
indices are committed. Refinement with re-spacing costs more. In T2 the ten
arcs of the eight new pairs took 3694 transients and 525 s to refine, from 225
transients (clkbuf_4 at tt_025C_1v20) to 528 (inv_6 at tt_025C_1v80) per arc.

Timed paths
-----------

Run P1 ran ``jetrim paths`` at tt_025C_1v80 and tt_025C_1v20 against the
merged libraries of both corners as built with the ramp input and the pin
capacitance drawn over the whole input edge, with the extracted netlists and
the kit's model header. The chain is clkbuf_4, clkinv_2, clkinv_8, nand2_4,
inv_6 and clkdlybuf4s25_1 into 20 fF, behind a clkinv_2 driver stage driven by
a ramp with a 50 ps slew. Rise and fall name the edge at the driver stage's
output, and each error is OpenSTA's delay against ngspice's.

.. list-table:: P1, whole path
   :header-rows: 1

   * - corner
     - edge
     - driver output slew (ps)
     - ngspice (ps)
     - OpenSTA (ps)
     - error
   * - tt_025C_1v80
     - rise
     - 20.29
     - 683.74
     - 687.90
     - +0.61%
   * - tt_025C_1v80
     - fall
     - 19.58
     - 668.90
     - 667.73
     - -0.17%
   * - tt_025C_1v20
     - rise
     - 50.77
     - 2311.84
     - 2244.08
     - -2.93%
   * - tt_025C_1v20
     - fall
     - 29.64
     - 2318.95
     - 2291.39
     - -1.19%

.. list-table:: P1, error of each stage
   :header-rows: 1

   * - stage
     - tt_025C_1v80 rise
     - tt_025C_1v80 fall
     - tt_025C_1v20 rise
     - tt_025C_1v20 fall
   * - 1 clkbuf_4
     - -2.34%
     - +1.09%
     - -5.40%
     - -1.77%
   * - 2 clkinv_2
     - +19.19%
     - +1.05%
     - +10.54%
     - +4.06%
   * - 3 clkinv_8
     - -3.47%
     - -1.61%
     - -11.66%
     - -1.31%
   * - 4 nand2_4
     - +3.66%
     - +1.44%
     - -11.16%
     - -2.80%
   * - 5 inv_6
     - -5.82%
     - -4.21%
     - -13.87%
     - -5.95%
   * - 6 clkdlybuf4s25_1
     - -1.22%
     - -0.76%
     - -1.36%
     - -1.42%

The worse edge is the rising one at both corners, 0.61% at tt_025C_1v80 and
2.93% at tt_025C_1v20, inside the bound of 10%. The path error is small
because clkdlybuf4s25_1 carries 51 to 62% of the path and errs by little, and
because the stage errors have both signs. On the rising edge, clkinv_2, which
drives the falling input of clkinv_8, is 19.19% slow at 1.8 V. At 1.2 V the
clkinv_8, nand2_4 and inv_6 stages of the same edge are 11 to 14% fast. The ngspice stage delays
add up to the path delay within 0.0001% on every edge.

ngspice took 4.1 s at tt_025C_1v80 and 8.2 s at tt_025C_1v20 with a maximum
step of 1 ps, and no window needed an extension. Against runs at a 0.1 ps
step, the path delays at 1 ps differed by at most 0.09 ps, and the path and
stage errors by at most 0.036 percentage points. ``signoff run
signoff/benches.toml --only spec`` with these libraries in build/lib passed the
paths row, with 0.608% at tt_025C_1v80 and 2.93% at tt_025C_1v20.

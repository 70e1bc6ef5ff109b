Liberty results
===============

This page gives the measured figures of the Liberty characterisation. Two runs
made them:

.. list-table::
   :header-rows: 1

   * - run
     - what ran
     - where
   * - CI6
     - ``.ci/run`` on a clean clone of commit 7b67f15 with an empty HOME, which
       builds clkinv_2 and clkinv_8 at tt_025C_1v80 and tt_025C_1v20 on their
       committed indices
     - pinned to two cores with ``taskset -c 0,1`` on an 8-core machine
   * - T1
     - ``jetrim lib`` for all six cells at all seven corners from commit
       e85bd89, which has the same step, settling, calibration and reference
       rules as 7b67f15. Each pair without a committed index refined from the
       kit's index first and then ran again on its own refined index. These
       indices were not committed.
     - four runs at a time on the same machine, beside other work

You can read the CI6 figures from build/lib/CORNER/CELL.json and
build/signoff/jetrim/report.json after ``make check``.

Characterisation
----------------

Each cell has one arc, A to Y. The transients count every ngspice transient
of the arc: the four calibration corners, the committed grid, the centre
sample, any settling extension and the four reference runs. The calibration
and the references are also given apart. The maximum step of every arc is a
twentieth of the expected output slew (step divisor 20).

.. list-table:: CI6, one arc per cell
   :header-rows: 1

   * - cell
     - corner
     - index
     - transients
     - seconds
     - calibration, transients and seconds
     - references, seconds
     - worst centre share
   * - clkinv_2
     - tt_025C_1v80
     - 11 x 12
     - 178
     - 11.3
     - 4 in 1.6
     - 1.4
     - 0.52
   * - clkinv_2
     - tt_025C_1v20
     - 12 x 10
     - 163
     - 8.6
     - 4 in 1.2
     - 1.5
     - 0.41
   * - clkinv_8
     - tt_025C_1v80
     - 10 x 12
     - 165
     - 23.0
     - 4 in 1.9
     - 4.0
     - 0.56
   * - clkinv_8
     - tt_025C_1v20
     - 11 x 9
     - 140
     - 17.3
     - 4 in 2.1
     - 2.6
     - 0.49

The centre share is the worst sampled cell centre as a share of the allowed
error, and its limit is 0.6. The worst lies at 1288 ps slew and 44.3 fF load
for clkinv_8 at tt_025C_1v80. No arc settled late, so every point took one
transient.

The simulator share compares each corner of the grid with a reference run at
a tenth of the production step, and its limit is 0.2. The four corners are
listed from the smallest slew and load to the largest slew and load.

.. list-table:: CI6, simulator share at the four grid corners
   :header-rows: 1

   * - cell
     - corner
     - 10 ps, smallest load
     - 10 ps, largest load
     - 1500 ps, smallest load
     - 1500 ps, largest load
   * - clkinv_2
     - tt_025C_1v80
     - 0.006
     - 0.026
     - 0.021
     - 0.037
   * - clkinv_2
     - tt_025C_1v20
     - 0.037
     - 0.018
     - 0.020
     - 0.060
   * - clkinv_8
     - tt_025C_1v80
     - 0.005
     - 0.024
     - 0.018
     - 0.042
   * - clkinv_8
     - tt_025C_1v20
     - 0.028
     - 0.016
     - 0.021
     - 0.050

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

The written pin capacitance of A, as charge over the whole edge divided by
the supply, is:

.. list-table:: CI6
   :header-rows: 1

   * - cell
     - corner
     - rise_capacitance (fF)
     - fall_capacitance (fF)
   * - clkinv_2
     - tt_025C_1v80
     - 5.519
     - 5.507
   * - clkinv_2
     - tt_025C_1v20
     - 4.923
     - 4.910
   * - clkinv_8
     - tt_025C_1v80
     - 22.161
     - 22.103
   * - clkinv_8
     - tt_025C_1v20
     - 19.774
     - 19.736

Sign-off
--------

In CI6, ``signoff run signoff/jetrim.toml`` ended SIGNOFF OPEN, with every
failed item standing in signoff/pending. Its arcs check passed all 36 items,
and the largest of the 32 delay and slew comparisons was 0.36 of the allowed
error (the fall slew of clkinv_2 at tt_025C_1v20 between grid points). Its
reference check gave a kit median error of 5.56% at tt_025C_1v80 over 1008
table entries, against the bound of 10%. The rebuilt check passed on the
sample samples/clkinv_2_tt_025C_1v20.lib, which was copied from CI6's build.
``signoff run signoff/benches.toml`` ended SIGNOFF OPEN with only the rows of
benches that are not built.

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

In CI6, ``make check`` took 301 s on two cores, including the build of the
binary and the unit tests. In the first slice's run (commit ea370b5) the four
arcs took 26.7 to 97.4 s each with two reference runs at a 0.1 ps step. They
now take 8.6 to 23.0 s, and the four references take 12 to 17% of an arc.

On refined indices the 42 pairs of T1 spent 1027 s in ngspice, 254 s of it in
references. Each ``jetrim lib`` run spends about 2 s more on its truth table,
its capacitance run and the kit's Liberty, about 84 s over 42 runs. Six cells
at seven corners on committed indices therefore project to about 19 core
minutes, or about 10 minutes on two cores, against the plan's line of 23 core
minutes and 12 minutes. The longest single run is nand2_4 at tt_025C_0v90, 99 s
in ngspice. T1 ran four jobs at a time beside other work, and the CI6 arcs ran
within 13% of their T1 times.

A first build of a new cell or corner refines before it writes, which cost
1555 s in T1 for the 38 pairs without a committed index, once, before their
indices are committed.

Results
=======

This page gives the measured figures of the Liberty characterisation and of
the device fits. These runs made them:

.. list-table::
   :header-rows: 1

   * - run
     - what ran
     - where
   * - KN6
     - ``signoff run signoff/benches.toml`` at commit d4b295e, which fits
       the knee points on the eighth-power norm and gates the fitted points
       with the held-out ones, on the fits of KN5 and on libraries built by
       commit c5db7b2, whose characterisation code is the same
     - six cores of an 8-core machine
   * - KN5
     - ``make fit`` at commit d4b295e
     - pinned to two cores with ``taskset -c 0,1`` on the same machine
   * - KN2
     - ``jetrim playback`` at tt_025C_1v50 of commit fcfe70a, which adds the
       held-out knee sweeps, on the fits and the signoff/pending of commit
       c5db7b2
     - two cores of the same machine
   * - CI25
     - ``.ci/run`` on a clean clone of commit 9f20bdd with an empty HOME,
       which adds the user corner's make test, the stalled-ngspice test, the
       version tests and the refused inputs to the unit stage
     - pinned to two cores with ``taskset -c 0,1`` on an 8-core machine, with
       the other cores idle
   * - FB1
     - ``farm-bench`` pairing ``jetrim lib`` for clkinv_2 at tt_025C_1v20 on
       its committed index at commit 9f20bdd against the same run at commit
       5eed648, four pairs after one warm-up, pinned to one core
     - the same machine, with nothing else running
   * - CI24
     - ``.ci/run`` on a clean clone of commit 5eed648 with an empty HOME,
       which builds the six cells at all seven corners on indices refined on
       each corner's own range, checks the closure of every library, runs
       the paths bench with its fanout and small-into-large paths, and
       plants both faults in copies that compile through ccache
     - pinned to two cores with ``taskset -c 0,1`` on an 8-core machine,
       while three helpers built and tested other work on cores 4 to 7
   * - RR1
     - ``make -k -j 5 libs`` at commit c84c268 with no index committed,
       which measured each corner's range, refined all 42 cell and corner
       pairs from the kit's index on it and wrote the indices that CI24 ran
       on
     - five jobs at a time on the same machine, beside three helpers
   * - UC2
     - ``make bench-user-corner`` of commit 40db5ed, which copies the project
       and builds the six cells at tt_085C_1v65 from scratch with
       ``make -j 8 JOBS=2``
     - the whole machine of eight cores, with no other work running
   * - UC1
     - ``make bench-user-corner`` of commit 2db409e, which copies the project
       and builds the six cells at tt_085C_1v65 from scratch with
       ``make -j 8 JOBS=2``
     - pinned to cores 2 to 7 with ``taskset -c 2-7`` on the same machine,
       while CI ran on cores 0 and 1 and other work came and went on cores
       4 to 7
   * - CI21
     - ``.ci/run`` on a clean clone of commit aae360c with an empty HOME,
       which also fits the five 1.8 V devices at all seven corners, runs the
       fit bench with the playback inverters at every corner and plants the
       lvt fault
     - pinned to two cores with ``taskset -c 0,1`` on an 8-core machine,
       while other builds and tests ran on the other cores
   * - PB1
     - the playback of commit 7b2921b, with one C_M, C_DBn and C_DBp per
       inverter averaged over both input rails, for the three flavours at
       tt_025C_1v80, tt_025C_1v20 and tt_025C_0v90, on fits of the same
       fitting code as CI21
     - one run at a time on the same machine, beside other work
   * - F2
     - ``jetrim fit`` for nfet_01v8 at the seven corners from commit ad75f72
       with V_T held at the value the same commit fitted for nfet_01v8_lvt
       and the other constants fitted again, the in-fit form of the lvt
       fault
     - one run at a time on the same machine, beside other work
   * - CI16
     - ``.ci/run`` on a clean clone of commit 83ffef2 with an empty HOME,
       which builds the six cells at all seven corners with their measured
       waveforms, runs the ring case at every corner, maps the comparator,
       and runs both signoff configurations with the paths and pins benches
       at every corner and the VPB fault
     - pinned to two cores with ``taskset -c 0,1`` on an 8-core machine
   * - F1
     - ``jetrim lib`` for clkinv_2 at tt_025C_1v20_vpb1v50 on a copy of
       commit dbddad1 with the VPB fault's patch applied
     - one run on the same machine, beside other work
   * - CI14
     - ``.ci/run`` on a clean clone of commit bbcb030 with an empty HOME,
       which measures each built corner's driver waveform, builds the six
       cells with it and with delay-effective pin capacitance, runs the ring
       case, maps the comparator and runs both signoff configurations with
       the paths and pins benches
     - pinned to two cores with ``taskset -c 0,1`` on an 8-core machine
   * - P1
     - ``jetrim paths`` of commit c3820ed at tt_025C_1v80 and tt_025C_1v20
       on the libraries that ``.ci/run`` built at commit 6a38e7b, with the
       straight ramp and whole-edge pin capacitance
     - one run at a time on the same machine, beside other work
   * - RC1
     - ctest ``RingCase.*`` of commit 6fe276b on the same libraries as P1
     - one run at a time on the same machine, beside other work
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

You can read the figures of a CI run from build/lib/CORNER/CELL.json,
build/fit/CORNER/DEVICE.csv, build/signoff/jetrim/report.json and
build/signoff/benches/report.json after ``make check``. CI10 drove every
input with a straight ramp and wrote whole-edge pin capacitance, and its
figures stand in the sections Characterisation and Sign-off. CI14's stand in
Timing along paths, CI16's in Seven corners, KN5's and KN6's in Device fits, and
CI24's in Corner ranges and Paths of other shapes, and CI25's at the head of
Budget.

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

Timing along paths
------------------

CI14 built both corners with the measured driver waveform and the
delay-effective pin capacitance. The figures before the change come from the
libraries that ``.ci/run`` built at commit 6a38e7b with the straight ramp and
the whole-edge capacitance, whose tables give the same kit median per cell as
CI10. P1 ran ``jetrim paths`` on them and RC1 the ring case.

On the measured waveform the twelve cell and corner pairs of CI14 took 1867
transients and 320.6 s in ngspice, 1002 transients and 180.3 s at
tt_025C_1v80 and 865 and 140.3 s at tt_025C_1v20. The worst centre share
was 0.54 of the allowed error and the worst simulator share 0.12.

Driver waveform
~~~~~~~~~~~~~~~

``jetrim waveform`` made one row per slew index value of the corner for each
edge. Every row landed within 2% of its slew on the first estimate of its
load, so no correction ran. A slew faster than the stage makes with no
capacitor takes that fastest shape.

.. list-table:: CI14, driver waveform
   :header-rows: 1

   * - corner
     - rows per edge
     - transients
     - ngspice (s)
     - fastest fall (ps)
     - fastest rise (ps)
     - largest load (fF)
   * - tt_025C_1v80
     - 47
     - 92
     - 14.7
     - 28.22
     - 30.11
     - 433.9
   * - tt_025C_1v20
     - 48
     - 74
     - 17.3
     - 58.18
     - 85.74
     - 205.1

Pin capacitance
~~~~~~~~~~~~~~~

The delay-effective capacitance is the charge up to the input's 50% point
over the swing to it, and the whole-edge one the charge over the whole edge
over the supply, both from the same run at a 100 ps slew. signoff compares
charge over the whole swing within a factor of 1.35, and seven of the fourteen
falling values lie beyond it, clkinv_8 at tt_025C_1v80 furthest. The
definition therefore stands under ``[models] differs`` in signoff/jetrim.toml,
and the drive check of bench pins holds every written value.

.. list-table:: CI14, input capacitance (fF)
   :header-rows: 1

   * - corner
     - cell and pin
     - delay-effective rise
     - delay-effective fall
     - whole-edge rise
     - whole-edge fall
     - whole over delay-effective, fall
   * - tt_025C_1v80
     - clkinv_2 A
     - 5.328
     - 4.004
     - 5.516
     - 5.507
     - 1.375
   * - tt_025C_1v80
     - clkinv_8 A
     - 21.04
     - 15.78
     - 22.15
     - 22.11
     - 1.402
   * - tt_025C_1v80
     - clkbuf_4 A
     - 2.074
     - 1.698
     - 2.310
     - 2.307
     - 1.359
   * - tt_025C_1v80
     - clkdlybuf4s25_1 A
     - 2.036
     - 1.666
     - 2.280
     - 2.277
     - 1.367
   * - tt_025C_1v80
     - inv_6 A
     - 12.85
     - 11.24
     - 14.38
     - 14.39
     - 1.280
   * - tt_025C_1v80
     - nand2_4 A
     - 8.379
     - 7.324
     - 9.405
     - 9.395
     - 1.283
   * - tt_025C_1v80
     - nand2_4 B
     - 8.547
     - 7.519
     - 9.495
     - 9.322
     - 1.240
   * - tt_025C_1v20
     - clkinv_2 A
     - 4.455
     - 3.619
     - 4.924
     - 4.916
     - 1.358
   * - tt_025C_1v20
     - clkinv_8 A
     - 17.44
     - 14.25
     - 19.78
     - 19.77
     - 1.387
   * - tt_025C_1v20
     - clkbuf_4 A
     - 1.810
     - 1.562
     - 2.095
     - 2.093
     - 1.340
   * - tt_025C_1v20
     - clkdlybuf4s25_1 A
     - 1.743
     - 1.514
     - 2.065
     - 2.062
     - 1.363
   * - tt_025C_1v20
     - inv_6 A
     - 10.71
     - 10.12
     - 12.94
     - 12.93
     - 1.278
   * - tt_025C_1v20
     - nand2_4 A
     - 7.135
     - 6.643
     - 8.435
     - 8.433
     - 1.269
   * - tt_025C_1v20
     - nand2_4 B
     - 7.278
     - 6.822
     - 8.473
     - 8.231
     - 1.207

In CI14 the drive check put the worst pin and edge at 1.73% at tt_025C_1v80
and 0.77% at tt_025C_1v20, against its bound of 5%.

Timed paths
~~~~~~~~~~~

The chain is clkbuf_4, clkinv_2, clkinv_8, nand2_4, inv_6 and
clkdlybuf4s25_1 into 20 fF, behind a clkinv_2 driver stage driven by a 50 ps
ramp. Rise and fall name the edge at the driver stage's output, and each
error is OpenSTA's path delay against ngspice's. ngspice gave the same path
delays in both runs, 683.74 ps rising and 668.90 ps falling at tt_025C_1v80,
and 2311.84 ps and 2318.95 ps at tt_025C_1v20.

.. list-table:: Path error, before (P1) and after (CI14)
   :header-rows: 1

   * - corner
     - edge
     - OpenSTA before (ps)
     - error before
     - OpenSTA after (ps)
     - error after
   * - tt_025C_1v80
     - rise
     - 687.90
     - +0.61%
     - 678.41
     - -0.78%
   * - tt_025C_1v80
     - fall
     - 667.73
     - -0.17%
     - 673.87
     - +0.74%
   * - tt_025C_1v20
     - rise
     - 2244.08
     - -2.93%
     - 2293.13
     - -0.81%
   * - tt_025C_1v20
     - fall
     - 2291.39
     - -1.19%
     - 2302.65
     - -0.70%

The worse edge after the change is 0.78% at tt_025C_1v80 and 0.81% at
tt_025C_1v20, against the bound of 10%. The path hides larger stage errors
of both signs, and clkdlybuf4s25_1, which errs by under 0.5%, carries more
than half of the path.

.. list-table:: Stage error, before (P1) and after (CI14)
   :header-rows: 1

   * - stage
     - 1v80 rise
     - 1v80 fall
     - 1v20 rise
     - 1v20 fall
   * - 1 clkbuf_4
     - -2.34% / +0.63%
     - +1.09% / +1.68%
     - -5.40% / -1.41%
     - -1.77% / -1.35%
   * - 2 clkinv_2
     - +19.19% / +4.01%
     - +1.05% / +4.16%
     - +10.54% / +7.68%
     - +4.06% / +3.73%
   * - 3 clkinv_8
     - -3.47% / -13.18%
     - -1.61% / -5.28%
     - -11.66% / -10.27%
     - -1.31% / -3.37%
   * - 4 nand2_4
     - +3.66% / +0.42%
     - +1.44% / +5.33%
     - -11.16% / -2.55%
     - -2.80% / +0.89%
   * - 5 inv_6
     - -5.82% / -4.34%
     - -4.21% / -7.53%
     - -13.87% / -3.55%
     - -5.95% / -10.43%
   * - 6 clkdlybuf4s25_1
     - -1.22% / -0.19%
     - -0.76% / +0.14%
     - -1.36% / -0.17%
     - -1.42% / -0.44%

The clkinv_2 stage, which drives clkinv_8, fell from +19.19% to +4.01% on
the rising edge at 1.8 V as the written clkinv_8 capacitance fell to its
delay-effective value. The clkinv_8 stage behind it is now 13.18% fast on
the same edge. Its input is a clkinv_2 edge into a clkinv_8, whose shape
differs from a clkinv_2 edge into a capacitor of the same slew, and the
tables know only the latter.

Ring case
~~~~~~~~~

The 11-stage clkinv_2 ring gave a period of 864.79 ps at tt_025C_1v80, with
half-periods of 431.06 ps from a rising edge at the first node and 433.73 ps
from a falling one. At tt_025C_1v20 it gave 2588.94 ps, 1284.66 ps and
1304.29 ps. OpenSTA timed the opened ring from each start edge.

.. list-table:: Ring error, before (RC1) and after (CI14)
   :header-rows: 1

   * - corner
     - start
     - OpenSTA before (ps)
     - error before
     - OpenSTA after (ps)
     - error after
   * - tt_025C_1v80
     - rise
     - 421.63
     - -2.19%
     - 433.62
     - +0.59%
   * - tt_025C_1v80
     - fall
     - 420.80
     - -2.98%
     - 435.60
     - +0.43%
   * - tt_025C_1v20
     - rise
     - 1176.59
     - -8.41%
     - 1296.75
     - +0.94%
   * - tt_025C_1v20
     - fall
     - 1187.99
     - -8.92%
     - 1314.21
     - +0.76%

The middle stage's error splits as below, by the stage's output edge. The
driver waveform's share is the stage driven by the library's waveform at the
ring's slew against the stage driven by three real stages. The pin
capacitance's share is the stage loaded by the written capacitance against
the real next stage. The rest is OpenSTA's stage delay against the ring's
less the two, and holds table interpolation and the slew OpenSTA carries to
the stage.

.. list-table:: Split of the middle stage, before (RC1) and after (CI14)
   :header-rows: 1

   * - corner
     - edge
     - stage error
     - driver waveform
     - pin capacitance
     - rest
   * - tt_025C_1v80
     - rise
     - -6.80% / -0.35%
     - -9.44% / +0.58%
     - +3.01% / +1.73%
     - -0.37% / -2.66%
   * - tt_025C_1v80
     - fall
     - +1.92% / +1.43%
     - -8.60% / +0.67%
     - +12.03% / +0.26%
     - -1.51% / +0.50%
   * - tt_025C_1v20
     - rise
     - -11.22% / -0.06%
     - -12.20% / +0.60%
     - +3.50% / +0.21%
     - -2.53% / -0.87%
   * - tt_025C_1v20
     - fall
     - -5.64% / +1.93%
     - -14.31% / +1.11%
     - +7.37% / +0.01%
     - +1.30% / +0.81%

Kit median by cell
~~~~~~~~~~~~~~~~~~

The reference check compares the tables at tt_025C_1v80 with the kit's,
whose tables assume a straight ramp. The measured waveform slows every cell.
clkinv_8 moved towards the kit and clkinv_2 away from it. The median over
all 2880 entries went from 4.64% in CI10 to 4.43% in CI14, against the bound
of 10%, with clkbuf_4 furthest at 6.52%.

.. list-table:: Kit median by cell at tt_025C_1v80, CI10 and CI14
   :header-rows: 1

   * - cell
     - table entries
     - CI10 (%)
     - CI14 (%)
   * - clkinv_2
     - 528
     - 3.90
     - 6.18
   * - clkinv_8
     - 480
     - 8.28
     - 3.42
   * - clkbuf_4
     - 224
     - 5.71
     - 6.52
   * - clkdlybuf4s25_1
     - 196
     - 4.74
     - 5.84
   * - inv_6
     - 528
     - 4.64
     - 3.80
   * - nand2_4
     - 924
     - 3.84
     - 3.86

In CI14 the arcs check drove every point with the library's driver waveform
and passed all 112 items, 56 delays and 56 slews. The pin capacitances are no
longer among them, because of the ``[models] differs`` entry. The largest
comparison was 0.41 of the allowed error, the fall delay of inv_6 at
tt_025C_1v20 between grid points, 40.27 ps in the table against 41.12 ps in
ngspice.

Seven corners
-------------

CI16 built the six cells at all seven corners of the locked table, each with
its own driver waveform, ran the ring case, the paths bench and the drive
check at every corner, and planted the VPB fault. Its
``signoff run signoff/jetrim.toml`` ended SIGNOFF PASS: liberty passed 154 of
154 items, logic 42 of 42, arcs 392 of 392, and rebuilt both samples. The
reference check compared tt_025C_1v80 only, with a kit median of 4.43%, and
noted the six other corners, which the kit does not ship. The largest arcs
comparison was 0.43 of the allowed error, the fall slew of nand2_4 B at
tt_025C_0v90 between grid points.

The indices of the five new corners were refined from the kit's index and
committed before CI16. Their waveforms then had rows at the kit's slews and a
twentieth of a decade apart between them (S31 of the design review).

.. list-table:: CI16, by corner
   :header-rows: 1

   * - corner
     - waveform rows per edge
     - waveform transients and seconds
     - cell transients
     - cell seconds
     - worst centre share
     - worst simulator share
     - path error, rise
     - path error, fall
   * - tt_025C_1v80
     - 47
     - 92 in 14.7
     - 1002
     - 219.2
     - 0.54
     - 0.12
     - -0.78%
     - +0.74%
   * - tt_025C_1v50
     - 48
     - 92 in 17.2
     - 783
     - 184.6
     - 0.41
     - 0.08
     - -1.08%
     - +0.29%
   * - tt_025C_1v20
     - 48
     - 74 in 16.2
     - 865
     - 182.5
     - 0.41
     - 0.09
     - -0.81%
     - -0.70%
   * - tt_025C_0v90
     - 54
     - 51 in 21.6
     - 732
     - 214.9
     - 0.56
     - 0.11
     - -0.47%
     - -1.80%
   * - ss_100C_1v20
     - 52
     - 79 in 11.5
     - 716
     - 121.1
     - 0.48
     - 0.15
     - -1.13%
     - +0.34%
   * - tt_150C_1v80
     - 43
     - 84 in 15.7
     - 775
     - 164.8
     - 0.49
     - 0.15
     - -0.32%
     - +0.60%
   * - tt_025C_1v20_vpb1v50
     - 37
     - 53 in 16.4
     - 568
     - 144.4
     - 0.49
     - 0.11
     - -1.04%
     - -1.11%

The cell seconds are ngspice's for the six cells of the corner. The worst
simulator share is clkdlybuf4s25_1's at every corner, at its 10 ps and 152 fF
grid corner, or at 1500 ps and 152 fF at ss_100C_1v20. The path errors are
OpenSTA's against ngspice's for the chain of Timing along paths, and the
worse edge lies within 1.80% at every corner against the bound of 10%.

The ring case held at every corner, and the drive check's worst pin and edge
lay between 0.73% (tt_025C_0v90) and 1.76% (tt_150C_1v80) against its bound
of 5%.

.. list-table:: CI16, ring against its opened ring
   :header-rows: 1

   * - corner
     - OpenSTA from a rising start (ps)
     - error
     - OpenSTA from a falling start (ps)
     - error
   * - tt_025C_1v80
     - 433.62
     - +0.59%
     - 435.60
     - +0.43%
   * - tt_025C_1v50
     - 627.00
     - +0.64%
     - 633.04
     - +0.45%
   * - tt_025C_1v20
     - 1296.75
     - +0.94%
     - 1314.21
     - +0.76%
   * - tt_025C_0v90
     - 9666.78
     - +0.00%
     - 9711.15
     - -0.36%
   * - ss_100C_1v20
     - 1583.92
     - +1.44%
     - 1589.42
     - +1.16%
   * - tt_150C_1v80
     - 447.52
     - +0.15%
     - 441.13
     - +0.00%
   * - tt_025C_1v20_vpb1v50
     - 1415.03
     - -0.18%
     - 1442.05
     - -0.40%

Near threshold
~~~~~~~~~~~~~~

At tt_025C_0v90 the six cells took 732 transients and 214.9 s in ngspice,
against 1002 transients and 219.2 s at tt_025C_1v80. A transient there costs
0.29 s on average against 0.22 s, because its edges and settling windows are
longer, and the allowed error grows with the delay, so its grids hold fewer
points. Every point settled within its window and extensions, and the
references at a tenth of the step stayed within 0.11 of the allowed error.
The committed sample samples/clkinv_2_tt_025C_0v90.lib was rebuilt in CI16
and agreed with its build.

The VPB fault
~~~~~~~~~~~~~

The fault vpb_tied_to_vdd ties VPB to the swept supply in the kit layer's
supply set. F1 built clkinv_2 at tt_025C_1v20_vpb1v50 with the patched binary
of commit dbddad1 on the committed index, and compared its tables with the
correct library of the same commit. The rise delay moved by -10.0% to -19.2%
(median -14.2%) over the grid and the rise transition by -4.0% to -19.8%,
while the fall delay moved by -0.1% to +3.4%. The design review's estimate of
18% lies inside that range. In CI16 the faults check caught it through arcs,
with the rise delay of clkinv_2 at 363.3 ps and 3.44 fF 11.1% below ngspice
against an allowed 5%.

Trial at seven corners
----------------------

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

Corner ranges
-------------

Each corner's library has its own max_transition, slew and load axes and
per-pin max_capacitance, and CI24 found every library closed: no output
transition inside max_transition and the pin's max_capacitance passes
max_transition. All 42 indices were refined again from the kit's index on
these ranges in RR1, tt_025C_1v80 too, because every index file now
carries its corner's range. RR1 took 16 min 56 s with five jobs and 52
core minutes, waveforms included. No arc or cell was left out.

max_transition is the kit's 1.5 ns scaled by the delay of the clkinv_2 stage
of the driver waveform, with no capacitor, against that at tt_025C_1v80, and
rounded up to two significant digits. At tt_025C_0v90 the stage is 22 times
slower, so the slew axis there runs to 34 ns.

.. Generated by doc/range_table.py from the committed indices and the libraries of CI24.

.. list-table:: Each corner's max_transition
   :header-rows: 1

   * - corner
     - clkinv_2 stage delay (ps)
     - against tt_025C_1v80
     - max_transition (ns)
   * - tt_025C_1v80
     - 39.3
     - 1.000
     - 1.5
   * - tt_025C_1v50
     - 56.9
     - 1.448
     - 2.2
   * - tt_025C_1v20
     - 117.5
     - 2.991
     - 4.5
   * - tt_025C_0v90
     - 881.5
     - 22.438
     - 34
   * - ss_100C_1v20
     - 142.1
     - 3.618
     - 5.5
   * - tt_150C_1v80
     - 40.3
     - 1.027
     - 1.6
   * - tt_025C_1v20_vpb1v50
     - 130.0
     - 3.310
     - 5

.. list-table:: Each arc's last load and each output's max_capacitance in CI24
   :header-rows: 1

   * - corner
     - cell
     - last load of the arcs (pF)
     - max_capacitance (pF)
   * - tt_025C_1v80
     - clkinv_2
     - 0.3955
     - 0.3783
   * - tt_025C_1v80
     - clkinv_8
     - 1.382
     - 1.382
   * - tt_025C_1v80
     - clkbuf_4
     - 0.5173
     - 0.5173
   * - tt_025C_1v80
     - clkdlybuf4s25_1
     - 0.152
     - 0.1413
   * - tt_025C_1v80
     - inv_6
     - 0.7828
     - 0.7603
   * - tt_025C_1v80
     - nand2_4
     - 0.5301
     - 0.5014
   * - tt_025C_1v50
     - clkinv_2
     - 0.39
     - 0.3828
   * - tt_025C_1v50
     - clkinv_8
     - 1.382
     - 1.382
   * - tt_025C_1v50
     - clkbuf_4
     - 0.5173
     - 0.5173
   * - tt_025C_1v50
     - clkdlybuf4s25_1
     - 0.14
     - 0.14
   * - tt_025C_1v50
     - inv_6
     - 0.77
     - 0.7657
   * - tt_025C_1v50
     - nand2_4
     - 0.51
     - 0.5057
   * - tt_025C_1v20
     - clkinv_2
     - 0.35
     - 0.35
   * - tt_025C_1v20
     - clkinv_8
     - 1.382
     - 1.382
   * - tt_025C_1v20
     - clkbuf_4
     - 0.5
     - 0.4987
   * - tt_025C_1v20
     - clkdlybuf4s25_1
     - 0.13
     - 0.1243
   * - tt_025C_1v20
     - inv_6
     - 0.7
     - 0.7
   * - tt_025C_1v20
     - nand2_4
     - 0.47
     - 0.4647
   * - tt_025C_0v90
     - clkinv_2
     - 0.28
     - 0.28
   * - tt_025C_0v90
     - clkinv_8
     - 1.1
     - 1.1
   * - tt_025C_0v90
     - clkbuf_4
     - 0.38
     - 0.3796
   * - tt_025C_0v90
     - clkdlybuf4s25_1
     - 0.095
     - 0.09437
   * - tt_025C_0v90
     - inv_6
     - 0.55
     - 0.55
   * - tt_025C_0v90
     - nand2_4
     - 0.37
     - 0.37
   * - ss_100C_1v20
     - clkinv_2
     - 0.3955
     - 0.3955
   * - ss_100C_1v20
     - clkinv_8
     - 1.382
     - 1.382
   * - ss_100C_1v20
     - clkbuf_4
     - 0.5173
     - 0.5173
   * - ss_100C_1v20
     - clkdlybuf4s25_1
     - 0.152
     - 0.152
   * - ss_100C_1v20
     - inv_6
     - 0.7828
     - 0.7828
   * - ss_100C_1v20
     - nand2_4
     - 0.5301
     - 0.5301
   * - tt_150C_1v80
     - clkinv_2
     - 0.34
     - 0.335
   * - tt_150C_1v80
     - clkinv_8
     - 1.382
     - 1.341
   * - tt_150C_1v80
     - clkbuf_4
     - 0.5173
     - 0.5173
   * - tt_150C_1v80
     - clkdlybuf4s25_1
     - 0.152
     - 0.152
   * - tt_150C_1v80
     - inv_6
     - 0.7828
     - 0.7828
   * - tt_150C_1v80
     - nand2_4
     - 0.5301
     - 0.5301
   * - tt_025C_1v20_vpb1v50
     - clkinv_2
     - 0.31
     - 0.31
   * - tt_025C_1v20_vpb1v50
     - clkinv_8
     - 1.3
     - 1.258
   * - tt_025C_1v20_vpb1v50
     - clkbuf_4
     - 0.45
     - 0.4437
   * - tt_025C_1v20_vpb1v50
     - clkdlybuf4s25_1
     - 0.12
     - 0.1106
   * - tt_025C_1v20_vpb1v50
     - inv_6
     - 0.62
     - 0.62
   * - tt_025C_1v20_vpb1v50
     - nand2_4
     - 0.41, 0.42
     - 0.41

Each arc's load axis ends where its output transition, with the input at
max_transition, first reaches max_transition, rounded up to two significant
digits and never past the kit's last load. At ss_100C_1v20 no arc reaches it
within the kit's loads, so those axes keep the kit's ends. nand2_4 at
tt_025C_1v20_vpb1v50 has two ends, 0.41 pF for A and 0.42 pF for B.

At tt_025C_1v80 the axes stay the kit's, but four outputs close below the
kit's max_capacitance, because jetrim's tables are a little slower than the
kit's where the kit's meet 1.5 ns. clkinv_2's max_capacitance is 0.3783 pF
against the kit's 0.3955 pF, clkdlybuf4s25_1's 0.1413 pF against 0.152 pF,
inv_6's 0.7603 pF against 0.7828 pF and nand2_4's 0.5014 pF against
0.5301 pF. The reference check gave a kit median of 4.38% there, against
4.43% in CI16 on the earlier indices.

With the ranges, every waveform has rows a twentieth of a decade apart
between its index slews, 104 rows per edge at ss_100C_1v20 for example. The
worst centre of the 42 pairs was 0.58 of the allowed error (clkinv_2 at
tt_025C_0v90) and the worst simulator share 0.197 (clkdlybuf4s25_1 at
tt_025C_0v90). signoff's arcs check passed 392 of 392 items, and its largest
comparison was 0.53 of the allowed error, the fall delay of clkinv_2 at
tt_025C_1v20 between grid points (387.7 ps in the table against 398.2 ps in
ngspice at a slew of 860 ps and a load of 2.1 fF).

Paths of other shapes
---------------------

The paths bench times three paths behind its clkinv_2 driver stage, each in
ngspice and in OpenSTA with the corner's library. The chain runs six cells,
each into one cell, into 20 fF. The fanout path is a clkbuf_4 driving four
clkinv_2, of which one is timed and three are side loads, each clkinv_2 into
5 fF. The small-into-large path is a clkinv_2 driving a clkinv_8 into 5 fF.
Every whole path lay within the 10% gate at every corner in CI24. The worst
was the small-into-large path's falling edge at tt_025C_0v90, at -5.71%.

.. Generated by doc/paths_table.py from the paths bench's logs of CI24.

.. list-table:: CI24, whole paths, OpenSTA against ngspice, rising / falling edge at the driver output (%)
   :header-rows: 1

   * - corner
     - chain
     - fanout
     - small_large
   * - tt_025C_1v80
     - -0.65 / +0.79
     - +0.93 / -0.44
     - -4.43 / +0.13
   * - tt_025C_1v50
     - -1.07 / +0.25
     - +0.25 / -0.73
     - -5.35 / -1.66
   * - tt_025C_1v20
     - -0.89 / -0.74
     - +0.47 / -1.08
     - -5.08 / -3.33
   * - tt_025C_0v90
     - -0.88 / -2.00
     - -0.80 / -0.04
     - -3.84 / -5.71
   * - ss_100C_1v20
     - -1.12 / +0.29
     - +0.29 / -0.94
     - -5.71 / -1.04
   * - tt_150C_1v80
     - -0.42 / +0.53
     - +0.43 / -0.49
     - -2.26 / -0.36
   * - tt_025C_1v20_vpb1v50
     - -1.08 / -1.12
     - -0.01 / -0.87
     - -5.69 / -3.83

.. list-table:: CI24, stages of the fanout and small-into-large paths (%)
   :header-rows: 1

   * - corner
     - path
     - stage
     - delay error, rising / falling
     - output slew error, rising / falling
   * - tt_025C_1v80
     - fanout
     - 1 clkbuf_4
     - +0.53 / +0.91
     - +1.95 / -12.41
   * - tt_025C_1v80
     - fanout
     - 2 clkinv_2
     - +2.00 / -4.37
     - +2.29 / -1.50
   * - tt_025C_1v80
     - small_large
     - 1 clkinv_2
     - +1.83 / +3.14
     - -24.61 / -14.96
   * - tt_025C_1v80
     - small_large
     - 2 clkinv_8
     - -13.53 / -5.63
     - -19.10 / -8.11
   * - tt_025C_1v50
     - fanout
     - 1 clkbuf_4
     - -1.00 / +0.03
     - +3.59 / -9.11
   * - tt_025C_1v50
     - fanout
     - 2 clkinv_2
     - +3.35 / -2.80
     - +0.64 / -1.57
   * - tt_025C_1v50
     - small_large
     - 1 clkinv_2
     - +1.37 / +0.77
     - -15.62 / -14.38
   * - tt_025C_1v50
     - small_large
     - 2 clkinv_8
     - -13.29 / -5.67
     - -20.74 / -11.50
   * - tt_025C_1v20
     - fanout
     - 1 clkbuf_4
     - -0.95 / -1.35
     - +5.50 / -4.28
   * - tt_025C_1v20
     - fanout
     - 2 clkinv_2
     - +3.52 / -0.33
     - -4.70 / -3.17
   * - tt_025C_1v20
     - small_large
     - 1 clkinv_2
     - +2.02 / -1.49
     - -4.71 / -8.61
   * - tt_025C_1v20
     - small_large
     - 2 clkinv_8
     - -12.12 / -5.84
     - -22.78 / -20.71
   * - tt_025C_0v90
     - fanout
     - 1 clkbuf_4
     - -0.83 / -1.55
     - +4.97 / +0.63
   * - tt_025C_0v90
     - fanout
     - 2 clkinv_2
     - -0.76 / +4.21
     - -18.41 / -6.27
   * - tt_025C_0v90
     - small_large
     - 1 clkinv_2
     - +4.23 / -2.78
     - +1.38 / -2.95
   * - tt_025C_0v90
     - small_large
     - 2 clkinv_8
     - -12.16 / -8.64
     - -22.44 / -37.87
   * - ss_100C_1v20
     - fanout
     - 1 clkbuf_4
     - -1.48 / -0.48
     - +6.00 / -5.95
   * - ss_100C_1v20
     - fanout
     - 2 clkinv_2
     - +4.20 / -2.16
     - -3.23 / -2.88
   * - ss_100C_1v20
     - small_large
     - 1 clkinv_2
     - +1.04 / +0.08
     - -10.37 / -0.39
   * - ss_100C_1v20
     - small_large
     - 2 clkinv_8
     - -13.03 / -2.51
     - -24.16 / -14.89
   * - tt_150C_1v80
     - fanout
     - 1 clkbuf_4
     - +0.74 / +0.87
     - -3.10 / -13.83
   * - tt_150C_1v80
     - fanout
     - 2 clkinv_2
     - -0.38 / -4.99
     - +1.05 / -3.00
   * - tt_150C_1v80
     - small_large
     - 1 clkinv_2
     - +1.39 / +2.45
     - -31.06 / -16.61
   * - tt_150C_1v80
     - small_large
     - 2 clkinv_8
     - -10.43 / -5.22
     - -17.52 / -8.24
   * - tt_025C_1v20_vpb1v50
     - fanout
     - 1 clkbuf_4
     - -0.86 / -1.55
     - +5.29 / -3.53
   * - tt_025C_1v20_vpb1v50
     - fanout
     - 2 clkinv_2
     - +1.83 / +0.91
     - -5.87 / -4.09
   * - tt_025C_1v20_vpb1v50
     - small_large
     - 1 clkinv_2
     - +2.07 / -1.91
     - -3.95 / -14.32
   * - tt_025C_1v20_vpb1v50
     - small_large
     - 2 clkinv_8
     - -12.84 / -6.51
     - -23.49 / -24.19

The stages carry larger errors than the paths, because one capacitance per
edge cannot carry a receiver's Miller charge. A receiver whose output
switches during its input edge pulls the edge's second half back through its
gate-drain capacitance, and the tables, made with a single capacitor on the
output, do not see that. The clkinv_8 of the small-into-large path is timed
10 to 14% fast on its rising output at every corner, and the clkinv_2 that
drives it has an output slew up to 25% short at 1.8 V. Over the three paths,
57 of the 140 node slews were more than 10% short in OpenSTA, 23 of the 56
on the two new paths, and the worst was -37.9%, the clkinv_8's falling
output at tt_025C_0v90. The stage errors and slew errors are reported and
not gated. CCS receiver models, which give each pin a capacitance before and
after its threshold, are the fix and stand in signoff/pending.

Device fits
-----------

KN5 fitted the five 1.8 V devices at the seven corners with ``make fit``, and
KN6 ran the fit bench at every corner through signoff on those fits. Each fit
is one ngspice session of five DC sweeps, and the 35 fits took 36.9 s on two
cores. The user guide "Alpha-power device model" gives the model and the
method. You can read the
figures of a run from build/fit/CORNER/DEVICE.csv and from the fit bench's
logs in build/signoff/benches/spec/fit/CORNER/command.log, and
doc/fit_table.py turns both into the tables below.

Constants and errors
~~~~~~~~~~~~~~~~~~~~

The saturation column is the gated figure, the worst over the held-out and
the fitted points: the transfer points in the window, the output points in
saturation at every gate step and every point of the knee sweeps. The triode
and reverse columns are the held-out errors, reported and not gated. K_s is
in uA per V to the power alpha. A device left out at a corner keeps its
errors and writes no constants.

.. Generated by doc/fit_table.py from the fit files of KN5.

.. list-table::
   :header-rows: 1

   * - device
     - corner
     - V_T (V)
     - alpha
     - K_s (uA/V^alpha)
     - V_D0 (V)
     - lambda_0 (1/V)
     - g
     - n
     - saturation
     - triode
     - reverse
   * - nfet_01v8
     - tt_025C_1v80
     - 0.8494
     - 1.190
     - 164.14
     - 0.419
     - 0.153
     - 0.688
     - 2.500
     - 1.51%
     - 26.07%
     - 35.82%
   * - nfet_01v8
     - tt_025C_1v50
     - 0.8374
     - 1.232
     - 162.31
     - 0.334
     - 0.219
     - 0.653
     - 2.485
     - 1.15%
     - 29.31%
     - 42.57%
   * - nfet_01v8
     - tt_025C_1v20
     - 0.8044
     - 1.371
     - 163.96
     - 0.241
     - 0.359
     - 0.656
     - 2.329
     - 1.23%
     - 34.48%
     - 46.31%
   * - nfet_01v8
     - tt_025C_0v90
     - 0.7396
     - 1.856
     - 213.36
     - 0.129
     - 0.911
     - 0.707
     - 2.500
     - 2.37%
     - 44.35%
     - 32.93%
   * - nfet_01v8
     - ss_100C_1v20
     - 0.8058
     - 1.430
     - 115.62
     - 0.256
     - 0.362
     - 0.636
     - 2.124
     - 1.17%
     - 31.44%
     - 36.67%
   * - nfet_01v8
     - tt_150C_1v80
     - 0.7971
     - 1.122
     - 133.53
     - 0.484
     - 0.156
     - 0.562
     - 2.176
     - 1.18%
     - 27.17%
     - 17.08%
   * - nfet_01v8
     - tt_025C_1v20_vpb1v50
     - 0.8044
     - 1.371
     - 163.96
     - 0.241
     - 0.359
     - 0.656
     - 2.329
     - 1.23%
     - 34.48%
     - 46.31%
   * - pfet_01v8_hvt
     - tt_025C_1v80
     - 0.9130
     - 1.583
     - 126.08
     - 0.529
     - 0.238
     - 0.653
     - 2.500
     - 3.65%
     - 22.81%
     - 28.38%
   * - pfet_01v8_hvt
     - tt_025C_1v50
     - 0.8674
     - 1.813
     - 125.86
     - 0.385
     - 0.330
     - 0.715
     - 2.500
     - 2.78%
     - 24.27%
     - 38.87%
   * - pfet_01v8_hvt
     - tt_025C_1v20
     - 0.8074
     - 2.227
     - 138.38
     - 0.232
     - 0.518
     - 0.868
     - 2.500
     - 3.39%
     - 27.22%
     - 46.84%
   * - pfet_01v8_hvt
     - tt_025C_0v90
     - 0.9292
     - 1.205
     - 65.22
     - 0.095
     - 1.478
     - 0.263
     - 2.500
     - 2.72%
     - 38.92%
     - 35.79%
   * - pfet_01v8_hvt
     - ss_100C_1v20
     - 0.7161
     - 2.257
     - 102.40
     - 0.275
     - 0.327
     - 0.762
     - 2.500
     - 3.63%
     - 27.16%
     - 33.68%
   * - pfet_01v8_hvt
     - tt_150C_1v80
     - 0.6739
     - 1.624
     - 103.09
     - 0.646
     - 0.206
     - 0.611
     - 2.500
     - 3.15%
     - 26.32%
     - 14.65%
   * - pfet_01v8_hvt
     - tt_025C_1v20_vpb1v50
     - 0.8565
     - 2.297
     - 153.56
     - 0.209
     - 0.612
     - 0.900
     - 2.500
     - 3.43%
     - 28.68%
     - 53.58%
   * - pfet_01v8
     - tt_025C_1v80
     - 0.7933
     - 1.657
     - 142.02
     - 0.616
     - 0.236
     - 1.063
     - 2.500
     - 3.54%
     - 20.76%
     - 17.33%
   * - pfet_01v8
     - tt_025C_1v50
     - not written
     - 
     - 
     - 
     - 
     - 
     - 
     - 5.07%
     - 19.22%
     - 25.63%
   * - pfet_01v8
     - tt_025C_1v20
     - not written
     - 
     - 
     - 
     - 
     - 
     - 
     - 9.87%
     - 17.59%
     - 29.89%
   * - pfet_01v8
     - tt_025C_0v90
     - not written
     - 
     - 
     - 
     - 
     - 
     - 
     - 15.20%
     - 23.00%
     - 13.00%
   * - pfet_01v8
     - ss_100C_1v20
     - 0.5753
     - 2.084
     - 102.17
     - 0.373
     - 0.404
     - 0.987
     - 2.500
     - 2.33%
     - 24.15%
     - 23.02%
   * - pfet_01v8
     - tt_150C_1v80
     - 0.4929
     - 1.763
     - 107.96
     - 0.767
     - 0.189
     - 0.993
     - 2.500
     - 1.96%
     - 22.38%
     - 12.20%
   * - pfet_01v8
     - tt_025C_1v20_vpb1v50
     - not written
     - 
     - 
     - 
     - 
     - 
     - 
     - 12.18%
     - 20.76%
     - 38.10%
   * - nfet_01v8_lvt
     - tt_025C_1v80
     - 0.7488
     - 1.138
     - 447.56
     - 0.449
     - 0.117
     - 0.748
     - 2.208
     - 1.49%
     - 35.82%
     - 42.66%
   * - nfet_01v8_lvt
     - tt_025C_1v50
     - 0.7330
     - 1.187
     - 441.75
     - 0.381
     - 0.168
     - 0.729
     - 2.006
     - 1.53%
     - 36.75%
     - 47.99%
   * - nfet_01v8_lvt
     - tt_025C_1v20
     - 0.7187
     - 1.242
     - 438.89
     - 0.302
     - 0.278
     - 0.677
     - 1.907
     - 1.67%
     - 38.55%
     - 51.85%
   * - nfet_01v8_lvt
     - tt_025C_0v90
     - 0.7015
     - 1.337
     - 451.34
     - 0.199
     - 0.623
     - 0.560
     - 1.930
     - 1.88%
     - 36.50%
     - 53.28%
   * - nfet_01v8_lvt
     - ss_100C_1v20
     - 0.7507
     - 1.191
     - 345.94
     - 0.336
     - 0.272
     - 0.551
     - 1.843
     - 1.87%
     - 35.52%
     - 40.32%
   * - nfet_01v8_lvt
     - tt_150C_1v80
     - 0.7074
     - 1.105
     - 359.75
     - 0.537
     - 0.125
     - 0.667
     - 1.820
     - 1.53%
     - 38.65%
     - 22.45%
   * - nfet_01v8_lvt
     - tt_025C_1v20_vpb1v50
     - 0.7187
     - 1.242
     - 438.89
     - 0.302
     - 0.278
     - 0.677
     - 1.907
     - 1.67%
     - 38.55%
     - 51.85%
   * - pfet_01v8_lvt
     - tt_025C_1v80
     - 0.3870
     - 1.831
     - 76.83
     - 0.804
     - 0.148
     - 0.717
     - 2.500
     - 3.04%
     - 33.91%
     - 27.31%
   * - pfet_01v8_lvt
     - tt_025C_1v50
     - 0.2922
     - 2.156
     - 64.60
     - 0.681
     - 0.180
     - 0.857
     - 2.500
     - 1.89%
     - 34.64%
     - 36.43%
   * - pfet_01v8_lvt
     - tt_025C_1v20
     - 0.2421
     - 2.400
     - 60.29
     - 0.552
     - 0.218
     - 1.073
     - 2.500
     - 1.76%
     - 33.26%
     - 44.06%
   * - pfet_01v8_lvt
     - tt_025C_0v90
     - 0.2361
     - 2.470
     - 62.65
     - 0.403
     - 0.304
     - 1.223
     - 2.500
     - 2.97%
     - 31.90%
     - 47.02%
   * - pfet_01v8_lvt
     - ss_100C_1v20
     - 0.2183
     - 2.313
     - 47.70
     - 0.571
     - 0.201
     - 1.041
     - 2.500
     - 2.03%
     - 33.82%
     - 28.88%
   * - pfet_01v8_lvt
     - tt_150C_1v80
     - 0.1085
     - 2.013
     - 50.08
     - 0.954
     - 0.138
     - 0.686
     - 2.500
     - 2.35%
     - 33.87%
     - 12.55%
   * - pfet_01v8_lvt
     - tt_025C_1v20_vpb1v50
     - 0.3184
     - 2.324
     - 67.47
     - 0.526
     - 0.238
     - 1.046
     - 2.500
     - 1.94%
     - 34.45%
     - 54.51%

31 of the 35 pairs are written. Every device is within 5% at tt_025C_1v80,
ss_100C_1v20 and tt_150C_1v80, and every device but pfet_01v8 at
tt_025C_1v50. The worst written pair is pfet_01v8_hvt at tt_025C_1v80 at
3.65%. pfet_01v8 is left out at four corners and stands in signoff/pending
with its errors:

.. list-table::
   :header-rows: 1

   * - device
     - corner
     - why it is left out
   * - pfet_01v8
     - tt_025C_1v50
     - the worst saturation point misses by 5.07%, the fitted knee point of
       the lowest output level, while the worst held-out point is 4.95% off
   * - pfet_01v8
     - tt_025C_1v20
     - alpha of 2.57 lies outside 0.8 to 2.5, and the worst saturation point
       misses by 9.87%
   * - pfet_01v8
     - tt_025C_0v90
     - alpha of 3.28 lies outside 0.8 to 2.5, and the worst saturation point
       misses by 15.20%
   * - pfet_01v8
     - tt_025C_1v20_vpb1v50
     - alpha of 2.61 lies outside 0.8 to 2.5, and the worst saturation point
       misses by 12.18%

The design review expected pfet_01v8 to miss at 1.2 V (16%) and 0.9 V (25%)
and pfet_01v8_hvt at 0.9 V (5.9%). pfet_01v8 misses by less here.
pfet_01v8_hvt passes at tt_025C_0v90 with 2.72%, with its V_T of 0.929 V
above the supply, so the smooth overdrive carries its whole window. Each
miss has its worst point at the data's knee on the lowest output level,
where the swept current rounds off and the model's triode and saturation
lines meet at a corner. At tt_025C_1v50 that level's current rises from the
knee to V_DD and bends upward, which the model's straight line in V_DS
cannot follow. It is 5.07% low at the knee, 4.41% high at V_DS 0.69 V and
4.95% low at V_DD. ``make plots`` draws each of them.

The slope factor n ends on its upper bound of 2.5 in 19 of the 31 written
pairs. No rule of the method puts a fit with n on a bound outside the model,
and the saturation points of those pairs pass. The grading exponent g lies
between 0.22 and 0.66 of alpha in every written pair, and V_D0 between 0.11
and 0.53 of V_DD, so neither reaches a bound.

Hand check
~~~~~~~~~~

ctest ``FitHandCheck.*`` works out each written device's current at the
window's lower edge and V_DS = V_DD from the constants in
build/fit/tt_025C_1v80/DEVICE.csv, with its own formula, and compares it with
the swept current there. On the fits of KN5 it gave:

.. list-table::
   :header-rows: 1

   * - device
     - V_GS at the edge (V)
     - by hand (uA)
     - swept (uA)
     - difference
   * - nfet_01v8
     - 0.91
     - 20.06
     - 19.85
     - +1.05%
   * - pfet_01v8_hvt
     - 1.05
     - 13.58
     - 13.60
     - -0.16%
   * - pfet_01v8
     - 0.88
     - 18.01
     - 18.58
     - -3.03%
   * - nfet_01v8_lvt
     - 0.81
     - 58.52
     - 58.08
     - +0.75%
   * - pfet_01v8_lvt
     - 0.71
     - 16.33
     - 16.59
     - -1.54%

The test's bound is 10%, so a factor of two or a swapped sense fails it. K_t
matched K_s V_ov(V_DD)^(alpha/2) / V_D0 to 1e-6 in each.

Fit bench
~~~~~~~~~

The fit bench sweeps each written device again under the model header that
signoff supplies and judges the constants read back from the CSV file. In
KN6 every figure equalled the fit's own to the printed digits, and the spec
rows gave these worst figures over their corners:

.. list-table::
   :header-rows: 1

   * - row
     - worst figure
     - bound
   * - fit_nfet_01v8
     - 2.37% (tt_025C_0v90)
     - 5%
   * - fit_pfet_01v8_hvt
     - 3.65% (tt_025C_1v80)
     - 5%
   * - fit_pfet_01v8
     - 3.54% (tt_025C_1v80)
     - 5%
   * - fit_nfet_01v8_lvt
     - 1.88% (tt_025C_0v90)
     - 5%
   * - fit_pfet_01v8_lvt
     - 3.04% (tt_025C_1v80)
     - 5%
   * - playback_hd
     - 0.47 (tt_025C_1v80)
     - 1
   * - playback_svt
     - 0.76 (tt_150C_1v80)
     - 1
   * - playback_lvt
     - 0.92 (tt_150C_1v80)
     - 1

Playback
~~~~~~~~

Every flavour whose two devices are written passed at every corner. The
worst point of each flavour and corner, as a share of the larger of 5% and
2 ps, was:

.. Generated by doc/fit_table.py from the fit bench's logs of KN6.

.. list-table::
   :header-rows: 1

   * - flavour
     - corner
     - worst ratio
     - edge
     - slew (ps)
     - load (fF)
     - playback (ps)
     - transistor (ps)
   * - hd
     - tt_025C_1v80
     - 0.471
     - fall
     - 47.12
     - 2.773
     - 38.24
     - 37.3
   * - hd
     - tt_025C_1v50
     - 0.353
     - fall
     - 65.31
     - 2.784
     - 55.61
     - 54.64
   * - hd
     - tt_025C_1v20
     - 0.251
     - rise
     - 32.6
     - 44.59
     - 445.8
     - 440.3
   * - hd
     - tt_025C_0v90
     - 0.169
     - fall
     - 4007
     - 2.774
     - 2481
     - 2502
   * - hd
     - ss_100C_1v20
     - 0.213
     - fall
     - 158.9
     - 2.938
     - 152.2
     - 150.6
   * - hd
     - tt_150C_1v80
     - 0.425
     - rise
     - 12.62
     - 45.73
     - 112.2
     - 114.7
   * - hd
     - tt_025C_1v20_vpb1v50
     - 0.229
     - rise
     - 36.2
     - 42.82
     - 529.1
     - 523.1
   * - svt
     - tt_025C_1v80
     - 0.474
     - rise
     - 8.263
     - 91.79
     - 95.18
     - 97.5
   * - svt
     - tt_025C_1v50
     - not played back
     - 
     - 
     - 
     - 
     - 
   * - svt
     - tt_025C_1v20
     - not played back
     - 
     - 
     - 
     - 
     - 
   * - svt
     - tt_025C_0v90
     - not played back
     - 
     - 
     - 
     - 
     - 
   * - svt
     - ss_100C_1v20
     - 0.148
     - fall
     - 98.55
     - 6.477
     - 94.19
     - 93.5
   * - svt
     - tt_150C_1v80
     - 0.764
     - rise
     - 8.84
     - 95.45
     - 86.67
     - 90.11
   * - svt
     - tt_025C_1v20_vpb1v50
     - not played back
     - 
     - 
     - 
     - 
     - 
   * - lvt
     - tt_025C_1v80
     - 0.838
     - fall
     - 142.7
     - 2.089
     - 30.54
     - 32.22
   * - lvt
     - tt_025C_1v50
     - 0.677
     - fall
     - 174.1
     - 2.096
     - 51.07
     - 52.86
   * - lvt
     - tt_025C_1v20
     - 0.735
     - rise
     - 15.37
     - 2.096
     - 36.93
     - 38.4
   * - lvt
     - tt_025C_0v90
     - 0.516
     - fall
     - 117.2
     - 2.069
     - 112.2
     - 109.3
   * - lvt
     - ss_100C_1v20
     - 0.820
     - rise
     - 20.89
     - 2.261
     - 47.21
     - 49.23
   * - lvt
     - tt_150C_1v80
     - 0.924
     - rise
     - 10.87
     - 35.75
     - 124.3
     - 130.4
   * - lvt
     - tt_025C_1v20_vpb1v50
     - 0.763
     - rise
     - 14.98
     - 1.976
     - 37.28
     - 38.81

The capacitances of each edge, measured on the transistor inverter as the user
guide describes, were:

.. Generated by doc/fit_table.py from the fit bench's logs of KN6.

.. list-table::
   :header-rows: 1

   * - flavour
     - corner
     - fall C_M (fF)
     - fall C_DBn (fF)
     - fall C_DBp (fF)
     - fall injection (fF)
     - rise C_M (fF)
     - rise C_DBn (fF)
     - rise C_DBp (fF)
     - rise injection (fF)
   * - hd
     - tt_025C_1v80
     - 0.6772
     - 0.4519
     - 1.451
     - 1.876
     - 0.6756
     - 0.5354
     - 1.202
     - 1.536
   * - hd
     - tt_025C_1v50
     - 0.6774
     - 0.4654
     - 1.477
     - 1.708
     - 0.6696
     - 0.5445
     - 1.251
     - 1.418
   * - hd
     - tt_025C_1v20
     - 0.6774
     - 0.4821
     - 1.506
     - 1.467
     - 0.6636
     - 0.5548
     - 1.308
     - 1.249
   * - hd
     - tt_025C_0v90
     - 0.677
     - 0.5036
     - 1.538
     - 1.132
     - 0.6637
     - 0.5663
     - 1.373
     - 1.014
   * - hd
     - ss_100C_1v20
     - 0.6648
     - 0.5233
     - 1.606
     - 1.555
     - 0.6668
     - 0.6091
     - 1.375
     - 1.28
   * - hd
     - tt_150C_1v80
     - 0.682
     - 0.455
     - 1.484
     - 2.11
     - 0.6831
     - 0.5437
     - 1.21
     - 1.677
   * - hd
     - tt_025C_1v20_vpb1v50
     - 0.6772
     - 0.4821
     - 1.389
     - 1.387
     - 0.6621
     - 0.5548
     - 1.241
     - 1.203
   * - svt
     - tt_025C_1v80
     - 1.153
     - 1.247
     - 2.931
     - 4.051
     - 0.8291
     - 1.635
     - 2.345
     - 3.641
   * - svt
     - ss_100C_1v20
     - 1.112
     - 1.62
     - 3.375
     - 3.509
     - 0.8603
     - 2.025
     - 2.809
     - 3.045
   * - svt
     - tt_150C_1v80
     - 1.122
     - 1.267
     - 3.068
     - 4.58
     - 0.8664
     - 1.689
     - 2.371
     - 3.924
   * - lvt
     - tt_025C_1v80
     - 0.274
     - 0.3455
     - 0.9754
     - 2.611
     - 0.3501
     - 0.4406
     - 0.7401
     - 1.778
   * - lvt
     - tt_025C_1v50
     - 0.2739
     - 0.3623
     - 0.9994
     - 2.447
     - 0.3373
     - 0.4524
     - 0.7811
     - 1.668
   * - lvt
     - tt_025C_1v20
     - 0.2738
     - 0.3826
     - 1.026
     - 2.21
     - 0.323
     - 0.4657
     - 0.8307
     - 1.509
   * - lvt
     - tt_025C_0v90
     - 0.2738
     - 0.4081
     - 1.055
     - 1.834
     - 0.3092
     - 0.4807
     - 0.8905
     - 1.263
   * - lvt
     - ss_100C_1v20
     - 0.2739
     - 0.4439
     - 1.123
     - 2.245
     - 0.3129
     - 0.5497
     - 0.9039
     - 1.529
   * - lvt
     - tt_150C_1v80
     - 0.3114
     - 0.3529
     - 1.023
     - 2.938
     - 0.4145
     - 0.4599
     - 0.766
     - 1.969
   * - lvt
     - tt_025C_1v20_vpb1v50
     - 0.2725
     - 0.3826
     - 0.9192
     - 2.053
     - 0.3166
     - 0.4657
     - 0.7694
     - 1.424

The rising output of the lvt inverter carries the largest ratio (0.92 at
tt_150C_1v80). In PB1, with one set of capacitors averaged over both input
rails, the worst ratios were 1.61 (hd), 1.46 (svt) and 2.31 (lvt) at
tt_025C_1v80, 1.52 (hd) and 2.55 (lvt) at tt_025C_1v20 and 2.62 (lvt) at
tt_025C_0v90, each on the falling output at the fastest slew, the playback
up to 17% fast.

The lvt fault
~~~~~~~~~~~~~

The fault lvt_threshold_for_svt writes the V_T fitted for nfet_01v8_lvt in
place of nfet_01v8's after the fit. In KN6 signoff's faults check built the
patched copy, fitted nfet_01v8 again at every corner and ran the fit bench,
whose row fit_nfet_01v8 then failed at all seven corners:

.. list-table::
   :header-rows: 1

   * - corner
     - fit.nfet_01v8_sat_pct
     - hd playback ratio
     - svt playback ratio
   * - tt_025C_1v80
     - 116.93%
     - 6.01
     - 6.24
   * - tt_025C_1v50
     - 159.16%
     - 6.00
     - not played back
   * - tt_025C_1v20
     - 193.24%
     - 4.91
     - not played back
   * - tt_025C_0v90
     - 111.78%
     - 5.21
     - not played back
   * - ss_100C_1v20
     - 97.56%
     - 3.27
     - 3.27
   * - tt_150C_1v80
     - 90.90%
     - 4.45
     - 4.41
   * - tt_025C_1v20_vpb1v50
     - 193.24%
     - 5.14
     - not played back

The playback rows that hold nfet_01v8 fail with it. The faster playback
inverter made the bench run a delay deck again with a finer step at five
corners. Run F2 tried the fault inside the fit first, and the design review
findings give its figures.


A corner of your own
--------------------

UC2 built the six cells at 1.65 V and 85 C, a corner outside the corner
table, from its name alone, in 111.8 s of wall time on the machine's eight
cores, within the aim of 2 minutes. make measured the driver waveform first,
then ran the six cells at once, each refining the kit's index into
build/index and writing its library in the same run. The corner's
max_transition is 1.8 ns (a clkinv_2 stage of 45.83 ps against 39.29 ps at
tt_025C_1v80).

.. list-table:: UC2, one row per run of make's launcher, each ending at its wall time from the start of make
   :header-rows: 1

   * - run
     - ends at (s)
     - transients
     - ngspice seconds
     - index
   * - waveform
     - 18.2
     - 85
     - 14.0
     - 52 rows per edge
   * - clkinv_2
     - 37.1
     - 471
     - 57.2
     - 10 x 11
   * - clkbuf_4
     - 44.4
     - 269
     - 70.4
     - 8 x 7
   * - inv_6
     - 53.6
     - 471
     - 90.0
     - 10 x 11
   * - clkinv_8
     - 55.2
     - 399
     - 94.8
     - 9 x 10
   * - clkdlybuf4s25_1
     - 68.3
     - 292
     - 99.7
     - 7 x 7
   * - nand2_4
     - 93.5
     - 869
     - 164.9
     - A 10 x 11, B 10 x 9

The ngspice seconds add the seconds of both workers of each arc
(``JOBS=2``). The runs' times count from the start of their own command, and
the rest of the 111.8 s is make, the copy of the project and the merge. No
cell was left out.

UC1 ran the same benchmark earlier on six cores while CI and other work ran
beside it, and took 166 s. There twelve ngspice processes shared six cores,
and nand2_4, whose two arcs refine one after the other, ran alone for its
last 38 s. Refining the arcs of a cell at once would shorten nand2_4 further,
and was not tried.

Budget
------

CI25 ran the whole ``.ci/run`` in 52 min 14 s on two cores, against the
limit of 60 minutes, with the machine's other cores idle, and ``make check``
took 3134 s. It ran 139 unit tests more than CI24, among them
``Make.UserCornerInOneRun`` (49.2 s), which builds clkinv_2 at a corner of the
user's own through make, ``StalledNgspice.stall`` (31.9 s) and
``Build.VersionRecompilesAlone`` (19.8 s).

.. list-table:: CI25 against the plan's budget, minutes on two cores
   :header-rows: 1

   * - stage or fault
     - plan
     - CI25
     - what ran
   * - binary and extraction
     - 3 with the unit tests
     - 4.0
     - the binary through ccache with an empty cache, and six extracted cells
   * - unit tests
     - see above
     - 11.5
     - the unit tests' build and 852 tests, the user corner's make test
       among them
   * - user corner through make
     - not listed
     - 0.8
     - ``Make.UserCornerInOneRun``, within the unit tests
   * - Liberty
     - 12
     - 14.8
     - seven waveforms and 42 cell and corner pairs on committed indices
   * - closure
     - not listed
     - 0.0
     - ``jetrim closure`` on the seven libraries
   * - fit
     - not listed
     - 0.8
     - ``make fit``, five devices at seven corners
   * - cases
     - 2 for the ring bench
     - 2.0
     - the ring case, ``FitHandCheck.*`` and ``RangeRowCase.*``
   * - mapping
     - not listed
     - 0.2
     - ``make map`` at seven corners
   * - signoff checks
     - 2
     - 1.6
     - lock, logic, liberty, arcs, reference and rebuilt of
       signoff/jetrim.toml
   * - fit, paths and pins benches
     - 2 and 1
     - 12.6
     - the spec rows of signoff/benches.toml at seven corners
   * - fault vpb_tied_to_vdd
     - 2 (a quarter of 8)
     - 1.7
     - the patched copy's binary and clkinv_2 at tt_025C_1v20_vpb1v50
   * - fault lvt_threshold_for_svt
     - 2 (a quarter of 8)
     - 4.0
     - the patched copy's binary and ``make fit DEVICES=nfet_01v8``
   * - total
     - 34
     - 52.2
     - the stages of ``make check`` with the Debian packages and the
       second, idle ``make``

The user corner's line lies within the unit tests' line, and the signoff
stage took 1138 s, less than the sum of its checks, since some of them run at
once. Each stage that CI24 also ran took 20 to 35% longer in CI25. FB1 found no
such change in the command itself: paired on one core, ``jetrim lib`` at the
commit of CI25 took 0.97 of the time of the same run at the commit of CI24
(median of four pairs, 0.89 to 1.11). The difference between the two CI runs
is therefore the machine's, which is shared, and the margin to 60 minutes is
about 8 minutes on a slow day. The ring and jitter benches and their two
faults need more than that, so the next feature must first take time out of
the unit stage or the benches. A fault's copy now recompiles two files, its
patched file and the version file, because the copy's tree differs from its
commit.

CI24 ran the whole ``.ci/run`` in 39 min 54 s on two cores, against the
limit of 60 minutes, and ``make check`` took 2394 s. Three helpers built and
tested other work on cores 4 to 7 meanwhile. The faults' copies now compile
through ccache, so the VPB fault took 76 s against 300 s in CI21 and the lvt
fault 189 s against 458 s. The fault copies recompile one file each, the
lvt fault's src/main.cpp taking most of its build.

.. list-table:: CI24 against the plan's budget, minutes on two cores
   :header-rows: 1

   * - stage or fault
     - plan
     - CI24
     - what ran
   * - binary and extraction
     - 3 with the unit tests
     - 3.5
     - the binary through ccache with an empty cache, and six extracted cells
   * - unit tests
     - see above
     - 7.0
     - the unit tests' build and 713 tests
   * - Liberty
     - 12
     - 12.2
     - seven waveforms and 42 cell and corner pairs on committed indices
   * - closure
     - not listed
     - 0.0
     - ``jetrim closure`` on the seven libraries
   * - fit
     - not listed
     - 0.6
     - ``make fit``, five devices at seven corners
   * - cases
     - 2 for the ring bench
     - 1.5
     - the ring case, ``FitHandCheck.*`` and ``RangeRowCase.*``
   * - mapping
     - not listed
     - 0.1
     - ``make map`` at seven corners
   * - signoff checks
     - 2
     - 1.2
     - lock, logic, liberty, arcs, reference and rebuilt of
       signoff/jetrim.toml
   * - fit, paths and pins benches
     - 2 and 1
     - 10.0
     - the spec rows of signoff/benches.toml at seven corners
   * - fault vpb_tied_to_vdd
     - 2 (a quarter of 8)
     - 1.3
     - the patched copy's binary and clkinv_2 at tt_025C_1v20_vpb1v50
   * - fault lvt_threshold_for_svt
     - 2 (a quarter of 8)
     - 3.2
     - the patched copy's binary and ``make fit DEVICES=nfet_01v8``
   * - total
     - 34
     - 39.9
     - the stages of ``make check`` with the Debian packages and the
       second, idle ``make``

The signoff stage took 898 s, less than the sum of its checks, since some of
them run at once. The ring and jitter benches and their two faults have
about 20 minutes left within the limit of 60.

CI21 ran the whole ``.ci/run`` in 51 min 14 s on two cores, against the
limit of 60 minutes. Other builds and tests ran on the machine's other cores
meanwhile, and its Liberty stage took 855 s against 706 s in a run of the
same stage a commit earlier, so the figures are upper bounds.

.. list-table:: CI21 against the plan's budget, minutes on two cores
   :header-rows: 1

   * - stage
     - plan
     - CI21
     - what ran
   * - install, build, unit tests
     - 3
     - 12.5
     - the binary and the extraction (252 s), then the unit tests' build and
       611 tests (496 s, 206 s of them in ctest)
   * - Liberty
     - 12
     - 14.3
     - seven waveforms and 42 cell and corner pairs on committed indices
   * - fit
     - not listed
     - 0.9
     - ``make fit``, five devices at seven corners
   * - ring case and hand check
     - 2
     - 2.1
     - the ring against its opened ring and ``FitHandCheck.*``
   * - mapping
     - not listed
     - 0.2
     - ``make map`` at seven corners
   * - signoff checks, faults and benches
     - 2, 8, 1 and 2
     - 21.3
     - both signoff configurations. Their reports give 300 s to the VPB
       fault, 458 s to the lvt fault, 474 s to the spec rows (fit bench,
       paths and pins_drive at seven corners) and 101 s to lock, logic,
       liberty, arcs, reference and rebuilt, partly at once
   * - total
     - 34
     - 51.2
     -

The make test of a corner of your own, ``Make.UserCornerInOneRun``, came
after CI21 and runs with the unit tests. It builds clkinv_2 at
tt_060C_1v35 from scratch, one ngspice at a time, and took 41 s alone and
62 s among the other unit tests under ``ctest -j 2`` on cores 4 to 7. It
adds about 1 minute to the line of the unit tests.

The fit stage, the fit bench and the lvt fault added about 12 minutes to
CI16's run, against the plan's 2 minutes for the fit bench and 2 for one more
fault. Each of
them runs the whole ``jetrim playback`` at seven corners, whose three
playback inverters take most of its time, and the fault builds a fresh
binary first. The unit tests and the Liberty stage have outgrown their lines
as before. The margin to 60 minutes is about 9 minutes, less than the ring
and jitter benches and their two faults will need, so the next feature must
first take time out, as the plan's compiler cache for fault copies would.

CI16 ran the whole ``.ci/run`` in 34 min 0 s on two cores, against the
limit of 60 minutes. ``make check`` reports each of its stages. The binary
and the extraction come before them.

.. list-table:: CI16 against the plan's budget, minutes on two cores
   :header-rows: 1

   * - stage
     - plan
     - CI16
     - what ran
   * - install, build, unit tests
     - 3
     - 9.3
     - the binary and the extraction (181 s), then the unit tests' build
       and 528 tests (375 s)
   * - Liberty
     - 12
     - 12.5
     - seven waveforms and 42 cell and corner pairs on committed indices
   * - ring case
     - 2
     - 1.8
     - the ring against its opened ring at seven corners (the plan's line
       is for the ring bench)
   * - mapping
     - not listed
     - 0.2
     - ``make map`` at seven corners
   * - signoff checks, faults and benches
     - 2, 8 and 1
     - 10.3
     - both signoff configurations. Their reports give 287 s to the faults
       check (vpb_tied_to_vdd, the only fault built so far), 287 s to the
       spec rows paths and pins_drive at seven corners, and 100 s to lock,
       logic, liberty, arcs, reference and rebuilt, partly at once
   * - total
     - 34
     - 34.0
     -

The Liberty stage lies at its line of about 12 minutes. The unit tests have
outgrown theirs: they build as one binary of 528 tests on two cores and run
for 168 s, of which the tests that run ngspice take most. The paths bench and
the drive check at seven corners outgrow the plan's line for the paths bench,
which has no line for the drive check.

The rest of this section holds the budget figures of the first slice and of
T1.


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

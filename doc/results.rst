Liberty results of the first slice
==================================

This page gives the figures of the first slice, clkinv_2 and clkinv_8 at
tt_025C_1v80 and tt_025C_1v20. Every figure below comes from one run of
``.ci/run`` on a clean clone of commit ea370b5 with an empty HOME, on an
8-core machine with ``make -j 2``. You can read the same figures from
build/lib/CORNER/CELL.json and build/signoff/jetrim/report.json after
``make check``.

Characterisation
----------------

Each cell has one arc, A to Y. The transients count every ngspice transient
of the arc: the four calibration corners, the committed grid, the centre
sample, any settling extension, and the two reference runs with a 0.1 ps
maximum step. The reference runs are given apart because each one costs as
much as the rest of the arc or more.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - index
     - transients
     - seconds, reference runs
     - seconds, other runs
     - seconds per other transient
     - worst centre share
     - simulator share
   * - clkinv_2
     - tt_025C_1v80
     - 11 x 12
     - 176
     - 13.0
     - 13.7
     - 0.078
     - 0.51
     - 0.032
   * - clkinv_2
     - tt_025C_1v20
     - 12 x 10
     - 162
     - 31.0
     - 7.2
     - 0.045
     - 0.41
     - 0.054
   * - clkinv_8
     - tt_025C_1v80
     - 10 x 12
     - 163
     - 46.8
     - 33.0
     - 0.205
     - 0.56
     - 0.034
   * - clkinv_8
     - tt_025C_1v20
     - 11 x 9
     - 138
     - 76.8
     - 20.6
     - 0.152
     - 0.49
     - 0.048

The centre share is the worst sampled cell centre as a share of the allowed
error, whose limit is 0.6. The worst lies at 1288 ps slew and 44.3 fF load
for clkinv_8 at tt_025C_1v80. The simulator share compares the smallest and
largest grid points with the reference runs, and its limit is 0.2. No arc
was left out.

The written pin capacitance of A, as charge over the whole edge divided by
the supply, is:

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - rise_capacitance (fF)
     - fall_capacitance (fF)
   * - clkinv_2
     - tt_025C_1v80
     - 5.519
     - 5.498
   * - clkinv_2
     - tt_025C_1v20
     - 4.923
     - 4.913
   * - clkinv_8
     - tt_025C_1v80
     - 22.161
     - 22.070
   * - clkinv_8
     - tt_025C_1v20
     - 19.774
     - 19.736

Sign-off
--------

``signoff run signoff/jetrim.toml`` ended SIGNOFF OPEN, with every failed
item standing in signoff/pending. Its arcs check passed all 36 items, and the
largest of the 32 delay and slew comparisons was 0.36 of the allowed error
(1.8%, the slew of clkinv_2 at tt_025C_1v20 between grid points). Its
reference check gave a kit median error of 5.56% at tt_025C_1v80 over 1008
table entries, against the bound of 10%. ``signoff run signoff/benches.toml``
ended SIGNOFF OPEN with only the rows of benches that are not built.

Budget
------

``make check`` took 369 s in this run, and ``.ci/run`` as a whole about 7
minutes with its Debian packages already installed.

The plan budgets about 110 transients an arc at up to 0.1 s each. This slice
measured 138 to 176 transients an arc. Apart from the reference runs, a
transient took 0.045 to 0.205 s, and the large loads of clkinv_8 cost the
most. The two reference runs of an arc took 13 to 77 s, more than the rest of
the arc at three of the four cell and corner pairs.

The Liberty line of the budget therefore grows. If each of the 42 cell and
corner pairs of the full library cost the mean of these four, 60.5 s, the
Liberty stage would take 42 core minutes, or 21 minutes on two cores, where
the plan allows 9 and 5. With the plan's other lines unchanged, CI would take
about 48 minutes on two cores. Corners below 1.2 V settle more slowly, so
their reference runs will cost more than these, and the reference runs are
the first place to look when the budget is re-measured with more corners.

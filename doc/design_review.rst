Design review findings
======================

The table below holds each finding of the design review of the plan "jetrim
architecture" and each case of a second review filed as an issue. Each row
gives the failing case, the severity, the fix and the test or run that covers
it. Only clkinv_2 and clkinv_8 at tt_025C_1v80 and tt_025C_1v20 are built in
this slice, so a row whose part is not built names that part and the row in
signoff/pending that stands for it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - O1
     - high
     - pfet_01v8_hvt (threshold magnitude 0.86 V, I_D0 134 uA) is fitted 40
       to 60 mV above its real threshold at 1.8 V and its worst held-out point
       is 9.4% off. With no V_DS term the saturation current at V_DS = V_DD/2
       is 13% (nfet_01v8) and 22% (pfet_01v8_hvt) above ngspice, so a
       played-back edge is 5 to 9% fast.
     - The fit window holds the points with at least 10% of I_D0, V_T is
       bounded by a constant-current extraction, and a saturation slope lambda
       is added as a documented extension. The gate uses held-out transfer and
       output points, and the hand check moves to the window's lower edge.
     - Not built yet: ``jetrim fit``, standing as
       ``benches:spec:fit_nfet_01v8`` and the other fit rows (fit.DEVICE_sat_pct)
       and ``plan:fault:lvt_threshold_for_svt``. The unit test of the hand check
       comes with it.
   * - O2
     - high
     - The plan's own figures (6 cells, 7 corners, 2,000 transients at 0.1 s)
       come to 70 minutes on two cores, not 12, against the 60 minute limit.
     - As B1.
     - The CI run's own time, which .ci/run prints, and the transients and
       seconds in the report of each ``jetrim lib`` run.
   * - O3
     - high
     - The kit's load index ends anywhere from 0.15 pF to 1.38 pF by cell, so
       templates that hold indices cannot agree, and one shared template would
       read clkinv_8's 1.38 pF column at 0.40 pF.
     - Every table carries its own index_1 and index_2, and templates hold
       placeholders and are named by size. ``jetrim merge`` takes the union of
       the templates and requires only same-named ones to agree.
     - ctest ``LibertyMerge.*`` (two cells with different index ranges merge,
       same-named templates that differ fail) and signoff's liberty check on
       each merged library.
   * - O4
     - medium-high
     - At 1.8 V clkinv_8 has σ_HL of 1.1 ps and σ_LH of 0.6 ps, below the
       2 ps arc bound, so a Monte Carlo that lost δV still passes at ratio 0.65
       and the planted swap fails only at ratio 1.3.
     - Each replayed transition must agree within 5% of the run's own σ for
       that edge. Two runs with the same maximum step agree to 0.01 ps, which
       leaves room under that bound.
     - Not built yet: ``jetrim jitter``, standing as
       ``benches:spec:jitter_replay`` and ``plan:fault:dg_dv_swapped``.
   * - O5
     - medium
     - The AC capacitance at mid-rail gives 5.44 fF for clkinv_2 at 1.8 V
       against 4.50 fF from charge over swing (21% high) and is 20% low at
       1.2 V, so the check fails on a correct library.
     - The low-frequency AC capacitance is integrated over a DC sweep of the
       input and divided by the supply (4.495 fF against 4.50 fF), and must
       match the charge to 5%.
     - ctest ``Simulation.IntegratedAcCapacitanceMatchesCharge`` (clkinv_2 at
       tt_025C_1v80, against the charge over a slow ramp and against the
       written rise_capacitance and fall_capacitance, each to 5%).
   * - L1
     - high
     - V_DD/2 lies below the hvt threshold at low supplies, so pfet_01v8_hvt
       at 0.9 V fits over 3.4 decades of subthreshold current and passes only
       with V_T = -0.04 V and alpha = 11.9. nfet_01v8 misses by 25% at 0.9 V
       and 23% at 1.2 V.
     - The window is defined by current as in O1, and a fit with V_T at or
       below zero, at a search bound, or alpha outside 0.8 to 2.5 is not
       written and is listed with its error. The ring stop time no longer
       comes from the closed form.
     - Not built yet: ``jetrim fit``, standing as
       ``benches:spec:fit_nfet_01v8`` and the other fit rows at tt_025C_0v90.
       The unit test of the rejection comes with it, and S2 adds the
       near-threshold rule.
   * - L2
     - high
     - With σ = 10% of VDD at 0.9 V, six of 40 LH crossings fell after the
       799 ps noise window, the latest at 2.2 ns. The Monte Carlo held its last
       sample while the replay ramped toward the next transition, a 27%
       disagreement.
     - The noise holds its last sample until the output has crossed and
       settled, alike in both decks. Each transition runs until it crosses,
       with at most three extensions, and one that never crosses counts as a
       failure to switch.
     - Not built yet: ``jetrim jitter`` with its test case at 0.9 V and
       σ = 10% of VDD, standing as ``benches:spec:jitter_replay``.
   * - L3
     - medium
     - A bench under signoff got only ``.param vdd`` and ``rbb`` and fit, ring
       and jitter had no corner, so the ring at 1.2 V could read any of three
       libraries. A ring without the well bias is 8.6% short, which passes the
       10% ring bound.
     - Every command resolves one corner record from the locked corner table
       or SIGNOFF_CORNER, checked against SIGNOFF_VDD, SIGNOFF_TEMP and
       SIGNOFF_RBB. The ring reads its library by corner name, and every
       template takes its wells from the supply set.
     - ctest ``Corner.*`` and ``Templates.EveryDeckTakesTheWellBias`` (every
       template rendered at tt_025C_1v20_vpb1v50 holds VPB at 1.5 V). Not
       built yet: the VPB fault (``plan:fault:vpb_tied_to_vdd``, clkinv_2 rise
       delay moves 18%) and ``jetrim ring`` (``benches:spec:ring_sta``).
   * - L4
     - high
     - clkinv_8 at 0.9 V with 1.38 pF and a 1.5 ns slew settles only after
       82 ns. A patch to src/kit relinks the binary, so make rebuilds all 42
       Liberty files in every fault copy.
     - As B1, and the build line of every fault names its own targets.
     - The Makefile (one target per cell and corner, recipes through
       ``$(LAUNCH)``) and the CI run's own time. Not built yet: the four
       planted faults and their build lines (``plan:fault:dg_dv_swapped``,
       ``plan:fault:lvt_threshold_for_svt``, ``plan:fault:vpb_tied_to_vdd``,
       ``plan:fault:miller_dropped``).
   * - L5
     - medium
     - The AC capacitance of clkinv_2 runs from 4.78 fF at 0 V through
       10.88 fF at 0.8 V to 3.05 fF at 1.35 V, so any single bias point is
       arbitrary.
     - As O5. The integral matches the transient to 0.03%.
     - ctest ``Simulation.IntegratedAcCapacitanceMatchesCharge``.
   * - B1
     - high
     - With a print step of a 2,000th of the stop time a transient took 0.13
       to 0.17 s for clkinv_2 and 0.37 to 0.48 s for clkinv_8, and refinement
       used about 300 transients per arc and edge. Liberty alone came to
       66 minutes on two cores.
     - Gear integration with a maximum step from the expected delay and slew
       (49 points in 2.4 to 2.9 s), one transient for both edges, and one
       refined index per arc shared by its four tables. The index is committed
       so that CI simulates about 110 transients per arc, jitter runs at three
       corners, and the recount gives 32 minutes on two cores.
     - Every ``jetrim lib`` run (gear integration, maximum step a twentieth
       of the smaller expected delay and slew, both edges in one transient, the
       committed index under index/CELL/CORNER.idx). Its report
       build/lib/CORNER/CELL.json gives transients and seconds, and the CI run
       prints its own time.
   * - B2
     - high
     - With ramp inputs matched in slew and exact tables, the opened ring is
       9% short of the half-period at 1.8 V and 21% short at 0.9 V, and 13%
       and 25% short with real gates as loads.
     - A measured normalized_driver_waveform from a clkinv_2 stage replaces
       the ramp in the ring work, and pin capacitance is measured with a
       switching load. The chain-against-ring trial stays as a test case that
       must agree within 5% before the 10% gate is trusted.
     - Not built yet: ``jetrim ring``, standing as ``benches:spec:ring_sta``
       (ring.sta_error_pct at every corner, with the chain test case) and
       ``plan:ring:driver_waveform_load`` (S1).
   * - B3
     - medium
     - The plan's step rule gave delays 3.1% low at 0.9 V (0.61 of the
       bound), and refined centres reached 0.84 of the bound, so the two
       together can exceed it.
     - Centres must lie within 0.6 of the allowed error, and the simulator
       within 0.2 of it against a 0.1 ps step at each corner's smallest and
       largest grid point.
     - Every ``jetrim lib`` run, which holds the centre sample within 0.6 and
       the simulator's share at the smallest and largest grid points within
       0.2 of the allowed error, and ctest ``Refine.*``.
   * - B4
     - medium
     - One 3.18 us replay deck at 0.9 V with a 1.59 ns step missed by 13 ps at
       one seed (ratio 1.02), and with a 1 or 2 ps step it stopped with a
       timestep too small. Six-digit PWL times quantise edges by up to 10 ps.
     - Replay decks hold twenty transitions each, with a maximum step of at
       most a fortieth of the nominal delay, gaps from the measured settling
       time, and PWL times of twelve significant digits.
     - Not built yet: ``jetrim jitter``, standing as
       ``benches:spec:jitter_replay`` (jitter.replay_ratio at tt_025C_0v90).
   * - B5
     - medium
     - With four samples a third of the window apart and linear between them,
       the variance of the average over a 5 ps ramp is 0.70 σ² at 1.8 V
       (40 ps window) and 0.98 σ² at 0.9 V, not σ²/4. The closed form would be
       1.7 to 2 times low, and its reported error would mostly measure that
       factor.
     - The variance follows from the interpolation weights over the averaging
       interval, and a hand evaluation checks the closed-form σ at one point.
     - Not built yet: ``jetrim jitter`` with the unit test of the hand
       evaluation, standing as ``benches:spec:jitter_replay`` and
       ``benches:spec:jitter_solver``.
   * - C1
     - high
     - With one ``[[spec]]`` row in signoff/jetrim.toml, a locked corner with
       no library is only noted as "corners with no lib" instead of failing as
       CORNER/present. A dropped corner would then quietly leave the list of
       unmet figures.
     - The benches live in their own configuration, signoff/benches.toml,
       with ``no_liberty``, and the Liberty configuration holds no
       ``[[spec]]`` row.
     - signoff/jetrim.toml and signoff/benches.toml, both run whole by
       ``make check`` in CI, where a locked corner with no library fails as
       CORNER/present.
   * - S1
     - not rated
     - The driver waveform stage always drives one clkinv_2 input, so only its
       own input can set the output slew. Slow shapes trace the DC transfer
       curve with long tails unlike a heavily loaded clock-tree edge (at 0.9 V
       the next PMOS turns on only in the tail), and at 0.9 V a clkinv_2
       cannot make the kit's 10 ps slew. The case holds. A probe run of one
       extracted clkinv_2 driven by a 1 ps input step and loaded by one
       extracted clkinv_2 input (tt models, 0.02 ps maximum step) gave
       output slews of 164 ps falling and 732 ps rising at 0.9 V, and 25 ps
       and 28 ps at 1.8 V, so the kit's 10 ps row cannot be made at either
       supply.
     - ``jetrim ring`` must drive the stage with an ordinary clkinv_2 output
       edge and set each slew by the stage's load. Slews faster than the stage
       can make must use the fastest shape compressed in time, and each corner
       must have its own slew list.
     - Not built yet: ``jetrim ring``, standing as
       ``plan:ring:driver_waveform_load`` and ``benches:spec:ring_sta``.
   * - S2
     - not rated
     - pfet_01v8_hvt at 0.9 V has alpha near 12 against the 2.5 limit, so it
       is never written there and the four-region law has no near-threshold
       current. jitter.solver_ratio at tt_025C_0v90 then has no value for
       clkinv_8, and no release can be cut. The case holds. A probe DC sweep
       of pfet_01v8_hvt (W 1 um, L 0.15 um, tt, 25 C, source and well at
       0.9 V, drain at 0 V) gave I_D0 of 2.2 uA and a constant-current
       threshold (667 nA) at 0.81 V, while the window of currents above 10%
       of I_D0 starts at 0.74 V. The whole window lies below the
       constant-current threshold, where no alpha-power fit can hold.
     - The model must carry a near-threshold current term that the fit, the
       playback subcircuit and the numeric solver all use. It must be built
       with ``jetrim fit`` and held to the same bounds as the other fit rows.
     - Not built yet: ``jetrim fit`` and ``jetrim jitter``, standing as
       ``plan:fit:near_threshold_term``, ``benches:spec:fit_pfet_01v8_hvt``
       and ``benches:spec:jitter_solver``.
   * - S3
     - not rated
     - Slew and load midpoint misses of 0.4 each with the same sign add to
       about 0.8 at a cell centre, above the 0.6 limit, after refinement has
       stopped. ``jetrim lib`` then finds no interval to split, writes the
       same index and fails on every run, and an arc at 12 points loops the
       same way.
     - A centre that misses by more than 0.6 now splits both the slew and the
       load interval of its cell while the axis holds fewer than 12 points,
       and the new index is written. At the cap the arc is left out of the
       library instead of looping. The run then fails until the arc stands in
       signoff/pending under ``arc:CELL/CORNER/INPUT-OUTPUT`` with its
       measured error, and fails again if that row stays after the arc passes.
     - ctest ``Refine.*``, ``Tables.CentreMissSplitsBothIntervals``,
       ``Tables.CentreMissAtCapLeavesArcOut``,
       ``Tables.CentreJustPastLimitSplits`` and ``Pending.*``.

Results of this slice
---------------------

The measured transients, ngspice seconds and centre shares of each cell and
corner are in the report of each ``jetrim lib`` run and in the results
document of this slice.

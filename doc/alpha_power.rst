Alpha-power device model
========================

``jetrim fit`` fits the modified alpha-power law of "Analysis of Timing Jitter
in Inverters Induced by Power-Supply Noise" (section II.A) to ngspice sweeps of
one sky130 device at one corner. It writes the constants to a CSV file and a
playback subcircuit that carries the model's current in ngspice, so that you
can run an inverter built from the model against the transistor netlist.

Model
-----

The model extends the paper's law in two ways. A smooth overdrive replaces
V_GS - V_T, so that current flows below threshold, and the saturation current
gains a slope lambda that is graded by overdrive. For an NMOS, with the thermal
voltage V_t = k T / q at the corner's temperature:

.. math::

   V_{ov}(v) = n V_t \ln\left(1 + e^{(v - V_T)/(n V_t)}\right), \qquad
   V_{ovDD} = V_{ov}(V_{DD}),

   V_{D0}' = V_{D0} \left(\frac{V_{ov}(V_{GS})}{V_{ovDD}}\right)^{\alpha/2},
   \qquad
   \lambda(V_{GS}) = \lambda_0 \left(\frac{V_{ovDD}}{V_{ov}(V_{GS})}\right)^{g}

==============  =================  ==========================================================
region          condition          drain current I_DS
==============  =================  ==========================================================
triode          0 <= V_DS < V_D0'  K_t V_ov(V_GS)^(alpha/2) V_DS
saturation      V_DS >= V_D0'      K_s V_ov(V_GS)^alpha (1 + lambda(V_GS) (V_DS - V_D0'))
reverse triode  V_D < V_S          -K_r V_ov(V_GD)^(alpha/2) V_SD
==============  =================  ==========================================================

The paper's off region, with zero current below V_T, has no row of its own.
The smooth overdrive lets the current fall smoothly toward zero there, as
exp(alpha (V_GS - V_T) / (n V_t)) far below V_T. The triode and reverse
constants follow from the others:

.. math::

   K_t = \frac{K_s V_{ovDD}^{\alpha/2}}{V_{D0}}, \qquad
   K_r = \frac{I_{Dr}}{V_{Dr} V_{ovDD}^{\alpha/2}}

I_D0 is the current at V_GS = V_DS = V_DD. V_Dr is the forward voltage at which
the drain-bulk diode conducts 1% of I_D0 with the channel off, and I_Dr is the
reverse current at V_GD = V_DD and V_SD = V_Dr. The fit finds V_T, alpha, K_s,
lambda_0, the grading exponent g, the slope factor n (from 1 to 2.5) and V_D0.
The exponent g stays between 0 and 3 and below alpha. With g above alpha the
term lambda K_s V_ov^alpha grows as V_ov^(alpha - g) when V_ov shrinks, so the
off current would rise as V_GS falls. A PMOS uses the same equations with
reversed polarities, in V_SG, V_SD and the source-to-drain current.

jetrim evaluates the smooth overdrive in a log1p form. With x = (v - V_T) /
(n V_t), it computes n V_t (x + log1p(exp(-x))) for x > 0 and
n V_t log1p(exp(x)) otherwise. Written directly, ln(1 + exp(x)) rounds to zero
below about x = -37, and the graded lambda then divides by zero. The playback
subcircuit has no log1p, so it writes the term as exp(x) below x = -15 and as
ln(1 + exp(x)) from -15 to 0.

Running a fit
-------------

Name a device and either a corner of the locked corner table or a supply range
and temperature:

.. code-block:: sh

   jetrim fit --device nfet_01v8 --corner tt_025C_1v20
   jetrim fit --device nfet_01v8_lvt --vdd 0.9:1.8:0.3 --temp 25

A supply range gives one corner per supply and includes both ends. ``--out
DIR`` writes the results to DIR instead of build/fit. nfet_01v8 (W/L
0.42/0.15 um) and pfet_01v8_hvt (1.0/0.15 um) have their sizes in the hd
cells. nfet_01v8_lvt and pfet_01v8 are fitted at 1.0/0.15 um, and
pfet_01v8_lvt at 1.0/0.35 um, its smallest length.

Fit
---

One ngspice session per device and corner runs five DC sweeps. Source and
bulk sit at the corner's rails and well bias.

========  ===========================================  ===========================
sweep     fixed                                        swept
========  ===========================================  ===========================
transfer  V_DS = V_DD                                  V_GS from 0 to V_DD in
                                                       10 mV steps
output    V_GS at each 10 mV step from the window's    V_DS from 0 to V_DD in
          lower edge to V_DD                           10 mV steps
knee      V_GS at each 5 mV step from the window's     V_DS from the data's knee
          lower edge to V_DD                           to V_DD in 5 mV steps
diode     gate at the drain's potential (channel off)  drain-bulk forward bias
                                                       up to 1.2 V in 10 mV steps
reverse   V_GD = V_DD                                  V_SD from 0 to V_Dr in
                                                       10 mV steps
========  ===========================================  ===========================

The fit window holds the transfer points whose current is at least 10% of
I_D0, because the switching transient draws its charge there. The
constant-current threshold V_T,cc is the gate voltage at which the transfer
current reaches 100 nA times W/L. The V_T search runs from V_T,cc - 0.4 V to
V_T,cc + 0.4 V, because the alpha-law V_T lies about 0.2 V above V_T,cc. A
device whose off current at V_GS = 0 already exceeds that target has no
V_T,cc, since its V_T,cc lies below 0 V. Its search starts from the window's
lower edge and runs from -0.4 V to 0.4 V above that edge, and 0 V stands in
for V_T,cc in the saturation test below.

An output point is in saturation when V_DS >= V_GS - V_T,cc and V_DS >= 4 V_t.
This test reads the data, not the model's knee, because the knee moves with the
fit. The deck works out V_T,cc by the same rule and starts each knee sweep at
that knee, rounded up to 0.1 mV, and the fit fails when a knee sweep starts
anywhere else. V_D0 comes from the output points below the knee and is then
held while V_T, alpha, K_s, lambda_0, g and n are fitted jointly on relative
error by Levenberg-Marquardt (Eigen). The joint fit uses the even-numbered
window points of the transfer sweep as one group. The other group holds the
even-numbered saturation points of nine output levels, spread evenly from the
window's lower edge to V_DD, and the first point of each of those levels' knee
sweeps. The two groups weigh equally. V_D0 stays out of the joint fit because
saturation points barely constrain it, and there it drifts to its bound.

The fit runs five rounds. Each round after the first begins by taking V_D0
from the below-knee points with the constants so far. The first three rounds
minimise the sum of squared relative errors, each from eight starts (V_T at
V_T,cc - 0.1, + 0.05, + 0.2 and + 0.35 V, each with alpha 1.2 and 1.7) and,
after the first, also from where the last round ended, and keep the best.
Restarting matters because the first round's V_D0 of V_DD/2 can lead it into
a minimum that the refitted V_D0 no longer favours. The last two rounds start
from where the last round ended and minimise the sum of the eighth powers,
which comes close to the worst point that the gate judges. With squares alone
a few points near the knee of the lowest output level carry the whole miss,
and pfet_01v8 and pfet_01v8_hvt then missed 5% at tt_025C_1v80. Higher powers
end at the iteration cap of Levenberg-Marquardt in other minima, which moved
the lvt playback inverter and one alpha past their bounds. The eighth powers,
the knee points, the nine levels and the restarts were each chosen after the
held-out errors had been seen, so those errors are not a blind test of them.

The odd-numbered points of every sweep, every output level between the nine
fitted ones and every point of the knee sweeps but the nine fitted knee
points are held out and never enter the fit. The held-out points thus lie at
every gate step of the window, between the 10 mV steps in both gate and drain
voltage, and at the knee of every 5 mV gate step but the nine fitted levels,
where the error changes fastest. The saturation error is the worst relative error over the transfer
points in the window, the output points in saturation and the knee sweep
points, held out and fitted alike. The fitted points count because the
points beside each of them are points the fit never saw, and the error
changes little over a millivolt. The fit bench gates the saturation error at
5% as fit.DEVICE_sat_pct, and jetrim fit also prints it over the held-out
points alone. The held-out triode error (output points below the knee) and
reverse error are reported and not gated, because the model does not claim
to hold there.

A fit is outside the model when V_T is at or below zero or ends on a bound of
its search, when alpha lies outside 0.8 to 2.5, when V_D0 ends on a bound of
its search (0.02 V to V_DD), or when the saturation error exceeds its gate.
The device is then not written at that corner. It still has a row in the CSV
file with its measured error and no constants, and stands in signoff/pending
as fit:DEVICE/CORNER. A flavour with a device left out cannot be played back
there, and stands in the list as playback:FLAVOUR/CORNER.

Outputs
-------

``jetrim fit`` writes DIR/DEVICE.csv with one row per corner. Its comment lines
at the top, starting with ``#``, say that jetrim fit generated the file and
with which command. The columns, in order, are:

==========================  ====================================================
columns                     content
==========================  ====================================================
corner, process, vdd,       the corner's name and process, V_DD (V),
temp, rbb                   temperature (C), well bias (V, with VPB = vdd + rbb)
device, w_um, l_um          device model, width and length (um)
written, reason             yes or no, and why a corner is not written
k_t, k_s, k_r               K_t and K_r (A/V^(1+alpha/2)), K_s (A/V^alpha)
alpha, v_t, v_d0            alpha, V_T (V), V_D0 (V)
lambda, grading, slope      lambda_0 (1/V), g, n
paper_k_s                   the paper's K_s = I_D0 / (V_DD - V_T)^alpha
i_d0, v_t_cc                I_D0 (A), V_T,cc (V)
window_vgs, window_current  gate voltage (V) and transfer current (A) at the
                            window's lower edge
v_dr, i_dr                  V_Dr (V), I_Dr (A)
sat_pct, triode_pct,        saturation error over the held-out and fitted
reverse_pct                 points, and held-out triode and reverse errors (%)
==========================  ====================================================

The column paper_k_s is the lambda = 0 form. It differs from k_s, which the fit
finds together with lambda and the smooth overdrive. It is empty when V_T lies
at or above V_DD, where the paper's form carries no current at all, while the
smooth overdrive still does (pfet_01v8_hvt at tt_025C_0v90). To check a row by
hand, evaluate the model from the written constants at V_GS = window_vgs and
V_DS = V_DD, and compare the result with window_current.

For each written corner, jetrim fit also writes DIR/DEVICE_CORNER.sp. It holds
the subcircuit jetrim_DEVICE with the ports d, g, s and b, in which one
B-source carries the four-region current with that corner's constants.

Judging a written fit
---------------------

``jetrim playback --corner NAME`` judges what ``jetrim fit`` wrote for that
corner, in build/fit/NAME unless ``--fits DIR`` names another folder. The fit
bench of signoff/benches.toml runs it at every corner with the model header
and clkinv_2 netlist that signoff supplies. For each written device it runs
the sweeps again, evaluates the constants read back from the CSV file at the
held-out and fitted points, and prints DEVICE_sat_pct. It stops before any
simulation when a left-out device or flavour has no row in signoff/pending, or
a written one still has a row. It then plays back each flavour whose two
devices are written and prints FLAVOUR_playback_ratio. Progress goes to
standard error and the figures alone to standard output.

``make fit`` fits the five devices at every corner into build/fit/CORNER/,
and ``make plots`` draws each fit's points, model and held-out error with
gnuplot into build/plots/fit/. CI builds the fits and does not draw them.

Playback
--------

The playback inverter puts the fitted devices of one flavour between the
corner's rails as their subcircuits:

======  ===========================  ====================================  ==================
flavour NMOS                         PMOS                                  transistor netlist
======  ===========================  ====================================  ==================
hd      2 fingers of nfet_01v8       3 fingers of pfet_01v8_hvt            clkinv_2, extracted
svt     7 fingers of nfet_01v8       6 fingers of pfet_01v8                cells/jetrim_inverter_svt.spice
lvt     1 finger of nfet_01v8_lvt    2 fingers of pfet_01v8_lvt            cells/jetrim_inverter_lvt.spice
======  ===========================  ====================================  ==================

Each finger has the size at which its device is fitted, so the svt inverter
is 2.94 um of NMOS to 6 um of PMOS, near the plan's 1:2. Capacitors measured
on the transistor inverter complete the playback inverter: C_M from input to
output, C_DBn from output to ground and C_DBp from output to supply. The
transistor and playback inverters run the same straight input ramps and
loads in one transient, and fit.FLAVOUR_playback_ratio is the worst delay
error as a share of the larger of 5% and 2 ps. The loads are 1, 4 and 16
times the inverter's own output capacitance, and the slews a quarter, one
and four times its output transition at the middle load under a 10 ps input.
The fit sees DC sweeps only, so none of these points enters it.

The capacitances are measured for each output edge, and each edge has a
playback inverter of its own in the deck. In run PB1 of the results one set
of three capacitors, each the charge over the whole swing averaged over
both input rails, made the falling output up to 17% fast on fast inputs,
with worst ratios of 1.46 to 2.62. There are two reasons:

* The charge that the input's edge pushes into the output is not the charge
  that the output's swing draws from the input. BSIM's charges are not
  reciprocal, and the channel's charge goes partly to the drain. For the lvt
  inverter at tt_025C_1v80 the input pushes 2.61 fF into a high output and
  1.78 fF into a low one, against the 0.81 fF of C_M seen from the input
  in PB1.
* The delay threshold lies halfway through the output's swing, and the
  capacitance changes over the swing, most of all for the long
  pfet_01v8_lvt.

So for each edge jetrim measures, by low-frequency AC at 10 mV steps:

================  ========================================================
figure            measurement
================  ========================================================
C_M, C_DBn,       the output stepped from its starting rail to V_DD/2 with
C_DBp             the input at the rail it ends at, the AC current of the
                  input source, of the ground and p-well sources and of the
                  supply and n-well sources, as charge over that half swing
injection         the input stepped across the supply with the output held
                  at the rail it starts from, the AC current of the output
                  source, as charge over the swing
================  ========================================================

The playback inverter of that edge carries C_M as a capacitor, and pushes
the rest of the injection, the injection less C_M, into the output through
a capacitor from the input whose current a current-controlled source
mirrors. The capacitances are measured with the same model header as the
transistor inverter runs.

Derivation
----------

**Limits of the smooth overdrive.** For v - V_T much larger than n V_t,
V_ov(v) = (v - V_T) + n V_t ln(1 + exp(-x)) approaches v - V_T. As n V_t goes
to zero, V_ov(v) goes to v - V_T above V_T and to zero below it, so with
lambda_0 = 0 the model becomes the paper's four regions, off region included.

**Triode meets saturation.** At V_DS = V_D0' the lambda factor is 1, so with
the definition of V_D0' the two rows agree when

.. math::

   K_t V_{ov}^{\alpha/2} V_{D0}' = K_t V_{D0} \frac{V_{ov}^{\alpha}}{V_{ovDD}^{\alpha/2}}
   = K_s V_{ov}^{\alpha}
   \quad\Longrightarrow\quad
   K_t = \frac{K_s V_{ovDD}^{\alpha/2}}{V_{D0}}

K_t is the same at every V_GS only because the triode exponent alpha/2
matches the exponent in V_D0'. In the paper's form, with lambda = 0 and
V_ov = V_GS - V_T, the definition of I_D0 gives K_s = I_D0 / (V_DD -
V_T)^alpha and K_t = I_D0 / (V_D0 (V_DD - V_T)^(alpha/2)).

**Reverse triode.** The reverse row at V_GD = V_DD and V_SD = V_Dr gives
I_Dr = K_r V_ovDD^(alpha/2) V_Dr, which is the expression for K_r. The triode
and reverse rows both give zero at V_D = V_S, so the current is continuous
there. The reverse row ends at V_Dr because the drain-bulk diode conducts
before a reverse saturation region is reached.

**Output node.** With ground noise deltaG and supply noise deltaV, C_M joins
input and output, C_DBn and C_L2 join the output to the ground node at deltaG,
and C_DBp and C_L1 join it to the supply node at V_DD + deltaV. The charge
balance at the output,

.. math::

   C_M \frac{d(V_{out} - V_{in})}{dt}
   + (C_{DBn} + C_{L2}) \frac{d(V_{out} - \delta_G)}{dt}
   + (C_{DBp} + C_{L1}) \frac{d(V_{out} - V_{DD} - \delta_V)}{dt}
   = I_p - I_n,

gives, with C_t = C_M + C_DBn + C_DBp + C_L1 + C_L2,

.. math::

   \frac{dV_{out}}{dt} = \frac{C_M}{C_t} \frac{dV_{in}}{dt}
   + \frac{I_p - I_n}{C_t}
   + \frac{C_{L1} + C_{DBp}}{C_t} \frac{d\delta_V}{dt}
   + \frac{C_{L2} + C_{DBn}}{C_t} \frac{d\delta_G}{dt}

Corrections to the printed paper
--------------------------------

The project holds the paper as a text extraction. The table compares its
section II.A and its output-node equation (5) with the forms derived above, in
the paper's notation (V_GS - V_T for V_ov, lambda = 0, subscript n dropped).
The reasons draw on the paper's own text, chiefly its footnote on the reverse
region and its equation for region 1 of the switching transient.

.. list-table::
   :header-rows: 1
   :widths: 28 28 44

   * - Printed form
     - Corrected form
     - Why
   * - Equation (1), triode row K_t (V_GS - V_T)^alpha
     - K_t (V_GS - V_T)^(alpha/2) V_DS
     - As printed, with the printed K_t, it ignores V_DS and is twice the
       saturation current. The region 1 equation uses exponent alpha_p/2
       times the drain-source voltage.
   * - Equation (1), reverse row -K_r (V_GD - V_T)^alpha
     - -K_r (V_GD - V_T)^(alpha/2) V_SD
     - The footnote calls it reverse triode, the region 1 equation has this
       form, and K_r divides by V_Dr.
   * - Equation (2), K_t = I_D0 / ((V_DD - V_T)^alpha / 2)
     - K_t = I_D0 / (V_D0 (V_DD - V_T)^(alpha/2))
     - Continuity at V_D0'. K_t multiplies V_DS, so it carries 1/V_D0.
   * - Equation (2), K_r = I_Dr / ((V_Dr (V_DD - V_T))^alpha / 2)
     - K_r = I_Dr / (V_Dr (V_DD - V_T)^(alpha/2))
     - The corrected reverse row at V_GD = V_DD and V_SD = V_Dr, which leaves
       V_Dr outside the power.
   * - After equation (2), I_D0 = V_DS,sat at V_GS = V_DD
     - V_D0 = V_DS,sat at V_GS = V_DD
     - I_D0 is a current, defined earlier in the same sentence, and V_D0 is
       otherwise never defined.
   * - After equation (2), I_Dr = I_SD at V_SG = V_DD and V_SD = V_Dr
     - I_Dr = I_SD at V_GD = V_DD and V_SD = V_Dr
     - The reverse row's gate drive is V_GD, and at V_SG = V_DD the NMOS is
       off. The region 1 equation drives the PMOS by V_out - V_in.
   * - Off condition V_GS < V_T, or V_SG < V_T if V_D < V_S
     - V_GS < V_T, or V_GD < V_T if V_D < V_S
     - The same gate drive as the reverse row.
   * - Definition of V_D0', V_D0 ((V_GS - V_T)/(V_DD - V_T))^alpha / 2
     - V_D0 ((V_GS - V_T)/(V_DD - V_T))^(alpha/2)
     - As printed, V_D0' is V_D0/2 at V_GS = V_DD, against the definition
       of V_D0.
   * - Equation (5), left side V_out
     - dV_out/dt
     - The text calls (5) the equation for dV_out/dt, and the right side is
       current over capacitance.
   * - Equation (5), noise terms deltaV and deltaG
     - d(deltaV)/dt and d(deltaG)/dt
     - The charge balance gives derivatives. The text neglects these terms
       for the noise's frequency content, which holds only for derivatives.

The extraction flattens superscripts. Its region 1 equation prints the
exponent alpha_p/2 after the bracket, which suggests the same cause for the
misplaced /2 in K_t, K_r and V_D0'. Some other differences are ambiguous
rather than wrong, and jetrim reads them as follows:

* K_in in (2) is the triode constant K_tn of (1), and V_D0n^f is V_D0n'.
* The printed triode condition V_DS < V_D0' also covers V_D < V_S. The
  conditions read in order, with the reverse row taking V_D < V_S, so jetrim
  writes 0 <= V_DS < V_D0'.
* The paper calls V_Dr the threshold voltage of the drain-bulk diode. A
  diode has no sharp threshold, so jetrim defines V_Dr by current, as in
  Model.
* The capital P of C_DBP and the broken subscript of C_L2 in (5) are
  typography only. C_L1 pairs with the supply and C_L2 with ground as printed.

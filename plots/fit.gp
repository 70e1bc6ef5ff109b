# Fit plot

# Called by plots/fit.sh as
#   gnuplot -c plots/fit.gp WORK IMAGE TITLE VDD LEVELS BETWEEN
# WORK holds transfer.dat (v_gs current model held), output.dat
# (v_gs v_ds current model held saturated, one block per fitted V_GS level)
# and between.dat (the same for the held-out levels between them, with
# BETWEEN points).

transfer = ARG1 . "/transfer.dat"
output = ARG1 . "/output.dat"
between = ARG1 . "/between.dat"
vdd = real(ARG4)
levels = ARG5
between_points = int(ARG6)

# Keep the bound equal to the fit's limit on sat_pct
bound = 5

# Set the marks and colours of all panels
fitted_mark = 7
held_mark = 6
transfer_colour = "black"
colours = "#7b2cbf #1b9e77 #1f78b4 #d95f02 #8c6d00 #e7298a #666666"
colour(level) = word(colours, (level - 1) % words(colours) + 1)
error(model, current) = abs(model / current - 1) * 100

set terminal pngcairo size 1800,620 font "sans,11" noenhanced
set output ARG2
set multiplot layout 1,3 title ARG3 font "sans,14"
set grid

# Draw the transfer curve
set title sprintf("Transfer curve at V_DS = V_DD = %g V", vdd)
set xlabel "V_GS (V)"
set ylabel "I_D (µA)"
set logscale y
set key top left
plot transfer using 1:($3 * 1e6) with lines lw 2 lc "red" title "model", \
     transfer using 1:($4 == 0 ? $2 * 1e6 : NaN) with points pt fitted_mark ps 0.8 lc transfer_colour title "fitted", \
     transfer using 1:($4 == 1 ? $2 * 1e6 : NaN) with points pt held_mark ps 1.2 lc transfer_colour title "held out"

# Draw the output curves, one colour per V_GS level
set title "Output curves"
set xlabel "V_DS (V)"
set xrange [0:vdd]
unset logscale y
plot for [level = 1:words(levels)] output index level - 1 using 2:($5 == 0 ? $3 * 1e6 : NaN) \
         with points pt fitted_mark ps 0.4 lc rgb colour(level) notitle, \
     for [level = 1:words(levels)] output index level - 1 using 2:($5 == 1 ? $3 * 1e6 : NaN) \
         with points pt held_mark ps 0.6 lc rgb colour(level) notitle, \
     for [level = 1:words(levels)] output index level - 1 using 2:($4 * 1e6) \
         with lines lw 1.5 lc rgb colour(level) title sprintf("V_GS = %s V", word(levels, level)), \
     keyentry with points pt fitted_mark lc "black" title "fitted", \
     keyentry with points pt held_mark lc "black" title "held out", \
     keyentry with lines lw 1.5 lc "black" title "model"

# Draw the held-out error, output points against V_DS and transfer points against V_GS
set title sprintf("Held-out error, with the %g%% bound of sat_pct", bound)
set xlabel "V_DS of the output curves, V_GS of the transfer curve (V)"
set ylabel "|model / ngspice - 1| (%)"
set logscale y
set key top right
# Leave the levels between out of the plot command when there are none,
# since gnuplot stops on a data file with no valid point
between_plot = between_points > 0 ? \
    sprintf("'%s' using 2:($6 == 1 ? error($4, $3) : NaN) with points pt 7 ps 0.3 lc 'gray70' " . \
            "title 'output between the fitted levels, saturation (gated)', ", between) : ""
plot @between_plot for [level = 1:words(levels)] output index level - 1 \
         using 2:($5 == 1 && $6 == 1 ? error($4, $3) : NaN) with points pt 7 ps 0.6 lc rgb colour(level) notitle, \
     for [level = 1:words(levels)] output index level - 1 \
         using 2:($5 == 1 && $6 == 0 ? error($4, $3) : NaN) with points pt 6 ps 0.6 lc rgb colour(level) notitle, \
     transfer using 1:($4 == 1 ? error($3, $2) : NaN) with points pt 13 ps 1.0 lc transfer_colour \
         title "transfer (gated)", \
     keyentry with points pt 7 lc "gray40" title "output, saturation (gated)", \
     keyentry with points pt 6 lc "gray40" title "output, below the knee (not gated)", \
     bound with lines dt 2 lw 2 lc "red" title sprintf("%g%% bound", bound)

unset multiplot

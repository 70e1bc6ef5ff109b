# Liberty curves plot

# Called by plots/liberty.sh as
#   gnuplot -c plots/liberty.gp WORK IMAGE TITLE ARCS LABELS COUNT SLEWS SHIPPED
# WORK holds ARC.dat for each word of ARCS, from jetrim curves, and ARC_shipped.dat
# beside each when SHIPPED is 1. Each file has COUNT blocks, one per slew, of rows
# load_pf cell_rise cell_fall rise_transition fall_transition on_grid, the tables in
# ns and on_grid 1 at a load of the tables' index. SLEWS holds
# COUNT slews per arc in the order of ARCS, and LABELS one name per arc.

work = ARG1
arcs = ARG4
labels = ARG5
count = int(ARG6)
slews = ARG7
shipped = int(ARG8)

# Set one colour per slew and one dash per arc
colours = "#1b9e77 #d95f02 #7570b3 #e7298a #66a61e #666666"
colour(slew) = word(colours, (slew - 1) % words(colours) + 1)
file(arc) = work . "/" . word(arcs, arc) . ".dat"
shipped_file(arc) = work . "/" . word(arcs, arc) . "_shipped.dat"
slew_of(arc, slew) = word(slews, (arc - 1) * count + slew)

array titles[4] = ["cell_rise, output rising", "cell_fall, output falling", \
                   "rise_transition, output rising", "fall_transition, output falling"]
array axes[4] = ["delay (ns)", "delay (ns)", "transition (ns)", "transition (ns)"]

set terminal pngcairo size 1600,1200 font "sans,11" noenhanced
set output ARG2
set multiplot layout 2,2 title ARG3 font "sans,14"
set grid
set logscale x
set autoscale xfix
set xlabel "load (pF)"
set key top left font "sans,9"

# Draw each table against load, one line per arc and slew
do for [table = 1:4] {
    set title titles[table]
    set ylabel axes[table]
    if (shipped) {
        plot for [arc = 1:words(arcs)] for [slew = 1:count] file(arc) index slew - 1 using 1:(column(table + 1)) \
                 with lines lw 2 dt arc lc rgb colour(slew) \
                 title sprintf("%s, slew %s ns", word(labels, arc), slew_of(arc, slew)), \
             for [arc = 1:words(arcs)] for [slew = 1:count] shipped_file(arc) index slew - 1 \
                 using 1:(column(table + 1)) with lines lw 1 dt 3 lc rgb colour(slew) notitle, \
             for [arc = 1:words(arcs)] for [slew = 1:count] shipped_file(arc) index slew - 1 \
                 using 1:($6 == 1 ? column(table + 1) : NaN) with linespoints lw 1 dt 3 pt 6 ps 0.9 lc rgb colour(slew) \
                 title sprintf("kit, %s, slew %s ns", word(labels, arc), slew_of(arc, slew))
    } else {
        plot for [arc = 1:words(arcs)] for [slew = 1:count] file(arc) index slew - 1 using 1:(column(table + 1)) \
                 with lines lw 2 dt arc lc rgb colour(slew) \
                 title sprintf("%s, slew %s ns", word(labels, arc), slew_of(arc, slew))
    }
}

unset multiplot

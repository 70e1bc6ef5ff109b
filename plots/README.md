# Plots

`make plots` draws the fits and the Liberty tables with gnuplot, which needs the pngcairo terminal (Debian's gnuplot-nox). It builds the fits and the libraries of CORNERS first when they are missing. CI does not run it, and the tests Plots.* run the Liberty script on a hand-written library.

## Fit plots

plots/fit.sh draws one PNG for each device and corner that `jetrim fit` wrote under build/fit, and `make plots` runs it as `plots/fit.sh build/fit build/plots`. Each plot, build/plots/fit/DEVICE_CORNER.png, has three panels drawn from DEVICE_CORNER_points.csv:

| panel | x | y | drawn |
|---|---|---|---|
| transfer curve | V_GS | I_D at V_DS = V_DD, log scale | fitted and held-out points, the model as a line |
| output curves | V_DS | I_D, one colour per V_GS level | fitted and held-out points, the model as a line |
| held-out error | V_DS of the output points, V_GS of the transfer points | \|model / ngspice - 1\| in percent, log scale | the held-out points and the 5% bound of sat_pct |

In the error panel, filled marks are the held-out points that sat_pct gates (the transfer curve and the output curves in saturation) and open marks are the output points below the knee, which are reported and not gated. The reverse points are not drawn. The title gives the device, the corner and either the written sat_pct or the reason from DEVICE.csv why the constants were not written.

The script prints one line for each plot. It stops with a line that names the file and the fault when gnuplot is missing, a constants table has no points file or a points file has no table, or either file is garbled.

## Liberty plots

plots/liberty.sh draws one PNG for each cell of CELLS at each corner of CORNERS from the corner's merged library build/lib/jetrim_CORNER.lib, as build/plots/liberty/CELL_CORNER.png. `make plots` runs it as

```
plots/liberty.sh build/cmake/jetrim build/lib build/plots "CORNERS" "CELLS" "SHIPPED"
```

where SHIPPED holds the corners of PLOT_SHIPPED (default tt_025C_1v80) that CORNERS builds. Each plot has four panels, cell_rise, cell_fall, rise_transition and fall_transition, against load on a log scale. Each timing arc draws one line for each of three input slews, the first, the middle and the last point of its slew axis, with one colour per slew and one dash per arc (nand2_4 has A and B). At a corner of SHIPPED, the kit's own tables of the same cell from its shipped Liberty, sky130_fd_sc_hd__CORNER.lib under the kit, stand beside as dotted lines at the same slews, with a mark at each load of the kit's index. The kit's file is read when the plot is drawn, and nothing of it is copied into the repository. Only the data files under build/plots hold its values at the plotted points.

The curves come from `jetrim curves`, which writes each arc's tables as gnuplot data:

```
jetrim curves --lib LIBRARY --cell CELL --out DIR [--slews LIST] [--loads LIST] [--shipped CORNER] [--kit ROOT]
```

| option | meaning |
|---|---|
| `--lib` | the Liberty library to read |
| `--cell` | the cell, by its full name or, for a kit cell, its short name |
| `--out` | the folder of the data files |
| `--slews` | input slews in ns, comma separated, default the first, middle and last point of each arc's slew axis |
| `--loads` | loads in pF, comma separated, default each arc's own loads and seven evenly spaced between each two |
| `--shipped` | a corner the kit ships, whose library of the same conditions is sampled beside at the same slews along its own loads |
| `--kit` | kit root, default `$PDK_ROOT/sky130A` |

Each arc gives DIR/RELATED_to_PIN.dat, and DIR/RELATED_to_PIN_shipped.dat with `--shipped`. A file has one block per slew, two blank lines apart, and a row per load of `load_pf cell_rise_ns cell_fall_ns rise_transition_ns fall_transition_ns on_grid`, where on_grid is 1 at a load of the tables' own index. The values are interpolated in both axes as OpenSTA does. OpenSTA's curve is straight between two loads of the index, which shows on the log scale only through the loads between. The command reads time in ps, ns or us and capacitance in ff or pf and writes ns and pF.

The command stops with one line, and writes no file, on a missing or garbled library, a cell the library lacks, a timing arc without one of its four tables, a table over other variables than input_net_transition and total_output_net_capacitance, a slew or load outside a table's index (the curves never extrapolate), a corner the kit does not ship, a kit library whose nom_process, nom_voltage or nom_temperature differs from the library's, and a kit library without the cell or the arc. The script stops with one line on a missing gnuplot or library, and on any of the command's faults, naming the cell and the corner.

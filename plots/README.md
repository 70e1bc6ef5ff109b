# Fit plots

`make plots` draws one PNG for each device and corner that `jetrim fit` wrote under build/fit. It runs `plots/fit.sh build/fit build/plots`, which needs gnuplot with the pngcairo terminal (Debian's gnuplot-nox). CI does not run it.

Each plot, build/plots/fit/DEVICE_CORNER.png, has three panels drawn from DEVICE_CORNER_points.csv:

| panel | x | y | drawn |
|---|---|---|---|
| transfer curve | V_GS | I_D at V_DS = V_DD, log scale | fitted and held-out points, the model as a line |
| output curves | V_DS | I_D, one colour per V_GS level | fitted and held-out points, the model as a line |
| held-out error | V_DS of the output points, V_GS of the transfer points | \|model / ngspice - 1\| in percent, log scale | the held-out points and the 5% bound of sat_pct |

In the error panel, filled marks are the held-out points that sat_pct gates (the transfer curve and the output curves in saturation) and open marks are the output points below the knee, which are reported and not gated. The reverse points are not drawn. The title gives the device, the corner and either the written sat_pct or the reason from DEVICE.csv why the constants were not written.

The script prints one line for each plot. It stops with a line that names the file and the fault when gnuplot is missing, a constants table has no points file or a points file has no table, or either file is garbled.

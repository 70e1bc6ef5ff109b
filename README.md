# jetrim

jetrim characterises sky130_fd_sc_hd clock cells at supply and temperature points where the kit ships no Liberty corner. It writes SPICE decks from templates, runs ngspice in batch mode with control scripts that loop over all points of a run inside one session, measures the results and writes NLDM Liberty that OpenSTA and Yosys read. Every number in a written library comes from the project's own ngspice runs on the extracted cell netlists.

This slice builds `jetrim corners`, `jetrim lib` and `jetrim merge`, and characterises clkinv_2 and clkinv_8 at tt_025C_1v80 and tt_025C_1v20. The device fit, the ring oscillator and the jitter commands are not built yet. signoff/pending lists every part of the library and every bench that is not built or not met.

## Set-up

You need these tools on PATH:

| tool | used for |
|---|---|
| ngspice | every simulation |
| OpenSTA (`sta`) | reading the written Liberty, in a unit test and in sign-off |
| Yosys | reading the written Liberty in sign-off |
| `signoff` | extracting the cell netlists, and the project's sign-off |

The process kit is read from `$PDK_ROOT/sky130A`. The build uses CMake and Debian's packages of CLI11, fmt, nlohmann-json, toml++ and GoogleTest, which .ci/run installs.

Two commands cover normal use:

| command | what it does |
|---|---|
| `make` | builds jetrim, extracts the cells with `signoff extract`, characterises the CI slice and merges one library per corner |
| `make check` | runs the unit tests, `make`, and both signoff configurations |

Only a last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending, and the library is not signed off.

## Listing the kit's corners

Run `jetrim corners` before you choose a corner. It reads the operating_conditions of every shipped Liberty file of sky130_fd_sc_hd:

```
$ jetrim corners
corner                  process  VDD (V) temp (C)  file
ff_100C_1v65                 ff     1.65    100.0  sky130_fd_sc_hd__ff_100C_1v65.lib
...
tt_025C_1v80                 tt     1.80     25.0  sky130_fd_sc_hd__tt_025C_1v80.lib
tt_100C_1v80                 tt     1.80    100.0  sky130_fd_sc_hd__tt_100C_1v80.lib
18 shipped corners of sky130_fd_sc_hd in /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd
```

## Characterising a cell

`jetrim lib` writes one Liberty file per cell and corner. A run on the committed index at tt_025C_1v20 prints this:

```
$ jetrim lib --cells clkinv_2 --corner tt_025C_1v20
sky130_fd_sc_hd__clkinv_2 at tt_025C_1v20
  Y = (!A)
  A to Y: calibrated at the four corners, 4 transients in 1.2 s
  A to Y: grid 12x10 simulated at a step of the slew over 20
  A to Y: negative_unate sense, index 12x10, step the slew over 20, 163 points, 163 transients in 8.6 s (1.5 s in references), worst centre 0.41, simulator 0.06
sky130_fd_sc_hd__clkinv_2: wrote build/lib/tt_025C_1v20/sky130_fd_sc_hd__clkinv_2.lib (163 transients, 8.6 s in ngspice)
```

You name the corner in one of two ways. `--corner NAME` looks the name up in signoff/jetrim.limits.toml, the locked corner table. Otherwise `--vdd`, `--temp`, `--process` (default tt) and `--rbb` (default 0) build the corner and its name in the kit's form, such as tt_025C_1v20, with _vpb1v50 added when the n-well sits 0.3 V above the supply. A name that disagrees with `--vdd` or `--temp` stops the command.

| option | meaning |
|---|---|
| `--cells` | short or full cell names, comma separated |
| `--corner` | a corner of the locked table |
| `--vdd`, `--temp`, `--process`, `--rbb` | the corner's supply, temperature, process section and n-well bias |
| `--kit` | kit root, default `$PDK_ROOT/sky130A` |
| `--header` | a model header to include instead of the kit's `.lib` section |
| `--netlist` | the netlist of the one cell given, default build/extracted/CELL.spice |
| `--out` | output folder, default build/lib/CORNER |
| `--index` | folder of committed index files, default index |
| `--jobs` | ngspice processes per arc, default 1 |

| output | holds |
|---|---|
| build/lib/CORNER/CELL.lib | one complete library with the cell, written under a temporary name and renamed |
| build/lib/CORNER/CELL.json | transients and ngspice seconds (with the calibration and the references apart), the step divisor, the worst centre share, the simulator's share at each grid corner and any left-out arc or cell, written last and only when the cell's run succeeds |
| index/CELL/CORNER.idx | the refined index of each arc, committed, with the command that made it |
| build/runs/lib/CORNER/CELL/wN | each ngspice process's deck, .spiceinit, log and results |

At a shipped corner the command says that the kit ships it, because such a library serves only the comparison with the kit's tables. A temperature outside -40 to 125 C is reported as extrapolated on the terminal and in the Liberty header comment.

`jetrim merge build/lib/CORNER/*.lib -o build/lib/jetrim_CORNER.lib` joins the cell files of one corner. The headers must agree apart from the table templates, two templates of one name must agree, and the cells are sorted by name.

## How the tables are made

The model header is the kit's `.lib PROCESS` section of libs.tech/combined/sky130.lib.spice, written as direct includes with absolute paths, because ngspice parses the `.lib` statement itself several times slower. The supplies come from one supply set of the corner (VPWR at VDD, VGND and VNB at 0, VPB at VDD plus rbb), and every deck template takes its rails from it.

A DC deck applies every input vector and writes the function of each output as a sum of products. An output between 10% and 90% of the supply stops the run. Each input that switches an output gives an arc, and every sensitising state of the other inputs is simulated. The unconditional arc holds the slowest of them at each point.

The input is a linear ramp from rail to rail in slew / 0.6, the kit's own driver waveform. Delay runs from the input's 50% point to the output's 50% point, and slew from 20% to 80%. One transient serves both output edges of a point. It uses gear integration with a maximum step of a twentieth of the smaller expected output slew. Neither the delay nor the input ramp sets the step, because a delay near zero or a fast ramp held over a long settling window costs hundreds of thousands of steps for no accuracy. Each edge settles for its expected delay (none if negative) plus four expected output slews. That time is doubled, at most three times, until both edges lie within 1% of their rails, and a point that still has not settled stops the run with a message that names it.

The expected values come from the four corners of the grid, which are simulated first. The two smallest loads run with a fixed 10 ns window, and the two largest loads are then planned from them with delay and slew scaled up by the load ratio, which overstates both.

The index starts from the kit's own index for the cell. Refinement simulates the midpoints of each axis along the first, middle and last line of the other axis, and adds a midpoint where linear interpolation misses it by more than half the allowed error (the larger of 5% and 2 ps). An axis holds at most 12 points. The centres of the cells on both diagonals and in the last row and column are then simulated, and each must lie within 0.6 of the allowed error. A centre that misses splits both intervals of its cell while the axes have room.

At each of the four corners of the grid, a reference run with a tenth of the production step must agree within 0.2 of the allowed error. Where a corner misses, the step of the whole arc is halved, at most twice, and the arc is simulated again. The index file records the arc's step as `step_divisor` (20, 40 or 80). An arc whose references still miss at a step of an eightieth of the slew is left out.

Refinement is costly, so its result is committed in index/. A run on a committed index simulates that grid at its step, the centres and the references only. When the index or its step changes, the command writes the new index and fails, so that you commit it and every later run of the same commit uses the same grid. An arc that still misses at 12 points per axis is left out of the written library, and the command fails until the arc stands in signoff/pending under the key `arc:CELL/CORNER/INPUT-OUTPUT` with its measured error. When every arc of an output is left out, the whole cell leaves the library. The command then writes no CELL.lib, removes one left by an earlier run, and fails until the cell stands in signoff/pending under `jetrim:liberty:CELL/CORNER/present` with its measured error, in place of its arc rows.

Pin capacitance is the charge drawn from the input source over each whole input edge (100 ps slew) divided by the supply, with a second instance of the cell loading the output. The hold after each edge starts from the arc's tables at that slew and the smallest load, and doubles at most three times until the output settles within 1%.

## Sign-off

signoff/jetrim.toml judges the Liberty. It gives each built corner its merged library and compares the committed sample samples/clkinv_2_tt_025C_1v20.lib with each fresh build. signoff/benches.toml holds the rows of the fit, ring and jitter benches, which judge models that no Liberty carries. CI runs both whole, and prints signoff/pending first.

## Tests

`make unit` runs the unit tests through ctest. Five of them run ngspice and need the extracted netlists from `make extract`:

| test | what it compares |
|---|---|
| Simulation.HeaderAgreesWithLibStatement | one point with the direct includes against the `.lib` statement, to 0.1% |
| Simulation.IntegratedAcCapacitanceMatchesCharge | the low-frequency AC input capacitance of clkinv_2, integrated over a DC sweep of the input, against the charge over a slow ramp and against the written capacitance, to 5% |
| Simulation.TruthTablesMatchHandWrittenOnes | the simulated truth tables of clkinv_2 and clkinv_8 against the hand-written ones in tests/cases/truth |
| Simulation.ReferenceStepAgreesWithAMuchFinerOne | the production step, a tenth of it and a hundredth of it at the grid corner where the step errs most, at 1.8 V and 0.9 V |
| Simulation.UnsettledPointFailsWithItsOwnMessage | a point whose window cannot settle, which must stop the run with a message naming it |

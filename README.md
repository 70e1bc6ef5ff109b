# jetrim

jetrim characterises sky130_fd_sc_hd clock cells at supply and temperature points where the kit ships no Liberty corner. It writes SPICE decks from templates, runs ngspice in batch mode with control scripts that loop over all points of a run inside one session, measures the results and writes NLDM Liberty that OpenSTA and Yosys read. Every number in a written library comes from the project's own ngspice runs on the extracted cell netlists.

jetrim builds `jetrim corners`, `jetrim lib`, `jetrim merge`, `jetrim waveform`, `jetrim curves` for the plots, the paths bench `jetrim paths`, the drive check `jetrim pins`, the device fit `jetrim fit` and its bench `jetrim playback` so far. It characterises the library's six cells (clkinv_2, clkinv_8, clkbuf_4, clkdlybuf4s25_1, inv_6 and nand2_4) at the seven corners of the locked corner table and at corners of your own, and fits the modified alpha-power law of five 1.8 V devices (nfet_01v8, pfet_01v8_hvt, pfet_01v8, nfet_01v8_lvt and pfet_01v8_lvt) at the same corners. The ring oscillator and the jitter commands are not built yet. signoff/pending lists every part of the library and every bench that is not built or not met, and every device that the fit leaves out at a corner.

## Set-up

You need these tools on PATH:

| tool | used for |
|---|---|
| ngspice | every simulation |
| OpenSTA (`sta`) | reading the written Liberty, in a unit test and in sign-off |
| Yosys, with its ABC | reading the written Liberty in sign-off, and the mapping check |
| `signoff` | extracting the cell netlists, and the project's sign-off |

The process kit is read from `$PDK_ROOT/sky130A`.

The build uses CMake and Debian's packages of CLI11, fmt, nlohmann-json, toml++, Eigen and GoogleTest, and `make plots` uses gnuplot. .ci/packages lists every Debian package that the build and CI need, one a line. Each time you run `make`, it asks dpkg-query whether they are installed, and when one is missing it runs .ci/install_packages before it builds. The script installs the missing packages with apt-get, directly when you are root and through sudo otherwise. Without either it stops with one line that names the missing packages. You can also run `.ci/install_packages` yourself, and `.ci/install_packages --check` reports a missing package without installing it. .ci/run installs from the same list.

The build compiles through ccache, and keeps its cache in build/ccache. ccache hashes the paths under the project's root relative to it, so a copy of the project made with its build folder, such as a planted fault's, compiles only the files that differ from the original. When ccache is missing, `make` installs it with the other packages or stops as above. A plain `cmake` configure without ccache says so in one line and compiles every file. `make clean` removes the cache with the rest of build/. The unit test Build.CopyHitsCache compiles one file in a scratch copy of the sources, copies that folder to another path, and requires a cache hit there and a miss once the file changes.

These commands cover normal use:

| command | what it does |
|---|---|
| `make` | builds jetrim, extracts the cells with `signoff extract`, measures each built corner's driver waveform, characterises the six cells at the built corners and merges one library per corner |
| `make extract` | extracts the six cells of the library into build/extracted |
| `make unit` | builds and runs the unit tests |
| `make cases` | runs the ring case and the range row case on each corner's library |
| `make fit` | fits the five 1.8 V devices at every corner into build/fit/CORNER |
| `make plots` | draws each fit's points, model and held-out error, and each cell's delay and transition against load at each corner, with gnuplot into build/plots (not run in CI) |
| `make map` | maps a small design onto each corner's library and proves it equal to its RTL |
| `make check` | runs the unit tests, `make`, the fits, the ring case and the fit hand check, the mapping check and both signoff configurations |
| `make bench-user-corner` | times the six cells at a corner of your own, 1.65 V and 85 C, from scratch in a copy of the project (not run in CI) |

`make` builds the binary at build/cmake/jetrim. The examples below call it `jetrim`, as if build/cmake were on your PATH. `make` rebuilds the binary when a file under src/ or CMakeLists.txt changes, and then characterises every cell again, because each library depends on the binary. A second `make` with nothing changed does nothing, and `.ci/check_make_idle` checks this on a built tree. It passes only when `make -q all` finds nothing to do, and otherwise lists the commands that make would still run. CI runs it after `make check`.

### Building a subset

`CELLS` and `CORNERS` choose what `make` builds. Both take short cell names and corner names of the locked table, separated by spaces:

```
$ make CELLS="clkinv_2 nand2_4" CORNERS=tt_025C_1v20
```

This builds the binary, extracts the six cells, measures the driver waveform of tt_025C_1v20, characterises clkinv_2 and nand2_4 there and merges build/lib/jetrim_tt_025C_1v20.lib from them alone. It also fits the five devices at tt_025C_1v20, because `make` builds the fits of CORNERS too. `make libs` leaves the fits out, and `DEVICES` chooses the devices of `make fit`. `make plots` and `make closure` take the same variables. A corner's library built from a subset holds only those cells, until a later `make` with more cells builds them and merges it again.

### Version

Every library that `jetrim lib` or `jetrim merge` writes gives jetrim's version in its header comment, and `jetrim --version` prints it. The version is the short hash of the commit that jetrim was built from, such as 53045d4, followed by `-modified` when the work tree held changes that git reports (untracked files included). cmake reads it with git when it configures the build, which `make` does whenever a file under src/ or CMakeLists.txt changes, and writes it into one generated source, build/cmake/generated/version.cpp. A new version therefore recompiles that file alone, and a planted fault's copy compiles its patched file and the version file and takes every other object from the cache. When git is missing, cannot run or finds no repository whose root is the source folder (a copy of the sources without .git, for example), the version is `unknown` and the build goes on. A commit made after the last build leaves the binary's version unchanged until a source changes. The unit tests Build.VersionNamesTheCommit and Build.VersionRecompilesAlone check both rules on scratch copies of the sources.

Only a last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending, and the library is not signed off.

### Run times

These figures come from runs given in the results page "Results", sections Timing along paths, Seven corners, Characterisation, Device fits, Corner ranges, A corner of your own and Budget. CI14, CI16, CI21 and CI24 ran .ci/run on two cores. RR1 refined all 42 indices on each corner's own range with five jobs. KN5 ran `make fit` on two cores. UC2 ran `make bench-user-corner` on eight cores. T2 refined the indices of clkbuf_4, clkdlybuf4s25_1, inv_6 and nand2_4 at both built corners. T1 ran `jetrim lib` for all six cells at all seven corners, four runs at a time beside other work, before the measured driver waveform.

| run | work | time |
|---|---|---|
| CI24 | `.ci/run` on six cells and five devices at seven corners, with the build, the unit tests, the driver waveforms, the closure check, the fits, the library cases, the mapping check, sign-off with the fit, paths and pins benches, and both faults through ccache | 40 min on two cores |
| CI24 | the Liberty stage, seven waveforms and 42 cell and corner pairs on their own ranges | 731 s on two cores |
| RR1 | refining all 42 cell and corner pairs on their own ranges, waveforms included | 17 min with five jobs, once |
| CI21 | `.ci/run` on six cells and five devices at seven corners, with the build, the unit tests, the driver waveforms, the fits, the ring case, the mapping check, sign-off with the fit bench, and the VPB and lvt faults | 51 min on two cores |
| KN5 | `make fit`, five devices at seven corners, each swept at every gate step of its window and from the knee at every half step | 36.9 s on two cores |
| CI21 | the fit bench, each written device swept again and three playback inverters, at seven corners, with the paths and pins benches | 474 s on two cores |
| CI16 | `.ci/run` on six cells at seven corners, with the build, the unit tests, the driver waveforms, the ring case, the mapping check, sign-off and the VPB fault | 34 min on two cores |
| CI16 | the Liberty stage, seven waveforms and 42 cell and corner pairs | 750 s on two cores |
| CI14 | the driver waveform of one corner | 14.7 s and 17.3 s in ngspice |
| CI14 | one cell at one corner on its committed index | 11.5 to 56.5 s in ngspice |
| UC2 | `make bench-user-corner`, six cells at tt_085C_1v65 from scratch, refined and written in one run each | 112 s on eight cores |
| T1 | the longest single run, nand2_4 at tt_025C_0v90 | 99 s in ngspice |
| T1 | six cells at seven corners on committed indices, projected | about 19 core minutes |
| T1 | refining the 38 cell and corner pairs that had no committed index, by halving intervals only | 1555 s, once |
| T2 | refining the eight pairs of the four newer cells, with re-spacing | 525 s, once |

Two more figures come from runs outside the results page. In the new-user trial of the third review, `make` built all seven libraries on a fresh clone of commit 9a5fa41 in 27 min 49 s on one core. One run of `make -j 2 unit` on commit 53045d4, pinned with `taskset -c 4-5` to two cores of an 8-core machine that other builds shared, took 8 min 25 s. It started after `make binary` with an empty compiler cache, so it compiled the unit and library tests in 4 min 48 s and then ran the unit tests one at a time in 3 min 37 s.

## Listing the kit's corners

Run `jetrim corners` before you choose a corner. It reads the operating_conditions of every shipped Liberty file of sky130_fd_sc_hd:

```
$ jetrim corners
corner                  process  VDD (V) temp (C)  file
ff_100C_1v65                 ff     1.65    100.0  sky130_fd_sc_hd__ff_100C_1v65.lib
...
tt_025C_1v80                 tt     1.80     25.0  sky130_fd_sc_hd__tt_025C_1v80.lib
tt_100C_1v80                 tt     1.80    100.0  sky130_fd_sc_hd__tt_100C_1v80.lib
16 shipped corners of sky130_fd_sc_hd in /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd
```

The kit ships ff_n40C_1v95 and ss_n40C_1v60 a second time as _ccsnoise files. Each corner is listed once, from its plain file, and two files that give one corner different conditions stop the command.

## Characterising a cell

`jetrim lib` writes one Liberty file per cell and corner. A run on the committed index at tt_025C_1v20, without `--waveform`, measures the corner's driver waveform first and prints this:

```
$ jetrim lib --cells clkinv_2 --corner tt_025C_1v20
sky130_fd_sc_hd__clkinv_2 at tt_025C_1v20
sky130_fd_sc_hd__clkinv_2 tt_025C_1v20 range: max_transition 4.5 ns, read from the committed index files
sky130_fd_sc_hd__clkinv_2 tt_025C_1v20 driver waveform: 100 slews from 0.01 to 4.5 ns in 6 index files of index
sky130_fd_sc_hd__clkinv_2 tt_025C_1v20 driver waveform: swept 14 loads up to 1000 fF, and with no capacitor the stage output falls in 58.18 ps and rises in 85.74 ps
sky130_fd_sc_hd__clkinv_2 tt_025C_1v20 driver waveform: first estimate of 129 rows, 129 within 2% of their slew
sky130_fd_sc_hd__clkinv_2 tt_025C_1v20 driver waveform: measured 100 rows per edge (143 transients, 25.8 s in ngspice, loads up to 630.3 fF)
sky130_fd_sc_hd__clkinv_2 tt_025C_1v20: Y = (!A)
sky130_fd_sc_hd__clkinv_2 tt_025C_1v20 A to Y: deck 0 done, 2 of 2 calibration points at the smallest load
sky130_fd_sc_hd__clkinv_2 tt_025C_1v20 A to Y: deck 1 done, 2 of 2 calibration points at the largest load
sky130_fd_sc_hd__clkinv_2 tt_025C_1v20 A to Y: calibrated at the four corners, 4 transients in 1.0 s
sky130_fd_sc_hd__clkinv_2 tt_025C_1v20 A to Y: deck 2 done, 56 of 56 grid points
sky130_fd_sc_hd__clkinv_2 tt_025C_1v20 A to Y: grid 8x7 simulated at a step of the slew over 20
sky130_fd_sc_hd__clkinv_2 tt_025C_1v20 A to Y: deck 3 done, 22 of 22 centre points
sky130_fd_sc_hd__clkinv_2 tt_025C_1v20 A to Y: deck 4 done, 4 of 4 reference points
sky130_fd_sc_hd__clkinv_2 tt_025C_1v20 A to Y: negative_unate sense, index 8x7, step the slew over 20, 86 points, 86 transients in 7.4 s (1.6 s in references), worst centre 0.54, simulator 0.03
sky130_fd_sc_hd__clkinv_2 tt_025C_1v20 A: delay-effective capacitance rise 4.455 fF, fall 3.619 fF; whole edge rise 4.924 fF, fall 4.916 fF
sky130_fd_sc_hd__clkinv_2 tt_025C_1v20: wrote build/lib/tt_025C_1v20/sky130_fd_sc_hd__clkinv_2.lib (86 transients, 7.4 s in ngspice)
```

Every line names the cell and the corner, and goes out whole and at once, so lines from several runs under `make -j` never mix within a line. A line follows each finished deck with the points done of the step's total. A deck that runs longer than 15 s also reports its points so far, about every 15 s, as `deck 2 running, 57 of 120 grid points`. With `--jobs 2` or more, each deck line names its worker folder (`deck 2 in w1 done`).

By default jetrim reads each cell's netlist from build/extracted, which `make extract` writes. Run `make extract` (or `make`) once before you run `jetrim lib` yourself, because a missing netlist stops the command.

Every deck drives the cell's inputs with the corner's measured driver waveform. `make` measures it first with `jetrim waveform` and passes it as `--waveform build/waveform/CORNER.txt`. Without `--waveform`, `jetrim lib` measures the waveform itself at each corner before its cells, from the index files of that corner. A waveform file measured at another corner, or at other conditions under the same name, stops the command (see Measuring the driver waveform).

You name the corner in one of two ways. `--corner NAME` takes a corner of signoff/jetrim.limits.toml, the locked corner table, or a name in the kit's form, such as tt_060C_1v35. Otherwise `--vdd`, `--temp`, `--process` (default tt) and `--rbb` (default 0) build the corner and its name in the kit's form, such as tt_025C_1v20, with _vpb1v50 added when the n-well sits 0.3 V above the supply. A name that disagrees with `--vdd`, `--temp`, `--process` or `--rbb` stops the command.

A name in the kit's form holds its conditions exactly. Its supply and VPB are whole steps of 10 mV, its temperature a whole number of degrees C, written as n40C below zero. A value between these steps is refused before any simulation, with or without `--corner`, so that two conditions never share a name, an index or a library:

```
$ jetrim lib --cells clkinv_2 --vdd 1.354 --temp 60.4
jetrim: --vdd 1.354 V lies between the 10 mV steps of a corner name and would share the name tt_060C_1v35 with 1.35 V, so give the supply in whole 10 mV
```

A name that is neither in the table nor in the kit's form stops the command with one line, which gives the name in the kit's form when the conditions can be read from it (tt_060C_1v35 for tt_60C_1v35).

`--vdd lo:hi:step` sweeps the supply, with both ends included, and gives one corner per supply. `jetrim lib --cells clkinv_2 --vdd 0.9:1.8:0.3 --temp 25` characterises clkinv_2 at tt_025C_0v90, tt_025C_1v20, tt_025C_1v50 and tt_025C_1v80. When hi is not a whole number of steps above lo, the last corner sits at hi itself. Each corner of a sweep writes into its own folder, build/lib/CORNER by default, or DIR/CORNER under `--out DIR`. A sweep takes `--temp` and no `--corner`. Every supply of a sweep must lie on a 10 mV step, so a step such as 0.025 V is refused before any simulation.

| option | meaning |
|---|---|
| `--cells` | short or full cell names, comma separated |
| `--corner` | a corner of the locked table, or a name in the kit's form |
| `--vdd`, `--temp`, `--process`, `--rbb` | the corner's supply (one value or a sweep lo:hi:step), temperature, process section and n-well bias |
| `--kit` | kit root, default `$PDK_ROOT/sky130A` |
| `--header` | a model header to include instead of the kit's `.lib` section |
| `--netlist` | the netlist of the one cell given, default build/extracted/CELL.spice |
| `--out` | output folder, default build/lib/CORNER, with one folder per corner under it for a sweep |
| `--index` | folder of index files, default index, and build/index for a corner of your own |
| `--waveform` | the corner's driver waveform file from `jetrim waveform`, measured in the run when not given |
| `--jobs` | ngspice processes per arc, default 1 |

| output | holds |
|---|---|
| build/lib/CORNER/CELL.lib | one complete library with the cell, written under a temporary name and renamed |
| build/lib/CORNER/CELL.json | transients and ngspice seconds (with the calibration and the references apart), the step divisor, the worst centre share, the simulator's share at each grid corner and any left-out arc or cell, written last and only when the cell's run succeeds |
| index/CELL/CORNER.idx | the refined index of each arc at a corner of the table, committed, with the command that made it |
| build/index/CELL/CORNER.idx | the refined index of each arc at a corner of your own, in the same form |
| build/runs/lib/CORNER/CELL/wN | each ngspice process's deck, .spiceinit, log and results |

### The committed index and a corner of your own

The first run of a cell at a corner of the locked table that has no index in index/ refines the kit's index, writes index/CELL/CORNER.idx and writes no library. It goes on with the other cells and corners and then exits with status 1. Commit the index file and run the same command again, which then writes the library. This way every CI run of a commit uses the same grid.

A corner outside the table is your own. Its first run refines the kit's index, writes it to build/index/CELL/CORNER.idx and writes the library in the same run, with status 0. It never writes into index/, and `--index index` for such a corner is refused. A later run reads the index from build/index, and writes it again, together with the library, when a centre point misses. A cell that misses at a corner of your own is left out of the library and named on the terminal and in its report, since signoff/pending lists the locked corners only.

To build clkinv_2 and nand2_4 at 1.35 V and 60 C, give the name alone:

```
$ jetrim lib --cells clkinv_2,nand2_4 --corner tt_060C_1v35
```

`--corner tt_060C_1v35 --vdd 1.35 --temp 60` and `--vdd 1.35 --temp 60` build the same corner.

### Building a subset with make

`make` builds the cells in CELLS at the corners in CORNERS, by default the library's six cells at the seven corners of the table. Give either list with commas or with spaces in quotes, and name a corner of your own in the kit's form:

```
$ make CORNERS=tt_060C_1v35 CELLS=clkinv_2,nand2_4
$ make CORNERS="tt_025C_1v20 tt_025C_0v90" CELLS=clkinv_2 libs
```

The first measures the driver waveform of tt_060C_1v35, characterises both cells in one run each and merges build/lib/jetrim_tt_060C_1v35.lib, then fits the devices there (the target `libs` leaves the fits out). make reads the table's names from signoff/jetrim.limits.toml, and takes the index files of a corner of your own from build/index. The waveform depends on the corner's index files, so a second `make` measures it again on the refined slews and runs the corner's cells again on their indices in build/index.

### Interrupting a run

Ctrl-C (SIGINT) or SIGTERM, sent to jetrim alone or to its process group, stops jetrim and kills every ngspice it started, each of which runs in a process group of its own. No library, report or index is renamed into place after the signal, so make and signoff never take a half-made file as built. jetrim prints one line saying that it was interrupted and ends with the signal itself. A shell shows this as status 130 after SIGINT and 143 after SIGTERM, 128 plus the signal's number.

### Refused input

jetrim checks its input before it starts any simulation, and stops with one line that names the input and what is wrong. It refuses:

- a cell that `--cells` names more than once, where a short and a full name count as one (`clkinv_2,sky130_fd_sc_hd__clkinv_2`)
- a supply of zero or less, or above 1.95 V, the kit's highest for its 1.8 V devices, also as one value of a sweep
- a temperature at or below absolute zero (-273.15 C), or one that is not a finite number (`nan`, `inf`)
- an n-well bias `--rbb` that puts VPB, the supply plus the bias, below 0 V or above that highest supply
- a sweep with a value that is not a finite number
- an output that cannot be written
- an unknown command, which the line names together with the commands there are

The outputs checked are the `--out` folder of `lib` and `fit`, the `--out` file of `waveform`, the `-o` file of `merge`, the index folder of each cell that has no index yet at the corner, and the run folders under build/runs. jetrim creates each folder and writes and removes a temporary file in it, and a failure names the path and the reason in plain words, such as a file standing in the way or no permission to write there.

### A slow or stalled deck

When no point of a running deck has finished for 30 s, jetrim prints a line on standard error that names the deck, the point it waits on and the time it has waited, and prints it again after each further 30 s:

```
DECK: no point has finished for SECONDS s, still waiting on point N (interrupt the run if ngspice has stalled)
```

A point counts as finished when the deck writes its results line or starts its next point. The line only informs you, since every limit of a run is a count and nothing is stopped for time. A long point, such as a one-point deck at 0.9 V, may print a few such lines and still finish. If the lines keep naming the same point long past what its neighbours took, stop the run as described above.

### Special cases

At a shipped corner the command says that the kit ships it, because such a library serves only the comparison with the kit's tables. A temperature outside -40 to 125 C is reported as extrapolated on the terminal and in the Liberty header comment.

## Merging a corner

`jetrim merge build/lib/CORNER/*.lib -o build/lib/jetrim_CORNER.lib` joins the cell files of one corner. The headers must agree apart from the table templates, two templates of one name must agree, and the cells are sorted by name. Every table must fill its index. A missing row, a row with too few or too many values, an empty value (`,,`) or a value that is not a number stops the merge with one line naming the file, the line and the cell.

The merged header comment keeps the lines that every file holds, names the merged files and the version of the jetrim that merged them, and then gives each file's own lines under its cell. Each cell's command therefore stands in the merged library. Two cells written at tt_025C_1v20 with one waveform file, each by its own `jetrim lib --out build/merge_example`, and merged with `jetrim merge build/merge_example/sky130_fd_sc_hd__clkinv_2.lib build/merge_example/sky130_fd_sc_hd__nand2_4.lib -o build/merge_example/jetrim_tt_025C_1v20.lib` give this header:

```
/*
 * Library jetrim_tt_025C_1v20 generated by jetrim
 * jetrim version: 53045d4
 * Operating point tt_025C_1v20: process tt (1), 1.2 V, 25 C, VPB 1.2 V
 * models: .lib tt of libs.tech/combined/sky130.lib.spice in kit sky130A
 * driver waveform: clkinv_2_stage, measured at this corner
 * Merged by jetrim version 53045d4 from sky130_fd_sc_hd__clkinv_2.lib, sky130_fd_sc_hd__nand2_4.lib
 * sky130_fd_sc_hd__clkinv_2:
 *   command: jetrim lib --cells clkinv_2 --corner tt_025C_1v20 --waveform build/merge_example/waveform.txt --out build/merge_example
 *   netlist: sky130_fd_sc_hd__clkinv_2.spice
 * sky130_fd_sc_hd__nand2_4:
 *   command: jetrim lib --cells nand2_4 --corner tt_025C_1v20 --waveform build/merge_example/waveform.txt --out build/merge_example
 *   netlist: sky130_fd_sc_hd__nand2_4.spice
 */
```

A cell file written by another version keeps its version line under its cell in the same way.

## Plotting the tables

`make plots` draws, for each cell of CELLS at each corner of CORNERS, its cell_rise, cell_fall, rise_transition and fall_transition against load at three input slews, the first, the middle and the last point of each arc's slew axis. The plots are build/plots/liberty/CELL_CORNER.png. At tt_025C_1v80 the kit's own tables, read from its shipped sky130_fd_sc_hd__tt_025C_1v80.lib when the plot is drawn, stand beside at the same slews, so that you can compare the two without any copy of the kit's tables in the repository. `PLOT_SHIPPED` names other corners the kit ships for the same comparison.

The data come from `jetrim curves --lib LIBRARY --cell CELL --out DIR`, which writes each timing arc's four tables at those slews as gnuplot data and, with `--shipped CORNER`, the kit's library of that corner beside. A missing library or cell stops the command and the plot with one line. The guide "Plots" in the plots folder gives the options, the data files and the faults that stop them. The tests Curves.*, Command.Curves* and Plots.* run the command and the plot on hand-written libraries in tests/cases and on the kit's shipped library.

## Measuring the driver waveform

`jetrim waveform --corner NAME` measures the driver waveform of a corner and writes it to build/waveform/CORNER.txt (`--out FILE` chooses another). The file names its corner and gives the conditions it was measured at in one line, such as `conditions process tt vdd 1.35 temp 60 rbb 0`. `jetrim lib --waveform FILE` compares the name and each condition with the corner's and stops on any difference. A file without the line, as written before it existed, a garbled line and a name that does not state the line's values exactly stop it too, so measure an older file again. The waveform is named clkinv_2_stage and has one row per input slew for each edge, thirteen times at the shares 0, 0.1, ..., 0.9, 0.95, 0.98 and 1 of the swing. A run at tt_025C_1v80 prints this:

```
sky130_fd_sc_hd__clkinv_2 tt_025C_1v20 range: max_transition 4.5 ns, read from the committed index files
sky130_fd_sc_hd__clkinv_2 tt_025C_1v20 driver waveform: 100 slews from 0.01 to 4.5 ns in 6 index files of index
sky130_fd_sc_hd__clkinv_2 tt_025C_1v20 driver waveform: swept 14 loads up to 1000 fF, and with no capacitor the stage output falls in 58.18 ps and rises in 85.74 ps
sky130_fd_sc_hd__clkinv_2 tt_025C_1v20 driver waveform: first estimate of 129 rows, 129 within 2% of their slew
sky130_fd_sc_hd__clkinv_2 tt_025C_1v20 driver waveform: measured 100 rows per edge (143 transients, 25.8 s in ngspice, loads up to 630.3 fF)
```

The slews are every index_1 value of every arc in the index files of the corner (index/CELL/CORNER.idx, build/index/CELL/CORNER.idx for a corner of your own, or under `--index DIR`), with values equal to 1e-9 relative taken as one, so that every slew of every table has its own row. Between them come rows a twentieth of a decade apart, so that a slew between two index values, such as a centre point, finds a row of nearly its own shape. A corner with no index yet takes the slews of the kit's own index of every cell folder under index/ (under `--index DIR` for a corner of the table), moved onto the corner's range (see Corner ranges and closure), with the same rows between. Commit the refined indices that `jetrim lib` then writes, and `make` measures the waveform again on their slews.

Each row is the output of a clkinv_2 stage. A 50 ps ramp drives one clkinv_2, which drives a second, whose output drives the stage. The stage output carries the input of a fourth clkinv_2 and a capacitor, and the fourth clkinv_2 drives a fifth, as a load inverter does in a real circuit. One transient gives both output edges. The capacitor sets the output's 20% to 80% time (the slew thresholds of the kit's library, divided by its derate) to the row's slew. A sweep of loads, from no capacitor up in four steps a decade until both edges are slower than the slowest row, gives a first estimate of each row's load by interpolation in log-log. A row is accepted when its achieved slew lies within 2% of its slew, and its load is corrected at most four times, otherwise the command stops with the row. A slew faster than the stage makes with no capacitor takes that fastest shape.

Each edge is read from the samples that ngspice writes with wrdata. It starts at the last instant within 0.1% of its starting rail, because the input first kicks a lightly loaded output the wrong way, so that with no capacitor a falling edge first rises above the supply. Shares 0.1 to 0.98 are the first crossings after that start and share 1 is the first crossing of 99% of the swing. The shares 0.95 and 0.98 follow the slow tail, which still drives the next stage at a low supply. A falling edge counts its share from the supply down. The times of each row are scaled so that the row crosses its slew thresholds its own slew times the derate apart, starting at 0. The file's comments give the command and, for each row, the load used and the slew it achieved. The run folders are build/runs/waveform/CORNER/sky130_fd_sc_hd__clkinv_2/wN, one per ngspice process, w0 for the sweep, w1 for the first estimate and one more for each correction.

## Timing a path

`jetrim paths --corner CORNER --lib LIBRARY` checks a written library on three timed paths, each on the extracted netlists of its cells and behind a clkinv_2 driver stage that a straight ramp with a 50 ps slew drives.

| path | stages behind the driver | side loads | fixed loads |
|---|---|---|---|
| chain | clkbuf_4, clkinv_2, clkinv_8, nand2_4 with B held at the supply, inv_6, clkdlybuf4s25_1 | none | 20 fF on the last output |
| fanout | clkbuf_4, clkinv_2 | three more clkinv_2 on the clkbuf_4 output | 5 fF on each clkinv_2 output |
| small_large | clkinv_2, clkinv_8 | none | 5 fF on the clkinv_8 output |

The fanout path gives clkbuf_4 a fanout of four, with the three side loads loaded as the timed clkinv_2 is. The small_large path has a clkinv_2 drive a lightly loaded clkinv_8, whose output switches while its input is still moving. ngspice simulates both edges of each path in one transient with gear integration and a maximum step of 1 ps. It measures the 50% delay of each stage and of the whole path from the driver stage's output, and the 20% to 80% slew of every node along the path. sta/paths.tcl then times the same path without the driver in OpenSTA, with the driver output's slew of each edge as that edge's input transition and the same loads. Both tools start at the driver stage's output, so the first timed cell sees a real cell's waveform in each.

The command prints its figures alone on standard output, one `name = number` line each, and its progress on standard error. Each figure of a path begins with the path's name, and rise or fall names the edge at the driver output.

| figure | meaning |
|---|---|
| worst_error_pct | the largest magnitude of any path's whole-path error, on either edge |
| worst_stage_error_pct | the largest magnitude of any stage's delay error |
| worst_slew_error_pct | the largest magnitude of any node's slew error |
| chain_rise_error_pct | the signed error of OpenSTA against ngspice for the whole path |
| chain_rise_ngspice_ps, chain_rise_sta_ps | the whole path's delay in each tool |
| fanout_stage1_clkbuf_4_fall_error_pct | the signed error of one stage's delay |
| fanout_stage1_clkbuf_4_fall_slew_error_pct | the signed error of OpenSTA's slew at that stage's output against ngspice's slew divided by the library's derate |

signoff holds worst_error_pct to 10%. The stage and slew errors are reported and not gated, because one pin capacitance for each edge cannot carry the charge that a receiver pulls back through its gate-drain capacitance while its output switches, so they are large where such a receiver sits. As a hand check, the stage delays that ngspice measured along each path must add up to its path delay within 0.1%. On the fanout path the check follows the timed clkinv_2.

The library must hold all six cells with their pins. The load of every net (the capacitances of the input pins on it and its fixed load) must lie inside the load index of every table of the pin that drives it and at or below that pin's max_capacitance, otherwise the command stops with one line that names the net, the path and the limit. A failed measure, a node that has not settled within 1% of its rail after three doublings of its window, an OpenSTA line that starts with Error or Warning, and a figure line that cannot be read each stop the command with one line. `--netlist FILE` takes one netlist with all six cells in place of build/extracted, `--header FILE` a model header in place of the kit's, and `--step` another maximum step. Under signoff the run folders lie in signoff's own folder, under build/runs/paths/CORNER, one for each path and tool.

## Fitting a device

`jetrim fit` fits the modified alpha-power law, with a lambda graded by overdrive and a smooth near-threshold overdrive, to DC sweeps of one device at each corner. The user guide "Alpha-power device model" gives the model, its derivation, the method and the corrections of the printed paper. A run at tt_025C_1v20 prints this:

```
$ jetrim fit --device nfet_01v8 --corner tt_025C_1v20
nfet_01v8 tt_025C_1v20: W/L 0.42/0.15 um, I_D0 61.37 uA, window from 0.81 V, V_T,cc 0.624 V
nfet_01v8 tt_025C_1v20: V_T 0.8044 V, alpha 1.3710, K_s 0.000164, V_D0 0.2407 V, lambda 0.3586/V, g 0.656, n 2.329, K_r 0.0002538
nfet_01v8 tt_025C_1v20: saturation 1.23% (worst at V_GS 0.905 V, V_DS 0.2813 V), 1.23% on the held-out points alone; triode 34.48% and reverse 46.31%, reported and not gated
nfet_01v8: wrote build/fit/nfet_01v8.csv with 1 corners
```

One ngspice session per device and corner runs the transfer, output, knee, diode and reverse sweeps. The output sweeps cover every 10 mV gate step of the fit window in 10 mV drain steps. The fit sees nine of those levels, and every level between them is held out. The knee sweeps cover every 5 mV gate step of the window and run the drain from the data's knee in 5 mV steps. The fit sees the knee point of each of its nine levels, and every other point of the knee sweeps is held out. The third line gives the gated saturation error, the worst over the held-out and the fitted points with the point where it lies, and then the same over the held-out points alone. You name the corner as for `jetrim lib`, with `--corner NAME` or with `--vdd` (one value or a sweep lo:hi:step) and `--temp`, and `--process`, `--rbb`, `--kit` and `--header` work the same way. `--out DIR` replaces build/fit.

| output | holds |
|---|---|
| DIR/DEVICE.csv | one row per corner: the corner, W and L, whether the device is written and why not, K_t, K_s, K_r, alpha, V_T, V_D0, lambda, its grading exponent, the slope factor n, the paper's K_s (empty when V_T is at or above V_DD), the saturation error over the held-out and fitted points, and the held-out triode and reverse errors |
| DIR/DEVICE_CORNER.sp | for each written corner, the playback subcircuit jetrim_DEVICE (ports d g s b) with one B-source |
| DIR/DEVICE_CORNER_points.csv | every point of the fit and the held-out points, the knee sweeps among them, with the model's current beside each, for `make plots` |
| build/runs/fit/CORNER/DEVICE/w0 | the sweep deck, its .spiceinit, log and wrdata files |

A device whose fit lies outside the model or misses the 5% gate on its saturation points is not written at that corner. The gate takes the fitted points as well as the held-out ones, because the points beside a fitted point are points the fit never saw. Its row keeps the measured errors and no constants, and it stands in signoff/pending as fit:DEVICE/CORNER.

`jetrim playback --corner NAME` is the fit bench. It reads the corner's fit files from build/fit/NAME (or `--fits DIR`), sweeps each written device again and prints DEVICE_sat_pct, the worst saturation error of the written constants over the held-out and fitted points. It then plays back the hd, svt and lvt inverters against their transistor netlists and prints FLAVOUR_playback_ratio, the worst delay error as a share of the larger of 5% and 2 ps. The hd inverter is clkinv_2 on its extracted netlist, and the svt and lvt inverters are the project's netlists in cells/. Each output edge is played back with its own capacitances measured on the transistor inverter, as the user guide describes. The command also prints each written device's held-out triode and reverse errors, which no row gates. It stops before any simulation when signoff/pending disagrees with what is written.

## How the tables are made

The model header is the kit's `.lib PROCESS` section of libs.tech/combined/sky130.lib.spice, written as direct includes with absolute paths, because ngspice parses the `.lib` statement itself several times slower. The supplies come from one supply set of the corner (VPWR at VDD, VGND and VNB at 0, VPB at VDD plus rbb), and every deck template takes its rails from it.

A DC deck applies every input vector and writes the function of each output as a sum of products. An output between 10% and 90% of the supply stops the run. Each input that switches an output gives an arc, and every sensitising state of the other inputs is simulated. The unconditional arc holds the slowest of them at each point.

Each input edge is the corner's measured driver waveform (see Measuring the driver waveform), which the library also writes as normalized_driver_waveform, clkinv_2_stage_rise and clkinv_2_stage_fall. A slew takes the row whose slew lies nearest, the lower one on a tie, scaled in time so that the edge crosses its slew thresholds the slew times the derate apart. signoff drives its own runs by the same rule and does not blend rows, and every slew index value of every table at the corner has its own row, so a grid point gets the shape made at its slew and a centre point between two slews the shape of the nearer. Without a waveform, as in some unit tests, the edge is a straight ramp of the slew times the derate over the span of the slew thresholds. Delay runs from the input's 50% point to the output's 50% point, and slew from 20% to 80%. One transient serves both output edges of a point. It uses gear integration with a maximum step of a twentieth of the smaller expected output slew. Neither the delay nor the input ramp sets the step, because a delay near zero or a fast ramp held over a long settling window costs hundreds of thousands of steps for no accuracy. Each edge settles for its expected delay (none if negative) plus four expected output slews. That time is doubled, at most three times, until both edges lie within 1% of their rails, and a point that still has not settled stops the run with a message that names it.

The expected values come from the four corners of the grid, which are simulated first. The two smallest loads run with a fixed 10 ns window, and the two largest loads are then planned from them with delay and slew scaled up by the load ratio, which overstates both.

The index starts from the kit's own index for the cell. Refinement simulates the midpoints of each axis along the first, middle and last line of the other axis, and adds a midpoint where linear interpolation misses it by more than half the allowed error (the larger of 5% and 2 ps). An axis holds at most 12 points, and when it has room for fewer than the midpoints that miss, the largest misses join first.

Halving intervals keeps every point of the kit's index, needed or not, and an axis can fill before its worst interval is split. Refinement therefore re-spaces each axis once the midpoints are in. A re-spaced axis keeps its number of points and its two ends, and the points between them move so that every interval is expected to miss alike. Linear interpolation misses by about the square of the interval's width, so each interval takes a share of the axis in proportion to the square root of its midpoint's miss. A miss under a twentieth of the allowed error counts as a twentieth, so that a nearly straight stretch still keeps some points. An axis is re-spaced at most twice, and only when that is expected to lower its worst miss. The midpoints are then judged again.

The centres of the cells on both diagonals and in the last row and column are then simulated, and each must lie within 0.6 of the allowed error. A centre that misses is split on one axis only, the one whose midpoints on the cell's two edges miss more, because a point on the other axis hardly lowers it. When that axis is full it is re-spaced instead, and an arc whose full axis can no longer be re-spaced to a gain is left out.

At each of the four corners of the grid, a reference run with a tenth of the production step must agree within 0.2 of the allowed error. Where a corner misses, the step of the whole arc is halved, at most twice, and the arc is simulated again. The index file records the arc's step as `step_divisor` (20, 40 or 80). An arc whose references still miss at a step of an eightieth of the slew is left out.

Refinement is costly, so its result is committed in index/. A run on a committed index simulates that grid at its step, the centres and the references only. When the index or its step changes, the command writes the new index and fails, so that you commit it and every later run of the same commit uses the same grid. An arc that still misses at 12 points per axis is left out of the written library, and the command fails until the arc stands in signoff/pending under the key `arc:CELL/CORNER/INPUT-OUTPUT` with its measured error. When every arc of an output is left out, the whole cell leaves the library. The command then writes no CELL.lib, removes one left by an earlier run, and fails until the cell stands in signoff/pending under `jetrim:liberty:CELL/CORNER/present` with its measured error, in place of its arc rows.

Pin capacitance is delay-effective. rise_capacitance and fall_capacitance are the charge drawn from the input source up to the input's delay threshold (input_threshold_pct_rise or input_threshold_pct_fall) divided by the swing to it, with a second instance of the cell loading the output, and capacitance is their mean. Each input edge comes from the library's driver waveform at a 100 ps slew, or a straight ramp while there is none. The same run measures the charge over each whole edge divided by the supply, and the cell's report gives it under whole_edge_capacitance_pf beside capacitance_pf. Each input is measured in its own first arc, with the other inputs at that arc's sensitising levels, so nand2_4 has a capacitance for A and for B. The hold after each edge starts from the arc's tables at that slew and the smallest load, and doubles at most three times until the output settles within 1%.

A falling input reaches 50% before the cell's switching point, so it draws less charge up to its threshold than over its whole edge. In CI14 of the results clkinv_8 drew 15.78 fF up to 50% at tt_025C_1v80 against 22.11 fF over the whole edge, a factor of 1.40, so signoff's comparison of charge over the whole swing within a factor of 1.35 does not apply to the written value, and the drive check below stands in for it.

## Corner ranges and closure

Each corner has its own ranges, so that its library is closed: no output transition inside max_transition and the pin's max_capacitance passes max_transition. The kit's 1.8 V ranges do not serve a slower corner, where its tables would reach tens of nanoseconds of output transition against a max_transition of 1.5 ns.

The ranges are chosen once, when a corner's first index is refined, and stored in every index file of the corner:

| line | holds |
|---|---|
| `max_transition` | the corner's max_transition in ns |
| `stage_delay` | the delay of a clkinv_2 stage with no capacitor (the driver waveform's stage), at tt_025C_1v80 and at the corner, in s |
| `range_loads`, `range_rise`, `range_fall` | for each arc away from tt_025C_1v80, the output transitions in ns at the kit's loads in pF with the input at max_transition |

max_transition is the kit's 1.5 ns scaled by the ratio of the two stage delays and rounded up to two significant digits. Each arc's slew axis runs from the kit's first slew to max_transition, and its load axis from the kit's first load to the load at which the range row first reaches max_transition, linear between the row's loads and rounded up to two significant digits, never past the kit's last load. The points between keep their share of the kit's axis on a log scale before refinement moves them. At tt_025C_1v80 the axes and max_transition stay the kit's. A run on a committed index reads the ranges and never measures them again, so a build that slows a cell keeps its corner's grid. A corner without a committed index takes the ranges of the corner's other index files when there are some, else it measures the two stage delays first. A corner of your own reads and measures its ranges the same way, from its index files in build/index.

`jetrim lib` writes max_transition as default_max_transition and on every pin. Each output's max_capacitance is the largest load at which all its written transition tables, interpolated as OpenSTA does, stay at or below max_transition for every input transition up to max_transition, rounded down to six significant digits. The kit's own max_capacitance is not used even at tt_025C_1v80, because the kit set it where its own, slightly faster, tables meet 1.5 ns.

`jetrim closure LIBRARY...` checks written libraries. For every output pin and every timing arc it reads both transition tables at every index point inside the related input's max_transition and the pin's max_capacitance, and at those limits themselves. A bilinear table is greatest at the corners of its cells, so these points bound it. A table past max_transition prints one line naming the cell, the pin, the related pin, the table and the point, and the command ends with status 1. A missing max_capacitance, max_transition or transition table, or a limit that lies past the table's index, where OpenSTA would extrapolate, stops it as well. `make closure` runs it on every corner's library, and `make check` runs that stage after the libraries.

## Drive check

`jetrim pins --corner NAME --lib LIBERTY [--netlist FILE] [--header FILE]` is the second simulation of the written pin capacitance. For each cell of the library and each input pin, a ramp drives a clkinv_2 into a clkinv_2, and that edge drives a clkinv_2 stage. The stage drives the real pin, whose cell's output is loaded by a second instance and whose other inputs sit at a sensitising level found from the written function (nand2_4's other input high). Two more copies of the chain drive a capacitor of the written rise_capacitance and one of the written fall_capacitance. The stage's delay from its input's to its output's delay threshold into a capacitor must agree with its delay into the pin within 5%, the pin's rising edge against rise_capacitance and its falling edge against fall_capacitance. Each cell is one deck of one point in build/runs/pins/CORNER/CELL/w0.

The command prints `CELL_PIN_EDGE_error_pct = X` for each cell, pin and edge (signed, positive when the capacitor is slower) and `worst_drive_error_pct = X`, the largest magnitude, which signoff reads as pins.worst_drive_error_pct in bench pins of signoff/benches.toml. It stops with one line on a library of another corner, a missing pin capacitance or function, a missing cell netlist, a failed measure or an output that does not settle. Netlists come from `--netlist`, one file holding every cell and clkinv_2, or else build/extracted/CELL.spice.

## Mapping check

`make map` checks that Yosys maps a design onto each built corner's library and that the mapped netlist does what the design says. For each corner in CORNERS, yosys/map.sh maps tests/cases/map/comparator.v, a four-bit magnitude comparator, onto build/lib/jetrim_CORNER.lib with `abc -liberty`. The netlist must hold the comparator module and the library's cells only, with no Yosys internal cell and no other module. Yosys then builds a miter of the netlist and the RTL, and `sat` proves that no input vector sets it. It does this twice. The first proof reads each cell's logic from its function in the library. The second reads it from the cell's hand-written truth table in tests/cases/truth, turned into a Verilog model by yosys/truth_models.py. Every output of the netlist therefore equals the RTL's for every input, under the functions the library states and under the cells' own truth.

The second proof catches a function written wrong. ABC maps onto the function as written, so a nand2_4 written as an AND gives a netlist that the first proof passes and the second fails. The proofs cover logic only and say nothing of timing. To prove a netlist that you mapped before under another library, run `yosys/map.sh --netlist NETLIST LIBRARY OUT`.

| result | holds |
|---|---|
| build/map/CORNER/mapped.v | the mapped netlist |
| build/map/CORNER/map.log | Yosys's log of the mapping |
| build/map/CORNER/prove.log | the cell check and the proof under the library's functions, with any counterexample |
| build/map/CORNER/truth_models.v | the cell models written from the hand-written truth tables |
| build/map/CORNER/prove_truth.log | the cell check and the proof under those models, with any counterexample |
| build/map/CORNER/cells.json | the netlist's cell counts and area from Yosys's `stat` |
| build/map/CORNER/report.txt | the cell counts and what was proved, written only when both proofs succeed |

The check prints one line and stops with a non-zero status when yosys is not on PATH, when a library is missing or does not parse, when a cell of the library has no hand-written truth table, when ABC refuses the library, when any other cell or module remains, when either proof finds an input vector on which the netlist and the RTL differ, and when a log holds no single proof result. ABC refuses a library of fewer than three cell classes, so each library needs an inverter, a buffer and nand2_4.

The tests Map.* run the check on a committed library and on planted faults, which tests/cases/map lists with the commands that wrote the library.

## Sign-off

signoff/jetrim.toml judges the Liberty. It gives each of the seven corners its merged library, compares the committed samples samples/clkinv_2_tt_025C_1v20.lib and samples/clkinv_2_tt_025C_0v90.lib with each fresh build, and plants the fault vpb_tied_to_vdd (see Planted faults). signoff/benches.toml holds the rows of the fit, ring and jitter benches, which judge models that no Liberty carries, of the paths bench, which times whole paths, and of the pins bench, which drives the written pin capacitance. The paths and pins rows hold at every corner. CI runs both whole, and prints signoff/pending first.

An accuracy check may stand in signoff/pending only as a part that is not built yet. The accuracy checks are signoff's arcs and reference checks in signoff/jetrim.toml, and the bench rows of held-out points, timed paths and written pin capacitance in signoff/benches.toml (fit_*, playback_*, paths, pins_drive and ring_sta). `.ci/check_pending` reads the list and fails, naming the line, on each such row whose reason does not begin with "not built yet". A key that reaches one of these checks through signoff's `*`, such as `benches:spec:*`, counts as well. The check also fails on any line that is not a key, two spaces and a reason, and on a key listed twice. Left-out arcs and cells stand under `arc:CELL/CORNER/INPUT-OUTPUT` and `jetrim:liberty:CELL/CORNER/present` with their measured error, and the check lets them stand. CI runs it on signoff/pending before `make check`, and the unit test PendingList.Cases runs it on the cases in tests/cases/pending/list_check.

## Planted faults

signoff's faults check applies each patch of tests/faults to a copy of the project, runs the fault's build there, and requires the named check to fail where the clean project passes. A patch says in its first lines that it is a deliberate test bug.

| fault | patch | build | must fail |
|---|---|---|---|
| vpb_tied_to_vdd | the kit layer's supply set gives VPB the swept VDD instead of VDD plus the corner's rbb, so every deck and the voltage_map lose the n-well bias | a fresh build of the binary, then clkinv_2 at tt_025C_1v20_vpb1v50 and that corner's library | arcs, at tt_025C_1v20_vpb1v50 |
| lvt_threshold_for_svt | the V_T fitted for nfet_01v8_lvt at the same corner is written for nfet_01v8 after its fit | a fresh build of the binary, then the fits of nfet_01v8 at every corner (`make fit DEVICES=nfet_01v8`) | the fit bench's row fit_nfet_01v8 |

The build names its targets, because a rebuilt binary makes every library and fit out of date. A V_T pinned at the lvt value inside the fit, with the other constants fitted again, moved fit.nfet_01v8_sat_pct past 5% only at tt_025C_1v80 and tt_025C_1v50, so the lvt fault is planted where the fit is written. The design review findings give the figures. It starts from an empty build/cmake, because the copied one holds the project's own path. The copy's build/ccache still holds the objects of the project's own build, so the fresh build compiles only the patched file and links the binary.

## Tests

`make unit` runs the unit tests through ctest. These run ngspice and need the extracted netlists from `make extract`:

| test | what it compares |
|---|---|
| Simulation.HeaderAgreesWithLibStatement | one point with the direct includes against the `.lib` statement, to 0.1% |
| Simulation.IntegratedAcCapacitanceMatchesCharge | for clkinv_2 and the two-stage clkbuf_4 at tt_025C_1v80, the low-frequency AC input capacitance integrated over a DC sweep up to each edge's 50% point against the charge of a 200 ns ramp up to it, to 5%, the falling delay-effective capacitance against that integral to 5%, both whole edges against the whole integral to 5%, each figure against the same deck at a tenth of its step to 0.5%, and the falling delay-effective value at least a tenth below the rising one. The rising value is reported only, since at 100 ps the output has not yet swung at the input's 50% point |
| Simulation.DriveCheckCatchesAFactorOfTwoAndReportsASwap | the drive check of clkinv_2 and clkinv_8 at tt_025C_1v80 on a library of their measured delay-effective values, which must pass, and on copies with both values doubled and with rise and fall swapped, which must fail |
| Simulation.DriveDeckAgreesWithATenthOfItsStep | the drive deck of clkinv_2 at tt_025C_1v80 against a tenth of its step, each delay to 0.2% and each error to a fifth of the 5% bound |
| Simulation.StraightWaveformDrivesLikeTheRamp | two points of clkinv_2 at tt_025C_1v80 driven by a waveform whose rows are straight on unevenly spaced shares, against the straight ramp, each value to 0.1% |
| Simulation.TwoWorkersAgreeWithOne | five points of clkinv_2 run with one worker and with two, each value to 0.1% |
| Interrupt.group, Interrupt.process | SIGINT to a running `jetrim lib` and its process group, or to jetrim alone, which must leave no ngspice running and no file changed |
| StalledNgspice.stall | `jetrim waveform` with a fake ngspice that starts point 0 and then sleeps, which must print the line naming the deck and point 0 after 30 s and no sooner, keep running, and end with status 143 on SIGTERM. It takes over 30 s and carries the ctest label `slow` |
| StalledNgspice.sigterm, StalledNgspice.sigint | the same run stopped as soon as the fake starts, which must end with status 143 after SIGTERM and 130 after SIGINT and leave no process in its session |
| Progress.LinesNameCellAndCorner | the progress lines of a piped run with two workers, each of which must name the cell and the corner |
| Simulation.TruthTablesMatchHandWrittenOnes | the simulated truth tables of the six cells against the hand-written ones in tests/cases/truth, whose rows must come in the simulator's vector order |
| Simulation.ReferenceStepAgreesWithAMuchFinerOne | the production step, a tenth of it and a hundredth of it at the grid corner where the step errs most, at 1.8 V and 0.9 V |
| Simulation.UnsettledPointFailsWithItsOwnMessage | a point whose window cannot settle, which must stop the run with a message naming it |
| WaveformSimulation.ShortSlewListAtTt1v80 | a driver waveform of three slews at tt_025C_1v80, whose rows must lie within 2% of their slews, the fastest row taking the shape with no capacitor |
| WaveformSimulation.UnsettledPointFailsWithItsOwnMessage | a waveform point held too short to settle, which must stop the run with a message naming it |
| RangeSimulation.StageDelayAgreesWithTheRingAtTt1v80 | the clkinv_2 stage delay that scales each corner's max_transition, at tt_025C_1v80, against the period of an 11-stage clkinv_2 ring over twice its stages, within 15% |
| FitPlayback.NmosSubcircuitCarriesTheModelsCurrent, FitPlayback.PmosSubcircuitCarriesTheModelsCurrent | the written playback subcircuit of each polarity swept in ngspice, reverse and below-threshold points included, against the model's current in jetrim, each to 1e-6 relative |
| Simulation.FiveLevelConstantsOfPfet01v8MissBetweenTheirLevelsAtTt1v50 | the constants of pfet_01v8 at tt_025C_1v50 that the five-level fit wrote (tests/cases/fit/five_levels) on a fresh sweep, which must stay within 5% on the held-out points of their own five levels and miss 5% at a level between them |
| Simulation.Pfet01v8HoldsBetweenItsFittedLevelsAtTt1v50 | pfet_01v8 fitted at tt_025C_1v50, whose held-out points on the levels between the fitted ones must lie within 5%. It must also be written with its saturation error within 5%, except while fit:pfet_01v8/tt_025C_1v50 stands in signoff/pending, when it must be left out and the test prints the miss |
| Simulation.NineLevelConstantsOfPfet01v8MissAtTheKneeAtTt1v50 | the constants of pfet_01v8 at tt_025C_1v50 that the fit on 10 mV drain steps wrote (tests/cases/fit/nine_levels) on a fresh sweep, which must stay within 5% on those steps and miss 5% on the knee sweeps and at V_GS 0.83 V, V_DS 0.275 V in a deck of its own |
| Simulation.Pfet01v8HoldsAtTheKneeOfItsLowestLevelAtTt1v50 | pfet_01v8 fitted at tt_025C_1v50, which must be written with its saturation error and knee sweeps within 5%, and within 5% at V_GS 0.83 V, V_DS 0.275 V in a deck of its own. While fit:pfet_01v8/tt_025C_1v50 stands in signoff/pending it must be left out instead, and the test prints the miss |
| Command.FitSweepDeckFails | a fit whose header has no device models, which must stop with one line naming the sweep deck |
| Make.UserCornerInOneRun | `make CORNERS=tt_060C_1v35 CELLS=clkinv_2 libs` in a scratch copy under build/user_corner_test, which must run `jetrim lib` once, write the index under build/index and the library with status 0, leave index/ unchanged and write the corner's conditions into the library's header and the waveform file. It also checks that the cell and the waveform depend on build/index and that CELLS and CORNERS take commas. It carries the ctest label `make`, runs in `make unit` and so in CI, and took 41 s alone in ctest and 62 s beside the other unit tests under `ctest -j 2`, one ngspice at a time |

`make cases` runs the test cases that read a built library or fit, after `make libs` and `make fit`. They carry the ctest label `library`, build as library_tests, and `make unit` leaves them out. A missing library or fit file fails them:

| test | what it compares |
|---|---|
| RingCase.OpenedRingWithinTenPercentAt_CORNER, one test for each of the seven corners | an 11-stage clkinv_2 ring on the extracted netlist in ngspice against its opened ring timed by OpenSTA with build/lib/jetrim_CORNER.lib, within 10% at both start edges |
| RangeRowCase.RowAgreesWithTheLibraryAt_CORNER, one test for each corner but tt_025C_1v80 | the output transitions of clkinv_2's committed range row, at each of its loads strictly inside the arc's load axis, against build/lib/jetrim_CORNER.lib's rise_transition and fall_transition interpolated at max_transition and that load, within 5% |
| FitHandCheck.*, one test for each of the five devices | the current at the window's lower edge worked out in the test itself from the constants written in build/fit/tt_025C_1v80/DEVICE.csv, against the swept current there, within 10%, and K_t against K_s, V_D0 and the overdrive at V_DD to 1e-6 |

The ring starts from alternating node voltages. Its period and half-periods are measured at the first stage's input over cycles 3 to 8, together with each stage's delays and slews. A first slice of 2 ns counts the cycles and sets the stop time and a step of a fortieth of a stage delay, and a run is extended at most three times until the cycles have passed. sta/ring_case.tcl times the 11 stages with one more clkinv_2 as the last stage's load, and iterates the input transition of each edge, at most 20 times, until it lies within 1% of the last stage's output transition of the same edge. The path from a rising start is compared with the simulated half-period that begins with a rising edge at the first node, and likewise for falling.

The case also splits the error of the middle stage by output edge. In one ngspice deck the stage is driven by three real stages and loaded by the real next stage, driven instead by the library's driver waveform at the ring's slew, and loaded instead by the library's rise_capacitance or fall_capacitance. The first difference is the driver waveform's share, the second the pin capacitance's, and what remains of OpenSTA's stage error against the ring is the share of table interpolation and of the slew OpenSTA carries to the stage.

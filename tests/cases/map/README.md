# Mapping check cases

The tests Map.* run the mapping check, yosys/map.sh, on the files in this folder, so that they need no built library.

| file | what it holds | made by |
|---|---|---|
| comparator.v | the design, a four-bit magnitude comparator with the outputs less, equal and greater | hand |
| jetrim_tt_025C_1v20.lib | clkbuf_4, clkinv_2 and nand2_4 at tt_025C_1v20 | jetrim |
| sky130_fd_sc_hd__clkinv_2_tt_025C_1v20.lib | clkinv_2 alone at tt_025C_1v20 | jetrim |

The two libraries are generated files. These commands wrote them, in a tree whose extracted netlists came from `make extract`:

```
jetrim lib --cells clkinv_2 --corner tt_025C_1v20 --index index
jetrim lib --cells nand2_4 --corner tt_025C_1v20 --index build/map_index
jetrim lib --cells clkbuf_4 --corner tt_025C_1v20 --index build/map_index
jetrim merge build/lib/tt_025C_1v20/sky130_fd_sc_hd__clkbuf_4.lib build/lib/tt_025C_1v20/sky130_fd_sc_hd__clkinv_2.lib build/lib/tt_025C_1v20/sky130_fd_sc_hd__nand2_4.lib -o tests/cases/map/jetrim_tt_025C_1v20.lib
cp build/lib/tt_025C_1v20/sky130_fd_sc_hd__clkinv_2.lib tests/cases/map/sky130_fd_sc_hd__clkinv_2_tt_025C_1v20.lib
```

index/ held no index of nand2_4 or clkbuf_4, so each of their `jetrim lib` commands ran twice. The first run refined the index into build/map_index, and the second wrote the cell's library. The library holds clkbuf_4 because ABC refuses a library of fewer than three cell classes, and inverters and NAND2 make two.

| test | what it runs | expected |
|---|---|---|
| Map.good | the check on jetrim_tt_025C_1v20.lib | passes, with clkinv_2 and nand2_4 in the netlist |
| Map.nand_as_and | the check on a copy of the library whose nand2_4 function is patched to `(A&B)` | maps, passes the proof under the copy's functions, and fails the proof under the truth tables with a counterexample |
| Map.netlist_against_and | the netlist of a good run, proved with the same patched copy | fails the proof under the copy's functions |
| Map.missing_truth_table | the check on a copy of the library with clkbuf_4 renamed nokit_1 | fails, naming the missing truth table |
| Map.garbled_truth_table | yosys/truth_models.py on a truth folder whose nand2_4 table has two rows swapped | fails, naming the row |
| Map.internal_cell | a copy of a good netlist with one nand2_4 replaced by Yosys's `$_NAND_` | fails the cell check |
| Map.other_module | a copy of a good netlist with one clkinv_2 replaced by a module of the file's own | fails the cell check |
| Map.inverters_only | the check on sky130_fd_sc_hd__clkinv_2_tt_025C_1v20.lib | fails, because ABC refuses the library |
| Map.missing_library | the check on a library that does not exist | fails, naming it |
| Map.garbled_library | the check on the library cut short | fails on Yosys's syntax error |
| Map.missing_yosys | the check with no yosys on PATH | fails, naming yosys |
| Map.unparsed_result | the proof with a stand-in yosys that exits 0 and prints no result | fails, finding no proof result |

In Map.nand_as_and, ABC uses the patched nand2_4 as an AND, so the netlist proves equal under the copy's own functions. Only the proof under the hand-written truth tables sees the wrong function.

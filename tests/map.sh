#!/bin/bash
# Mapping check cases
#
# Usage: map.sh CASE
# Runs yosys/map.sh on the committed library of tests/cases/map, or on a
# copy patched here, in the scratch folder build/map_test/CASE. The case
# "good" must pass. Every other case must fail with one line on standard
# error that holds the expected words.
set -u
case_name=$1
library=tests/cases/map/jetrim_tt_025C_1v20.lib
scratch=build/map_test/$case_name
rm -rf "$scratch"
mkdir -p "$scratch"

# Run the check and expect it to fail with one line holding the pattern
expect_failure() {
    sh tests/command_error.sh "$@" || exit 1
}

# Map onto the good library, which must pass
map_good() {
    echo "running: yosys/map.sh $library $scratch/good"
    if ! yosys/map.sh "$library" "$scratch/good"; then
        echo "FAILED: the check failed on the good library"
        exit 1
    fi
}

# Patch a copy and show the change, which must touch one line
patch_copy() {
    local source=$1 copy=$2 expression=$3
    sed "$expression" "$source" >"$copy"
    echo "patched $copy from $source with: sed '$expression'"
    diff "$source" "$copy"
    local changed
    changed=$(diff "$source" "$copy" | grep -c '^>')
    if [ "$changed" -ne 1 ]; then
        echo "FAILED: the patch changed $changed lines, one was expected"
        exit 1
    fi
}

case $case_name in
    good)
        map_good
        report=$scratch/good/report.txt
        [ -f "$report" ] || { echo "FAILED: no report $report"; exit 1; }
        cat "$report"
        for cell in sky130_fd_sc_hd__nand2_4 sky130_fd_sc_hd__clkinv_2; do
            count=$(grep -c "^  $cell " "$scratch/good/mapped.v")
            echo "$count instances of $cell in the netlist"
            [ "$count" -gt 0 ] || { echo "FAILED: the netlist uses no $cell"; exit 1; }
        done
        if grep -q '\$' "$scratch/good/mapped.v"; then
            echo "FAILED: the netlist names a Yosys internal cell"
            exit 1
        fi
        echo "passed" ;;

    nand_as_and)
        # ABC maps onto nand2_4 as the AND the copy states, and the netlist
        # proves equal under the copy's functions, so the truth tables must
        # catch it
        patch_copy "$library" "$scratch/and.lib" 's/function : "(!A) | (!B)";/function : "(A\&B)";/'
        expect_failure "differs from the RTL of comparator under the hand-written truth tables" \
            yosys/map.sh "$scratch/and.lib" "$scratch/out"
        if ! grep -q "SAT proof finished - no model found: SUCCESS!" "$scratch/out/prove.log"; then
            echo "FAILED: the proof under the copy's own functions did not pass"
            exit 1
        fi
        echo "the proof under the copy's own functions passed, as ABC mapped onto them"
        sed -n '/Signal Name/,/trigger/p' "$scratch/out/prove_truth.log" ;;

    netlist_against_and)
        # The netlist mapped onto the good library, proved with nand2_4 read
        # as an AND
        map_good
        patch_copy "$library" "$scratch/and.lib" 's/function : "(!A) | (!B)";/function : "(A\&B)";/'
        expect_failure "differs from the RTL of comparator under the cell functions" \
            yosys/map.sh --netlist "$scratch/good/mapped.v" "$scratch/and.lib" "$scratch/proof"
        sed -n '/Signal Name/,/trigger/p' "$scratch/proof/prove.log" ;;

    missing_truth_table)
        sed 's/sky130_fd_sc_hd__clkbuf_4/sky130_fd_sc_hd__nokit_1/g' "$library" >"$scratch/renamed.lib"
        echo "renamed clkbuf_4 to nokit_1 in $scratch/renamed.lib"
        expect_failure "has no hand-written truth table" \
            yosys/map.sh "$scratch/renamed.lib" "$scratch/out" ;;

    garbled_truth_table)
        # A hand table with two rows swapped must not become a model
        mkdir -p "$scratch/truth"
        cp tests/cases/truth/clkbuf_4.txt tests/cases/truth/clkinv_2.txt "$scratch/truth/"
        cp tests/cases/truth/swapped_rows.txt "$scratch/truth/nand2_4.txt"
        echo "copied tests/cases/truth/swapped_rows.txt to $scratch/truth/nand2_4.txt"
        expect_failure "row 1 is not input vector 1" \
            python3 yosys/truth_models.py "$library" "$scratch/truth" "$scratch/models.v" ;;

    internal_cell)
        map_good
        patch_copy "$scratch/good/mapped.v" "$scratch/internal.v" '0,/sky130_fd_sc_hd__nand2_4 /s//\\$_NAND_ /'
        expect_failure "the cell check of" \
            yosys/map.sh --netlist "$scratch/internal.v" "$library" "$scratch/proof" ;;

    other_module)
        map_good
        patch_copy "$scratch/good/mapped.v" "$scratch/other.v" '0,/sky130_fd_sc_hd__clkinv_2 /s//spare_inverter /'
        printf 'module spare_inverter (input A, output Y);\n  assign Y = ~A;\nendmodule\n' >>"$scratch/other.v"
        echo "appended module spare_inverter to $scratch/other.v"
        expect_failure "the cell check of" \
            yosys/map.sh --netlist "$scratch/other.v" "$library" "$scratch/proof" ;;

    inverters_only)
        expect_failure "cell classes cannot be used" \
            yosys/map.sh tests/cases/map/sky130_fd_sc_hd__clkinv_2_tt_025C_1v20.lib "$scratch/out" ;;

    missing_library)
        expect_failure "library tests/cases/map/none.lib not found" \
            yosys/map.sh tests/cases/map/none.lib "$scratch/out" ;;

    garbled_library)
        head -n 150 "$library" >"$scratch/cut.lib"
        echo "cut $library after line 150 into $scratch/cut.lib"
        expect_failure "Syntax error in liberty file" \
            yosys/map.sh "$scratch/cut.lib" "$scratch/out" ;;

    missing_yosys)
        mkdir -p "$scratch/bin"
        expect_failure "yosys not found on PATH" \
            env PATH="$PWD/$scratch/bin" "$BASH" yosys/map.sh "$library" "$scratch/out" ;;

    unparsed_result)
        # A yosys that exits 0 and prints no result
        map_good
        mkdir -p "$scratch/bin"
        printf '#!/bin/sh\necho "a yosys that proves nothing"\nexit 0\n' >"$scratch/bin/yosys"
        chmod +x "$scratch/bin/yosys"
        expect_failure "no single proof result" \
            env PATH="$PWD/$scratch/bin:$PATH" yosys/map.sh --netlist "$scratch/good/mapped.v" "$library" "$scratch/proof" ;;

    *)
        echo "FAILED: unknown case $case_name"
        exit 1 ;;
esac

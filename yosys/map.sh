#!/usr/bin/env bash
# Mapping check
#
# Usage: yosys/map.sh LIBRARY OUT
#        yosys/map.sh --netlist NETLIST LIBRARY OUT
# Maps the comparator of tests/cases/map onto LIBRARY with abc -liberty,
# checks that only the library's cells remain, and proves the netlist equal
# to the RTL with each cell's function read from LIBRARY, and again with each
# cell read from its hand-written truth table. With --netlist it
# checks and proves NETLIST instead and maps nothing. The netlist, the logs,
# the cell counts and report.txt go to OUT. Any failure prints one line and
# exits non-zero, and report.txt is written only when the proof succeeds.
set -u
top=comparator

fail() {
    echo "map: $*" >&2
    exit 1
}

# Find the scripts and the design with shell builtins only, so that a bare
# PATH still reaches the tool check below
case $0 in
    */*) here=${0%/*} ;;
    *) here=. ;;
esac
here=$(cd "$here" && pwd) || fail "cannot find the folder of $0"
design=${here%/*}/tests/cases/map/comparator.v
design=${design#"$PWD"/}

# Read the arguments
given_netlist=
if [ "${1:-}" = --netlist ]; then
    [ $# -eq 4 ] || fail "usage: yosys/map.sh --netlist NETLIST LIBRARY OUT"
    given_netlist=$2
    shift 2
fi
[ $# -eq 2 ] || fail "usage: yosys/map.sh [--netlist NETLIST] LIBRARY OUT"
library=$1
out=$2

# Check the tools and inputs
command -v yosys >/dev/null || fail "yosys not found on PATH"
command -v python3 >/dev/null || fail "python3 not found on PATH"
[ -f "$library" ] && [ -r "$library" ] || fail "library $library not found"
[ -f "$design" ] || fail "design $design not found"
if [ -n "$given_netlist" ]; then
    [ -f "$given_netlist" ] || fail "netlist $given_netlist not found"
fi

# Clear the results of an earlier run
mkdir -p "$out" || fail "cannot make the folder $out"
rm -rf "$out/tmp" "$out/map.log" "$out/prove.log" "$out/prove_truth.log" "$out/truth_models.v" "$out/truth_models.log" "$out/cells.json" "$out/report.txt"
[ -n "$given_netlist" ] || rm -f "$out/mapped.v"

# Yosys keeps a cache of converted libraries under TMPDIR, keyed on the path
# and the mtime to the second. Each run takes its own TMPDIR, so that a
# library rewritten at the same path, or another tree's library at the same
# relative path, is never mapped from a stale cache.
mkdir -p "$out/tmp" || fail "cannot make the folder $out/tmp"
TMPDIR=$(cd "$out/tmp" && pwd) || fail "cannot enter the folder $out/tmp"
export TMPDIR

# Name the first error of a log
first_error() {
    local reason
    reason=$(grep -m 1 -E "cell classes cannot be used|^ERROR: " "$1" | sed 's/^ERROR: //')
    echo "${reason:-yosys stopped with no error line}"
}

# Map the design
if [ -n "$given_netlist" ]; then
    netlist=$given_netlist
    echo "map: checking the given netlist $netlist, nothing mapped"
else
    netlist=$out/mapped.v
    echo "map: running yosys -c yosys/map.tcl -- $library $design $top $netlist"
    yosys -Q -T -c "$here/map.tcl" -- "$library" "$design" "$top" "$netlist" >"$out/map.log" 2>&1
    status=$?
    [ $status -eq 0 ] || fail "mapping $top onto $library failed with status $status: $(first_error "$out/map.log") (log in $out/map.log)"
    [ -s "$netlist" ] || fail "mapping $top onto $library wrote no netlist $netlist"
fi

# Check the cells and prove the netlist equal to the RTL, once with the
# functions the library states and once with the hand-written truth tables,
# so that a function written wrong is caught even when ABC mapped onto it
truth=${here%/*}/tests/cases/truth
truth=${truth#"$PWD"/}
python3 "$here/truth_models.py" "$library" "$truth" "$out/truth_models.v" >/dev/null 2>"$out/truth_models.log" ||
    fail "cannot write the truth-table models: $(sed 's/^truth_models: //' "$out/truth_models.log" | head -n 1)"
prove() {
    local models=$1 log=$2 source=$3
    echo "map: running yosys -c yosys/prove.tcl -- $library $design $top $netlist $out/cells.json $models"
    yosys -Q -T -c "$here/prove.tcl" -- "$library" "$design" "$top" "$netlist" "$out/cells.json" "$models" >"$log" 2>&1
    local status=$?
    if grep -q "^ERROR: Assertion failed" "$log"; then
        fail "the cell check of $netlist against $library failed: $(first_error "$log")"
    elif grep -q "SAT proof finished - model found: FAIL" "$log"; then
        fail "$netlist differs from the RTL of $top under $source, counterexample in $log"
    elif [ $status -ne 0 ]; then
        fail "the proof of $netlist failed with status $status: $(first_error "$log") (log in $log)"
    elif [ "$(grep -c "SAT proof finished - no model found: SUCCESS!" "$log")" -ne 1 ]; then
        fail "no single proof result in $log"
    fi
    echo "map: proved $netlist equal to the RTL of $top under $source"
}
prove "$library" "$out/prove.log" "the cell functions in $library"
prove "$out/truth_models.v" "$out/prove_truth.log" "the hand-written truth tables in $truth"

# Read the cell counts
counts=$(python3 - "$out/cells.json" "$top" <<'EOF'
import json
import sys

path, top = sys.argv[1], sys.argv[2]
module = json.load(open(path))["modules"]["\\" + top]
for cell, count in sorted(module["num_cells_by_type"].items()):
    print(f"{cell} {count}")
print(f"total {module['num_cells']}")
print(f"area {module['area']:.4f}")
EOF
) || fail "cannot read the cell counts in $out/cells.json"
total=$(echo "$counts" | sed -n 's/^total //p')
area=$(echo "$counts" | sed -n 's/^area //p')
cells=$(echo "$counts" | grep -v -E "^(total|area) ")
[ -n "$total" ] && [ -n "$cells" ] || fail "no cell counts in $out/cells.json"
listing=$(echo "$cells" | awk '{ printf "%s%s %s", (NR > 1 ? ", " : ""), $2, $1 }')
echo "map: $netlist holds $total cells of $library ($listing) and no other cell or module"

# Write the report
library_name=$(sed -n 's/^library ("\([^"]*\)").*/\1/p' "$library" | head -n 1)
{
    echo "Mapping check of $top ($design)"
    echo
    echo "library: $library (${library_name:-no library name})"
    echo "netlist: $netlist"
    echo
    printf '%-32s %6s\n' cell count
    echo "$cells" | awk '{ printf "%-32s %6d\n", $1, $2 }'
    printf '%-32s %6d\n' total "$total"
    echo
    echo "Area: $area"
    echo
    echo "The netlist holds module $top and instances of the library's cells only,"
    echo "with no Yosys internal cell and no other module."
    echo
    echo "Proved twice: every output of the netlist equals the same output of the"
    echo "RTL for every input vector, first with each cell's logic read from its"
    echo "function in the library, then with each cell's logic read from its"
    echo "hand-written truth table in $truth. Yosys's sat found no input vector"
    echo "that sets the miter of the two in either proof. The proofs cover logic"
    echo "only. They say nothing of timing."
} >"$out/report.txt.tmp" && mv "$out/report.txt.tmp" "$out/report.txt" || fail "cannot write $out/report.txt"
echo "map: wrote $out/report.txt"

#!/bin/bash
# User corner make check
#
# Usage: user_corner_make.sh JETRIM
# Copies the project with JETRIM and the extracted netlists to a scratch
# folder and runs `make CORNERS=tt_060C_1v35 CELLS=clkinv_2 libs` there, a
# corner outside the corner table. Passes when make succeeds with one
# jetrim lib run that refines clkinv_2 and writes its library, the refined
# index lies under build/index, index/ of the copy and of the project are
# unchanged, the library and waveform name the corner's conditions, the
# cell and waveform targets depend on build/index, and CELLS and CORNERS
# take commas.
set -o pipefail
jetrim=$1
cell=sky130_fd_sc_hd__clkinv_2
corner=tt_060C_1v35
scratch=$PWD/build/user_corner_test
source "$(dirname "$0")/scratch_project.sh"

fail() {
    echo "FAILED: $*"
    exit 1
}

# List every file of a folder with its checksum
checksums() {
    (cd "$1" && find . -type f | LC_ALL=C sort | xargs sha256sum)
}

copy_project "$scratch" "$jetrim" || exit 1
project_index=$(checksums index)
copy_index=$(checksums "$scratch/index")

# Build the corner from its name alone
echo "running in $scratch: make -j 2 CORNERS=$corner CELLS=clkinv_2 libs"
start=$(date +%s)
# Drop the make variables of a make that runs this test, so that only the ones given here reach it
(cd "$scratch" && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -j 2 CORNERS=$corner CELLS=clkinv_2 libs) 2>&1 | tee "$scratch/make.log"
status=$?
echo "make took $(( $(date +%s) - start )) s and ended with status $status"
[ "$status" -eq 0 ] || fail "make ended with status $status"

# Check that one jetrim lib run refined the cell and wrote its library
runs=$(grep -c "^build/cmake/jetrim lib " "$scratch/make.log")
echo "$runs jetrim lib runs"
[ "$runs" -eq 1 ] || fail "make ran jetrim lib $runs times, one was expected"
grep -q -F "$cell $corner: wrote the refined index build/index/$cell/$corner.idx, and writes the library in this run" \
    "$scratch/make.log" || fail "the run did not write the refined index under build/index"
grep -q -F "$cell $corner: wrote build/lib/$corner/$cell.lib" "$scratch/make.log" \
    || fail "the run did not write build/lib/$corner/$cell.lib"
for file in build/index/$cell/$corner.idx build/lib/$corner/$cell.lib build/lib/$corner/$cell.json \
    build/lib/jetrim_$corner.lib build/waveform/$corner.txt; do
    [ -f "$scratch/$file" ] || fail "$file was not written"
    echo "written: $file"
done

# Check that no committed index changed, in the copy or in the project
[ -z "$(find "$scratch/index" -name "$corner.idx")" ] || fail "an index of $corner was written under index/"
[ "$(checksums "$scratch/index")" = "$copy_index" ] || fail "index/ of the copy changed"
[ "$(checksums index)" = "$project_index" ] || fail "index/ of the project changed"
echo "index/ of the copy and of the project are unchanged"

# Check the conditions in the library's header and in the waveform file
library=$scratch/build/lib/jetrim_$corner.lib
for line in "Operating point $corner: process tt (1), 1.35 V, 60 C, VPB 1.35 V" \
    "nom_voltage : 1.35;" "nom_temperature : 60;" "default_operating_conditions : \"$corner\";" \
    "operating_conditions (\"$corner\") {" "voltage_map(\"VPWR\", 1.35);" "voltage_map(\"VPB\", 1.35);"; do
    grep -q -F -- "$line" "$library" || fail "the library's header lacks: $line"
    echo "header holds: $line"
done
grep -q -x -F "conditions process tt vdd 1.35 temp 60 rbb 0" "$scratch/build/waveform/$corner.txt" \
    || fail "the waveform file lacks its conditions line"
echo "the waveform file holds its conditions"

# Check that the corner's cell depends on its index under build/index
in_copy() {
    (cd "$scratch" && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make "$@")
}
target=build/lib/$corner/$cell.json
in_copy -q -o build/waveform/$corner.txt CORNERS=$corner CELLS=clkinv_2 "$target" \
    || fail "make would build $target again right after building it"
touch "$scratch/build/index/$cell/$corner.idx"
planned=$(in_copy -n -o build/waveform/$corner.txt CORNERS=$corner CELLS=clkinv_2 "$target")
echo "$planned" | grep -q "^build/cmake/jetrim lib " \
    || fail "a newer build/index/$cell/$corner.idx does not make $target again"
echo "a newer build/index/$cell/$corner.idx makes $target again"

# Check that the waveform depends on the corner's indices under build/index
planned=$(in_copy -n CORNERS=$corner CELLS=clkinv_2 build/waveform/$corner.txt)
echo "$planned" | grep -q "^build/cmake/jetrim waveform " \
    || fail "a newer index under build/index does not measure the waveform again"
echo "a newer index under build/index measures the waveform again"

# Check that CELLS and CORNERS take commas
planned=$(in_copy -n -B CORNERS=$corner,tt_061C_1v35 CELLS=clkinv_2,nand2_4 libs)
for command in "jetrim lib --cells $cell --corner $corner " "jetrim lib --cells sky130_fd_sc_hd__nand2_4 --corner $corner " \
    "jetrim lib --cells $cell --corner tt_061C_1v35 " "jetrim waveform --corner tt_061C_1v35 "; do
    echo "$planned" | grep -q -F -- "$command" || fail "CELLS=clkinv_2,nand2_4 and CORNERS=$corner,tt_061C_1v35 do not run: $command"
done
echo "CELLS=clkinv_2,nand2_4 and CORNERS=$corner,tt_061C_1v35 plan both cells at both corners"

rm -rf "$scratch"
echo "passed"

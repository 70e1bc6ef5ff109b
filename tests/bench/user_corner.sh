#!/bin/bash
# User corner benchmark
#
# Usage: tests/bench/user_corner.sh JETRIM [CELLS]
# Copies the project with JETRIM and the extracted netlists to
# build/bench_user_corner and builds CELLS (default the library's six, comma
# separated) at tt_085C_1v65, 1.65 V and 85 C, from scratch with
# `make -j 8 JOBS=2 libs`. Prints the wall time of make, the wall time of the
# waveform and of each cell's run, and each cell's transients and ngspice
# seconds. It is a benchmark, not a test, and fails only when make fails.
set -o pipefail
jetrim=$1
cells=${2:-clkinv_2,clkinv_8,clkbuf_4,clkdlybuf4s25_1,inv_6,nand2_4}
corner=tt_085C_1v65
scratch=$PWD/build/bench_user_corner
bench=$(cd "$(dirname "$0")" && pwd)
source "$bench/../scratch_project.sh"

if [ -z "$jetrim" ]; then
    echo "usage: tests/bench/user_corner.sh JETRIM [CELLS]"
    exit 1
fi
copy_project "$scratch" "$jetrim" || exit 1

# Build the corner from scratch, timing each run through make's launcher
echo "running in $scratch: make -j 8 JOBS=2 CORNERS=$corner CELLS=$cells libs"
start=$(date +%s.%N)
(cd "$scratch" && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
    make -j 8 JOBS=2 CORNERS=$corner CELLS="$cells" LAUNCH="$bench/timed.sh $scratch/times.txt" libs) \
    >"$scratch/make.log" 2>&1
status=$?
end=$(date +%s.%N)
wall=$(awk -v start="$start" -v end="$end" 'BEGIN { printf "%.1f", end - start }')
if [ "$status" -ne 0 ]; then
    tail -n 20 "$scratch/make.log"
    echo "FAILED: make ended with status $status after $wall s, see $scratch/make.log"
    exit 1
fi

# Report each run's wall time, then each cell's simulation
echo "wall time of each run:"
sed "s|$scratch/||; s|build/cmake/jetrim |jetrim |" "$scratch/times.txt"
echo "each cell's work, from its report:"
for report in "$scratch"/build/lib/$corner/*.json; do
    python3 - "$report" <<'PYTHON'
import json, sys
report = json.load(open(sys.argv[1]))
arcs = ", ".join(f"{arc['arc']} {arc['index'][0]}x{arc['index'][1]} ({arc['transients']} transients)"
                 for arc in report.get("arcs", []))
print(f"{report['cell']}: {report['transients']} transients, {report['ngspice_seconds']:.1f} s in ngspice; {arcs}")
PYTHON
done
grep "driver waveform: measured" "$scratch/make.log"
echo "make -j 8 JOBS=2 built $(echo "$cells" | tr ',' '\n' | grep -c .) cells at $corner from scratch in $wall s of wall time"

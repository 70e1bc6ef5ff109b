#!/bin/bash
# Progress line check
#
# Usage: progress.sh JETRIM
# Runs jetrim lib on clkinv_2 at tt_025C_1v20 with two workers and its output
# piped, with --out and --index in a scratch folder. Passes when the run
# succeeds, every line names the cell and the corner, and the finished decks
# of the grid count up to all its points.
set -o pipefail
jetrim=$1
cell=sky130_fd_sc_hd__clkinv_2
corner=tt_025C_1v20
scratch=build/progress_test

# Copy the committed index
rm -rf "$scratch"
mkdir -p "$scratch/index/$cell"
cp "index/$cell/$corner.idx" "$scratch/index/$cell/"

# Run through a pipe, so that the output is not a terminal
echo "running: $jetrim lib --cells clkinv_2 --corner $corner --jobs 2 --out $scratch/out --index $scratch/index | tee"
if ! "$jetrim" lib --cells clkinv_2 --corner "$corner" --jobs 2 --out "$scratch/out" --index "$scratch/index" \
    | tee "$scratch/stdout"; then
    echo "FAILED: the run failed"
    exit 1
fi

# Check that every line names the cell and the corner
total=$(grep -c . "$scratch/stdout")
unnamed=$(grep -v "^$cell.*$corner" "$scratch/stdout")
if [ -n "$unnamed" ]; then
    echo "FAILED: lines without the cell and corner:"
    echo "$unnamed"
    exit 1
fi
echo "all $total lines name $cell and $corner"

# Check the finished decks of the grid
decks=$(grep -c -E "A to Y: deck [0-9]+ in w[01] done, [0-9]+ of [0-9]+ " "$scratch/stdout")
grid=$(grep -E "A to Y: deck [0-9]+ in w[01] done, [0-9]+ of [0-9]+ grid points$" "$scratch/stdout" | tail -n 1)
echo "$decks finished decks reported, the grid's last: $grid"
if [ "$decks" -lt 2 ] || ! echo "$grid" | grep -q -E "done, ([0-9]+) of \1 grid points$"; then
    echo "FAILED: the finished decks do not count up to all grid points"
    exit 1
fi
[ -f "$scratch/out/$cell.lib" ] || { echo "FAILED: no library written"; exit 1; }
echo "passed"

#!/bin/sh
# Sweep folder cases
#
# Writes the sweeps_* folders beside this script: small wrdata files in the
# form the fit's sweep deck writes for an NMOS, at a supply of 0.1 V so that
# each transfer and output sweep holds 11 points, with nine output levels and
# 17 knee sweeps that start at 0.0523 V and hold 10 points each.
# The currents follow simple made-up laws and are no device's. sweeps_good reads cleanly, and each other
# folder breaks it in one way. You can run it from any folder, and it rewrites
# every case.
set -e
here=$(cd "$(dirname "$0")" && pwd)

# Write one wrdata block: header, then "voltage current" for points 0..last
block() {
    awk -v last="$1" -v sign="$2" -v law="$3" -v scale="$4" 'BEGIN {
        printf " v-sweep         current        \n"
        for (k = 0; k <= last; k++) {
            v = k == 0 ? 0 : sign * k * 0.01
            if (law == "square") i = scale * k * k
            else if (law == "line") i = scale * k
            else if (law == "diode") i = -scale * (exp(k * 0.01 / 0.025693) - 1)
            else i = -scale * k
            if (i == 0) i = 0
            printf "%s%.8e %s%.8e \n", (v < 0 ? "" : " "), v, (i < 0 ? "" : " "), i
        }
    }'
}

# Write one knee sweep block: header, then 10 points from 0.0523 V in 5 mV steps
knee_block() {
    awk -v scale="$1" -v start="$2" 'BEGIN {
        printf " v-sweep         current        \n"
        for (k = 0; k < 10; k++)
            printf " %.8e  %.8e \n", start + k * 0.005, scale * (start + k * 0.005)
    }'
}

# Write levels.txt with the given levels, a knee sweep at every half step
# from the first to 0.1 V, and V_Dr of 0.05 V
write_levels() {
    folder=$1
    shift
    : > "$folder/levels.txt"
    index=0
    for level in "$@"; do
        printf 'level %d %s\n' "$index" "$level" >> "$folder/levels.txt"
        index=$((index + 1))
    done
    awk -v first="$1" 'BEGIN {
        for (k = 0; first + k * 0.005 <= 0.1 + 1e-9; k++)
            printf "knee %d %g 0.0523\n", k, first + k * 0.005
    }' >> "$folder/levels.txt"
    printf 'forward 0.05\n' >> "$folder/levels.txt"
}

# Write knee.txt with one sweep per knee line of levels.txt
write_knees() {
    folder=$1
    : > "$folder/knee.txt"
    for level in $(awk '$1 == "knee" { print $3 }' "$folder/levels.txt"); do
        knee_block "$(awk -v level="$level" 'BEGIN { print level * 1e-3 }')" 0.0523 >> "$folder/knee.txt"
    done
}

# Write a whole folder, with the transfer sweep's last point and the reverse
# sweep's given
write_folder() {
    folder=$here/$1
    rm -rf "$folder"
    mkdir -p "$folder"
    block "$2" 1 square 2e-6 > "$folder/transfer.txt"
    : > "$folder/output.txt"
    for level in 1 2 3 4 5 6 7 8 9; do
        block 10 1 line "${level}e-6" >> "$folder/output.txt"
    done
    write_levels "$folder" 0.02 0.03 0.04 0.05 0.06 0.07 0.08 0.09 0.1
    write_knees "$folder"
    block 120 -1 diode 1e-22 > "$folder/diode.txt"
    block "$3" -1 reverse 1e-6 > "$folder/reverse.txt"
}

write_folder sweeps_good 10 5

# Leave out the reverse sweep
write_folder sweeps_missing_reverse 10 5
rm "$here/sweeps_missing_reverse/reverse.txt"

# Stop the transfer sweep one point short
write_folder sweeps_short_transfer 9 5

# Stop the reverse sweep one point short of V_Dr
write_folder sweeps_short_reverse 10 4

# Swap two levels
write_folder sweeps_level_order 10 5
sed -i -e 's/^level 1 /level X /' -e 's/^level 2 /level 1 /' -e 's/^level X /level 2 /' \
    "$here/sweeps_level_order/levels.txt"

# Skip one gate step between two levels
write_folder sweeps_level_gap 10 5
write_levels "$here/sweeps_level_gap" 0.01 0.02 0.03 0.05 0.06 0.07 0.08 0.09 0.1

# End the levels one step short of the supply
write_folder sweeps_level_short 10 5
write_levels "$here/sweeps_level_short" 0.01 0.02 0.03 0.04 0.05 0.06 0.07 0.08 0.09

# Leave out the output sweep of the last level
write_folder sweeps_output_short 10 5
head -n $((12 * 8)) "$here/sweeps_output_short/output.txt" > "$here/sweeps_output_short/output.cut"
mv "$here/sweeps_output_short/output.cut" "$here/sweeps_output_short/output.txt"

# Leave out the knee sweep of the last half step
write_folder sweeps_knee_short 10 5
head -n $((11 * 16)) "$here/sweeps_knee_short/knee.txt" > "$here/sweeps_knee_short/knee.cut"
mv "$here/sweeps_knee_short/knee.cut" "$here/sweeps_knee_short/knee.txt"

# Skip one half step between two knee sweeps
write_folder sweeps_knee_gap 10 5
sed -i -e 's/^knee 3 0.035 /knee 3 0.04 /' "$here/sweeps_knee_gap/levels.txt"

# Start the fourth knee sweep 1 mV above the knee that levels.txt gives
write_folder sweeps_knee_start 10 5
awk 'BEGIN { block = -1 }
     /v-sweep/ { block++ }
     block == 3 && $1 != "v-sweep" { printf " %.8e  %s \n", $1 + 0.001, $2; next }
     { print }' "$here/sweeps_knee_start/knee.txt" > "$here/sweeps_knee_start/knee.cut"
mv "$here/sweeps_knee_start/knee.cut" "$here/sweeps_knee_start/knee.txt"

# Give the second knee sweep a knee above the supply
write_folder sweeps_knee_past_supply 10 5
sed -i -e 's/^knee 1 0.025 0.0523$/knee 1 0.025 0.1001/' "$here/sweeps_knee_past_supply/levels.txt"

# Leave out the knee sweeps
write_folder sweeps_knee_missing 10 5
rm "$here/sweeps_knee_missing/knee.txt"

# Garble the knee of knee sweep 4
write_folder sweeps_knee_garbled 10 5
sed -i -e 's/^knee 4 0.04 0.0523$/knee 4 0.04 0.05x3/' "$here/sweeps_knee_garbled/levels.txt"
echo "wrote the sweeps_* cases in $here"

#!/bin/sh
# Fit plots

# Usage: plots/fit.sh FIT_FOLDER PLOT_FOLDER
# Draws PLOT_FOLDER/fit/DEVICE_CORNER.png for each FIT_FOLDER/CORNER/DEVICE_CORNER_points.csv.

set -eu

fail() {
    echo "plots: $*" >&2
    exit 1
}

[ $# -eq 2 ] || fail "usage: plots/fit.sh FIT_FOLDER PLOT_FOLDER"
fit_folder=$1
plot_folder=$2/fit
script=$(dirname "$0")/fit.gp

# Check the tools and the inputs
command -v gnuplot >/dev/null 2>&1 || fail "gnuplot is not on PATH; install gnuplot-nox"
[ -f "$script" ] || fail "$script not found"
[ -d "$fit_folder" ] || fail "fit folder $fit_folder not found; run jetrim fit first"

# Refuse a constants table without its points, so that no plot goes missing silently
for table in "$fit_folder"/*/*.csv; do
    [ -f "$table" ] || continue
    case $table in *_points.csv) continue ;; esac
    corner=$(basename "$(dirname "$table")")
    device=$(basename "$table" .csv)
    [ -f "$fit_folder/$corner/${device}_${corner}_points.csv" ] ||
        fail "$table has no points file ${device}_${corner}_points.csv beside it"
done

mkdir -p "$plot_folder"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

count=0
for points in "$fit_folder"/*/*_points.csv; do
    [ -f "$points" ] || continue
    corner=$(basename "$(dirname "$points")")
    name=$(basename "$points" _points.csv)
    device=${name%_"$corner"}
    [ "$device" != "$name" ] || fail "$points is not named DEVICE_${corner}_points.csv"
    table=$fit_folder/$corner/$device.csv
    [ -f "$table" ] || fail "$points has no constants table $table"

    # Read vdd, written, sat_pct and reason from the corner's row
    row=$(awk -v corner="$corner" -v device="$device" -v path="$table" '
        function split_row(line, fields,    count, field, quoted, k, c) {
            count = 0; field = ""; quoted = 0
            for (k = 1; k <= length(line); k++) {
                c = substr(line, k, 1)
                if (quoted && c == "\"" && substr(line, k + 1, 1) == "\"") { field = field c; k++ }
                else if (c == "\"") quoted = !quoted
                else if (c == "," && !quoted) { fields[++count] = field; field = "" }
                else field = field c
            }
            fields[++count] = field
            return count
        }
        function bad(text) { print path ":" NR ": " text > "/dev/stderr"; failed = 1; exit 1 }
        /^#/ || /^$/ { next }
        !columns {
            columns = split_row($0, header)
            for (k = 1; k <= columns; k++) where[header[k]] = k
            if (!("corner" in where) || !("device" in where) || !("vdd" in where) || !("written" in where) ||
                !("reason" in where) || !("sat_pct" in where))
                bad("the header lacks corner, device, vdd, written, reason or sat_pct")
            next
        }
        {
            if (split_row($0, fields) != columns) bad("the row does not have " columns " fields")
            if (fields[where["corner"]] != corner || fields[where["device"]] != device) next
            written = fields[where["written"]]
            if (written != "yes" && written != "no") bad("written is \"" written "\", neither yes nor no")
            if (fields[where["vdd"]] !~ /^[0-9.]+([eE][-+]?[0-9]+)?$/) bad("vdd \"" fields[where["vdd"]] "\" is not a number")
            if (fields[where["sat_pct"]] !~ /^[0-9.]+([eE][-+]?[0-9]+)?$/) bad("sat_pct \"" fields[where["sat_pct"]] "\" is not a number")
            if (written == "no" && fields[where["reason"]] == "") bad("a row that is not written gives no reason")
            found++
            result = fields[where["vdd"]] "\t" written "\t" fields[where["sat_pct"]] "\t" fields[where["reason"]]
        }
        END {
            if (failed) exit 1
            if (!columns) { print path ": no header line" > "/dev/stderr"; exit 1 }
            if (found != 1) { print path ": " found + 0 " rows for " device " at " corner ", not 1" > "/dev/stderr"; exit 1 }
            print result
        }' "$table") || fail "cannot read $table"
    vdd=$(printf '%s\n' "$row" | cut -f1)
    written=$(printf '%s\n' "$row" | cut -f2)
    sat_pct=$(printf '%s\n' "$row" | cut -f3)
    reason=$(printf '%s\n' "$row" | cut -f4-)

    # Check the points and split them into the transfer curve and the output curves
    awk -F, -v vdd="$vdd" -v path="$points" -v work="$work" '
        function bad(text) { print path ":" NR ": " text > "/dev/stderr"; failed = 1; exit 1 }
        NR == 1 { if ($0 !~ /^#/) bad("the first line is not a # comment"); next }
        NR == 2 { if ($0 != "group,held_out,v_gs,v_ds,current,model") bad("the header is not group,held_out,v_gs,v_ds,current,model"); next }
        {
            if (NF != 6) bad(NF " fields, not 6")
            if ($1 !~ /^(transfer|saturation|below_knee|knee|reverse)$/) bad("unknown group \"" $1 "\"")
            if ($2 != "yes" && $2 != "no") bad("held_out is \"" $2 "\", neither yes nor no")
            for (k = 3; k <= 6; k++)
                if ($k !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/) bad("field " k " \"" $k "\" is not a number")
            if ($1 == "reverse") next
            if (!($5 > 0)) bad("current " $5 " A of a " $1 " point is not positive")
            held = $2 == "yes"
            if ($1 == "transfer") {
                if ($4 - vdd > 1e-9 || vdd - $4 > 1e-9) bad("a transfer point lies at V_DS = " $4 " V, not V_DD = " vdd " V")
                print $3, $5, $6, held > (work "/transfer.raw")
                transfer[held]++
            } else {
                print $3, $4, $5, $6, held, $1 != "below_knee" > (work "/output.raw")
                output[held]++
            }
        }
        END {
            if (failed) exit 1
            if (NR < 3) { print path ": no points" > "/dev/stderr"; exit 1 }
            if (!transfer[0] || !transfer[1] || !output[0] || !output[1]) {
                print path ": lacks fitted or held-out points of the transfer or output curves" > "/dev/stderr"; exit 1
            }
        }' "$points" || fail "cannot read $points"

    # Sort by V_GS, then V_DS, and split the output curves into one block per
    # level, the fitted levels apart from the held-out levels between them
    sort -g -k1,1 "$work/transfer.raw" >"$work/transfer.dat"
    awk '$5 == 0 { print $1 }' "$work/output.raw" | sort -gu >"$work/fitted.levels"
    sort -g -k1,1 -k2,2 "$work/output.raw" |
        awk -v work="$work" 'FNR == NR { fitted[$1] = 1; next }
            {
                file = ($1 in fitted) ? work "/output.dat" : work "/between.dat"
                if (file in level && $1 != level[file]) { print "" > file; print "" > file }
                level[file] = $1
                print > file
            }' "$work/fitted.levels" -
    touch "$work/between.dat"
    levels=$(tr '\n' ' ' <"$work/fitted.levels")
    between=$(awk 'NF { count++ } END { print count + 0 }' "$work/between.dat")
    rm -f "$work/transfer.raw" "$work/output.raw" "$work/fitted.levels"

    # Draw the plot
    if [ "$written" = yes ]; then
        title="$device at $corner, written with sat_pct $(printf '%.2f' "$sat_pct")%"
    else
        title="$device at $corner, not written because $reason"
    fi
    image=$plot_folder/${device}_$corner.png
    rm -f "$image"
    gnuplot -c "$script" "$work" "$image" "$title" "$vdd" "$levels" "$between" || fail "gnuplot failed on $points"
    [ -s "$image" ] || fail "gnuplot wrote no $image"
    echo "plots: $title: $image"
    count=$((count + 1))
done

[ "$count" -gt 0 ] || fail "no DEVICE_CORNER_points.csv under $fit_folder/*/; run jetrim fit first"
echo "plots: drew $count fit plots in $plot_folder"

#!/bin/sh
# Liberty plots

# Usage: plots/liberty.sh JETRIM LIBRARY_FOLDER PLOT_FOLDER CORNERS CELLS SHIPPED
# Draws PLOT_FOLDER/liberty/CELL_CORNER.png for each corner of CORNERS and cell
# of CELLS from LIBRARY_FOLDER/jetrim_CORNER.lib, with the kit's own tables
# beside at each corner of SHIPPED.

set -eu

fail() {
    echo "plots: $*" >&2
    exit 1
}

[ $# -eq 6 ] || fail "usage: plots/liberty.sh JETRIM LIBRARY_FOLDER PLOT_FOLDER CORNERS CELLS SHIPPED"
jetrim=$1
library_folder=$2
plot_folder=$3/liberty
corners=$4
cells=$5
shipped=$6
script=$(dirname "$0")/liberty.gp

# Check the tools and every library before the first plot
command -v gnuplot >/dev/null 2>&1 || fail "gnuplot is not on PATH; install gnuplot-nox"
[ -f "$script" ] || fail "$script not found"
[ -x "$jetrim" ] || fail "$jetrim not found; run make binary"
[ -n "$corners" ] || fail "no corner given"
[ -n "$cells" ] || fail "no cell given"
for corner in $corners; do
    [ -f "$library_folder/jetrim_$corner.lib" ] ||
        fail "$library_folder/jetrim_$corner.lib not found; build it with make CORNERS=$corner"
done
for corner in $shipped; do
    case " $corners " in
    *" $corner "*) ;;
    *) fail "$corner is to be compared with the kit but is not among the corners $corners" ;;
    esac
done

mkdir -p "$plot_folder"
count=0
for corner in $corners; do
    library=$library_folder/jetrim_$corner.lib
    compare=0
    for name in $shipped; do
        [ "$name" = "$corner" ] && compare=1
    done

    for cell in $cells; do
        # Write the curves of every arc, and the kit's beside them
        work=$plot_folder/data/$corner/$cell
        rm -rf "$work"
        shipped_option=""
        [ "$compare" = 0 ] || shipped_option="--shipped $corner"
        errors=$("$jetrim" curves --lib "$library" --cell "$cell" --out "$work" $shipped_option 2>&1 >/dev/null) ||
            fail "$cell at $corner: $(printf '%s' "${errors:-jetrim curves failed}" | sed 's/^jetrim: //')"

        # Gather each arc's name and slews
        arcs=""
        labels=""
        slews=""
        slew_count=""
        for data in "$work"/*.dat; do
            [ -f "$data" ] || continue
            case $data in *_shipped.dat) continue ;; esac
            arc=$(basename "$data" .dat)
            arc_slews=$(sed -n 's/^# slews_ns: //p' "$data")
            [ -n "$arc_slews" ] || fail "$data has no slews_ns line"
            number=$(printf '%s\n' "$arc_slews" | wc -w)
            [ -z "$slew_count" ] || [ "$number" = "$slew_count" ] ||
                fail "$data has $number slews, the other arcs of $cell have $slew_count"
            slew_count=$number
            arcs="$arcs $arc"
            labels="$labels $(printf '%s\n' "$arc" | sed 's/_to_/→/')"
            slews="$slews $arc_slews"
        done
        [ -n "$arcs" ] || fail "jetrim curves wrote no arc of $cell at $corner into $work"

        # Draw the plot
        if [ "$compare" = 1 ]; then
            title="$cell at $corner: $(basename "$library") in lines, the kit's sky130_fd_sc_hd__$corner.lib in dotted lines with marks"
        else
            title="$cell at $corner: $(basename "$library")"
        fi
        image=$plot_folder/${cell}_$corner.png
        rm -f "$image"
        gnuplot -c "$script" "$work" "$image" "$title" "$arcs" "$labels" "$slew_count" "$slews" "$compare" ||
            fail "gnuplot failed on $work"
        [ -s "$image" ] || fail "gnuplot wrote no $image"
        echo "plots: $title: $image"
        count=$((count + 1))
    done
done
echo "plots: drew $count Liberty plots in $plot_folder"

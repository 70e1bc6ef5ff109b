#!/bin/bash
# Interruption check
#
# Usage: interrupt.sh JETRIM group|process
# Starts jetrim lib on clkinv_2 at tt_025C_1v80 in a session of its own, with
# --out and --index in a scratch folder, waits until ngspice runs, and sends
# SIGINT to jetrim's process group or to jetrim alone. Passes when jetrim
# exits non-zero with one line, no ngspice of its session is left, the
# planted library and the index are unchanged, and no report appears.
jetrim=$1
target=$2
cell=sky130_fd_sc_hd__clkinv_2
corner=tt_025C_1v80
scratch=build/interrupt_test/$target
case $target in
    group) wanted=2 ;;
    process) wanted=1 ;;
    *) echo "unknown target $target, give group or process"; exit 1 ;;
esac

# Stop what is left of the session, then fail
fail() {
    echo "FAILED: $1"
    for leftover in $(pgrep -s "$pid"); do
        echo "stopping leftover process $leftover ($(ps -o comm= -p "$leftover"))"
        kill -KILL "$leftover"
    done
    exit 1
}

# Say whether a process runs, counting a zombie as ended
running() {
    state=$(ps -o stat= -p "$1")
    [ -n "$state" ] && [ "${state#Z}" = "$state" ]
}

# Plant an earlier library and copy the committed index
rm -rf "$scratch"
mkdir -p "$scratch/out" "$scratch/index/$cell"
cp "index/$cell/$corner.idx" "$scratch/index/$cell/"
echo "planted earlier library" > "$scratch/out/$cell.lib"
library_before=$(sha256sum < "$scratch/out/$cell.lib")
index_before=$(sha256sum < "$scratch/index/$cell/$corner.idx")
echo "planted $scratch/out/$cell.lib and copied the index to $scratch/index"

# Start jetrim in a session and process group of its own. ngspice runs in
# process groups of its own inside that session, so the session finds it.
setsid "$jetrim" lib --cells clkinv_2 --corner "$corner" --jobs 2 --out "$scratch/out" --index "$scratch/index" \
    > "$scratch/stdout" 2> "$scratch/stderr" &
pid=$!
echo "started jetrim lib as process $pid"
if [ "$(ps -o sid= -p "$pid" | tr -d ' ')" != "$pid" ]; then
    fail "jetrim did not start as the leader of its own session"
fi

# Wait until enough ngspice runs at once
seen=0
for poll in $(seq 1 300); do
    seen=$(pgrep -s "$pid" -x ngspice | wc -l)
    [ "$seen" -ge "$wanted" ] && break
    running "$pid" || break
    sleep 0.1
done
echo "poll $poll: $seen ngspice running"
[ "$seen" -ge "$wanted" ] || fail "fewer than $wanted ngspice ran at once before jetrim ended"

# Send SIGINT
if [ "$target" = group ]; then
    echo "sending SIGINT to process group $pid"
    kill -INT -- "-$pid"
else
    echo "sending SIGINT to process $pid alone"
    kill -INT "$pid"
fi

# Wait a bounded number of polls for jetrim to end
for poll in $(seq 1 100); do
    running "$pid" || break
    sleep 0.1
done
running "$pid" && fail "jetrim still runs 100 polls after SIGINT"
wait "$pid"
status=$?
echo "jetrim ended after poll $poll with status $status"
echo "its output:"
cat "$scratch/stdout"
echo "its errors:"
cat "$scratch/stderr"

# Check the status and the one error line
[ "$status" -ne 0 ] || fail "jetrim exited with status 0"
lines=$(grep -c . "$scratch/stderr")
[ "$lines" -eq 1 ] || fail "jetrim printed $lines error lines, one was expected"
grep -q -F "jetrim: interrupted by SIGINT" "$scratch/stderr" || fail "the error line does not name SIGINT"

# Check that no ngspice is left
left=$(pgrep -s "$pid" -x ngspice | wc -l)
echo "$left ngspice left in the session"
[ "$left" -eq 0 ] && [ -z "$(pgrep -s "$pid")" ] || fail "processes are left in jetrim's session"

# Check the outputs
[ "$(sha256sum < "$scratch/out/$cell.lib")" = "$library_before" ] || fail "the planted library changed"
[ "$(sha256sum < "$scratch/index/$cell/$corner.idx")" = "$index_before" ] || fail "the index changed"
[ ! -e "$scratch/out/$cell.json" ] || fail "a report appeared"
temporary=$(find "$scratch" -name '*.tmp*')
[ -z "$temporary" ] || fail "temporary files are left: $temporary"
echo "planted library and index unchanged, no report and no temporary file"
echo "passed"

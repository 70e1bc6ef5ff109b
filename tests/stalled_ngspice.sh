#!/bin/bash
# Stalled ngspice check
#
# Usage: stalled_ngspice.sh JETRIM stall|sigterm|sigint
# Runs jetrim waveform at a corner of its own, in a session of its own, with
# a fake ngspice first on PATH that echoes the marker of point 0 and sleeps.
# With stall, waits for the line that names the deck and the point once no
# point has finished for 30 s, checks that jetrim still runs, and stops it
# with SIGTERM. With sigterm or sigint, sends that signal as soon as the fake
# runs. Passes when jetrim ends with 128 plus the signal's number (143 for
# SIGTERM, 130 for SIGINT) and leaves no process in its session.
jetrim=$1
mode=$2
case $mode in
    stall) signal=TERM; status_wanted=143; temp=31 ;;
    sigterm) signal=TERM; status_wanted=143; temp=32 ;;
    sigint) signal=INT; status_wanted=130; temp=33 ;;
    *) echo "unknown mode $mode, give stall, sigterm or sigint"; exit 1 ;;
esac
scratch=$(pwd)/build/stalled_ngspice_test/$mode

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

# Milliseconds since the epoch
now_ms() {
    echo $(( $(date +%s%N) / 1000000 ))
}

# Write the fake ngspice, which records its deck and then stalls
rm -rf "$scratch"
mkdir -p "$scratch/bin"
cat > "$scratch/bin/ngspice" <<EOF
#!/bin/sh
echo "\$(pwd)/\$2" > "$scratch/deck.txt"
echo "jetrim point 0"
exec sleep 120
EOF
chmod +x "$scratch/bin/ngspice"
echo "wrote a fake ngspice that stalls on point 0 in $scratch/bin"

# Start jetrim in a session and process group of its own
PATH="$scratch/bin:$PATH" setsid "$jetrim" waveform --vdd 1.7 --temp "$temp" --out "$scratch/waveform.txt" \
    > "$scratch/stdout" 2> "$scratch/stderr" &
pid=$!
echo "started jetrim waveform at 1.7 V and $temp C as process $pid"

# Wait for the fake to start
for poll in $(seq 1 300); do
    [ -s "$scratch/deck.txt" ] && break
    running "$pid" || break
    sleep 0.1
done
[ -s "$scratch/deck.txt" ] || fail "the fake ngspice did not start within 300 polls; errors: $(cat "$scratch/stderr")"
started=$(now_ms)
deck=$(cat "$scratch/deck.txt")
echo "poll $poll: the fake ngspice runs on $deck"

# Wait for the stall line, which must come after 30 s and by 45 s
if [ "$mode" = stall ]; then
    for poll in $(seq 1 450); do
        grep -q "no point has finished" "$scratch/stderr" && break
        running "$pid" || break
        sleep 0.1
    done
    waited=$(( $(now_ms) - started ))
    echo "poll $poll: $waited ms after the fake started"
    line=$(grep "no point has finished" "$scratch/stderr")
    [ -n "$line" ] || fail "no stall line within 450 polls; errors: $(cat "$scratch/stderr")"
    echo "stall line: $line"
    [ "$waited" -ge 29000 ] || fail "the stall line came after $waited ms, before 30 s"
    expected="$deck: no point has finished for 30 s, still waiting on point 0"
    case $line in
        "$expected"*) echo "the line names the deck, the point and 30 s" ;;
        *) fail "the line does not begin with: $expected" ;;
    esac
    running "$pid" || fail "jetrim ended by itself, but nothing may stop a run for time"
    echo "jetrim still runs"
fi

# Send the signal to jetrim alone
echo "sending SIG$signal to process $pid"
kill -"$signal" "$pid"
for poll in $(seq 1 100); do
    running "$pid" || break
    sleep 0.1
done
running "$pid" && fail "jetrim still runs 100 polls after SIG$signal"
wait "$pid"
status=$?
echo "jetrim ended after poll $poll with status $status"
echo "its output:"
cat "$scratch/stdout"
echo "its errors:"
cat "$scratch/stderr"

# Check the status, the last line and the session
[ "$status" -eq "$status_wanted" ] || fail "jetrim ended with status $status, not $status_wanted"
tail -n 1 "$scratch/stderr" | grep -q -F "jetrim: interrupted by SIG$signal" || fail "the last error line does not name SIG$signal"
[ -z "$(pgrep -s "$pid")" ] || fail "processes are left in jetrim's session"
[ ! -e "$scratch/waveform.txt" ] || fail "a waveform file was written"
echo "status $status_wanted, no process left and no waveform file"
echo "passed"

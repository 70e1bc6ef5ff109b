#!/bin/bash
# Timed launcher
#
# Usage: timed.sh LOG COMMAND [ARGUMENTS...]
# Runs the command and appends its wall time in seconds and its command
# line to LOG, one line per command. The benchmark gives it to make as
# LAUNCH, so that each waveform and cell run is timed on its own.
log=$1
shift
start=$(date +%s.%N)
"$@"
status=$?
end=$(date +%s.%N)
awk -v start="$start" -v end="$end" -v command="$*" -v status="$status" \
    'BEGIN { printf "%.1f s, status %d: %s\n", end - start, status, command }' >>"$log"
exit "$status"

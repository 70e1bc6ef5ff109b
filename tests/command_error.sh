#!/bin/sh
# Command error check
#
# Usage: command_error.sh PATTERN COMMAND [ARGUMENTS...]
# Passes when the command exits non-zero and prints one error line, on
# standard error, holding PATTERN.
pattern=$1
shift
echo "running: $*"
output=$("$@" 2>&1 >/dev/null)
status=$?
echo "$output"
if [ "$status" -eq 0 ]; then
    echo "the command passed, but it must fail"
    exit 1
fi
lines=$(printf '%s\n' "$output" | grep -c .)
if [ "$lines" -ne 1 ]; then
    echo "the command printed $lines error lines, one was expected"
    exit 1
fi
if ! printf '%s\n' "$output" | grep -q -F -- "$pattern"; then
    echo "the message lacks: $pattern"
    exit 1
fi
echo "failed as expected"

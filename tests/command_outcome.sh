#!/bin/sh
# Command outcome check
#
# Usage: command_outcome.sh fails|passes PATTERN COMMAND [ARGUMENTS...]
# With fails, passes when the command exits non-zero and a line on standard
# error holds PATTERN. With passes, passes when the command exits zero with
# nothing on standard error and a line on standard output holds PATTERN.
outcome=$1
pattern=$2
shift 2
echo "running: $*"
errors=$(mktemp)
output=$("$@" 2>"$errors")
status=$?
error_text=$(cat "$errors")
rm -f "$errors"
echo "exit status $status"
echo "standard output:"
printf '%s\n' "$output"
echo "standard error:"
printf '%s\n' "$error_text"

case $outcome in
fails)
    if [ "$status" -eq 0 ]; then
        echo "the command passed, but it must fail"
        exit 1
    fi
    if ! printf '%s\n' "$error_text" | grep -q -F -- "$pattern"; then
        echo "no error line holds: $pattern"
        exit 1
    fi
    echo "failed as expected"
    ;;
passes)
    if [ "$status" -ne 0 ]; then
        echo "the command failed, but it must pass"
        exit 1
    fi
    if [ -n "$error_text" ]; then
        echo "the command printed error lines"
        exit 1
    fi
    if ! printf '%s\n' "$output" | grep -q -F -- "$pattern"; then
        echo "no output line holds: $pattern"
        exit 1
    fi
    echo "passed as expected"
    ;;
*)
    echo "unknown outcome $outcome, give fails or passes"
    exit 1
    ;;
esac

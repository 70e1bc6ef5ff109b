#!/bin/sh
# Pending list check cases
#
# Usage: pending_list_check.sh CHECK CASE_FOLDER
# Runs CHECK on each case. A case whose first line begins "# allowed" must
# pass with no error line. A case whose first line is "# refused at lines N M
# ..." must fail with one error line for each of those lines and no other.
check=$1
folder=$2
failures=0
count=0

for case_file in "$folder"/*.txt; do
    if [ ! -f "$case_file" ]; then
        echo "no case in $folder"
        exit 1
    fi
    count=$((count + 1))
    first=$(head -n 1 "$case_file")
    echo "running: $check $case_file"
    errors=$("$check" "$case_file" 2>&1 >/dev/null)
    status=$?
    [ -n "$errors" ] && printf '%s\n' "$errors"

    # Read what the case expects
    case "$first" in
        "# allowed"*)
            expected="" ;;
        "# refused at lines "*)
            expected=$(printf '%s\n' "$first" | sed 's/^# refused at lines \([0-9 ]*\):.*/\1/')
            if [ "$expected" = "$first" ] || [ -z "$expected" ]; then
                echo "FAIL $case_file: its first line names no line numbers"
                failures=$((failures + 1))
                continue
            fi ;;
        *)
            echo "FAIL $case_file: its first line says neither '# allowed' nor '# refused at lines'"
            failures=$((failures + 1))
            continue ;;
    esac

    # Compare the lines named by the check with the expected ones
    named=$(printf '%s\n' "$errors" | sed -n "s|^check_pending: $case_file line \([0-9]*\):.*|\1|p" | tr '\n' ' ')
    unnamed=$(printf '%s\n' "$errors" | grep -c -v "^check_pending: $case_file line [0-9]*:")
    [ -z "$errors" ] && unnamed=0
    expected=$(echo $expected)
    named=$(echo $named)
    if [ -z "$expected" ] && [ "$status" -ne 0 ]; then
        echo "FAIL $case_file: the check failed with status $status, but the case is allowed"
        failures=$((failures + 1))
    elif [ -n "$expected" ] && [ "$status" -eq 0 ]; then
        echo "FAIL $case_file: the check passed, but lines $expected must fail"
        failures=$((failures + 1))
    elif [ "$named" != "$expected" ] || [ "$unnamed" -ne 0 ]; then
        echo "FAIL $case_file: the check named lines '$named' and $unnamed other error lines, expected lines '$expected'"
        failures=$((failures + 1))
    elif [ -n "$expected" ]; then
        echo "ok: failed at lines $expected"
    else
        echo "ok: passed"
    fi
done

# Check that a missing list fails with one line naming it
missing="$folder/none.txt"
echo "running: $check $missing"
errors=$("$check" "$missing" 2>&1 >/dev/null)
status=$?
printf '%s\n' "$errors"
if [ "$status" -eq 0 ] || [ "$(printf '%s\n' "$errors" | grep -c .)" -ne 1 ] ||
    ! printf '%s\n' "$errors" | grep -q -F "$missing"; then
    echo "FAIL $missing: a missing list must fail with one line naming it"
    failures=$((failures + 1))
else
    echo "ok: failed with one line"
fi

echo "$count cases and a missing list, $failures failures"
[ "$failures" -eq 0 ]

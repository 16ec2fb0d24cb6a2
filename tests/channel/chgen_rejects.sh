#!/bin/bash
# Every broken trace file must stop chgen with its own message and leave no output behind.
set -u
chgen=$1
cases=$2
work=$3

failed=0
count=0

check() {
    local input=$1 expect=$2
    count=$((count + 1))
    rm -rf "$work" && mkdir -p "$work"
    local message status
    message=$("$chgen" "$input" "$work" 2>&1 >/dev/null)
    status=$?
    if [ "$status" -eq 0 ]; then
        echo "FAIL: $input accepted"
        failed=$((failed + 1))
    elif [[ "$message" != *"$expect"* ]]; then
        echo "FAIL: $input: expected '$expect', got '$message'"
        failed=$((failed + 1))
    elif [ -n "$(ls -A "$work")" ]; then
        echo "FAIL: $input left files in $work"
        failed=$((failed + 1))
    else
        echo "ok: $(basename "$input"): $message"
    fi
}

shopt -s nullglob
inputs=("$cases"/*.txt)
if [ ${#inputs[@]} -lt 5 ]; then
    echo "FAIL: too few cases in $cases"
    exit 1
fi
for input in "${inputs[@]}"; do
    expect=$(sed -n '1s/^# expect: //p' "$input")
    if [ -z "$expect" ]; then
        echo "FAIL: $input has no '# expect:' line"
        failed=$((failed + 1))
        continue
    fi
    check "$input" "$expect"
done
check "$cases/no_such_file.txt" "cannot open the board trace file"

echo "chgen_rejects: $count cases, $failed failed"
[ "$failed" -eq 0 ]

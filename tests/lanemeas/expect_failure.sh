#!/bin/sh
# usage: expect_failure.sh PATTERN COMMAND...
# Passes only on exit status 2 with PATTERN in the error text, so a crash or a silent pass fails.
pattern=$1
shift
output=$("$@" 2>&1)
status=$?
if [ "$status" -ne 2 ]; then
    echo "expected exit status 2, got $status"
    echo "$output"
    exit 1
fi
if ! printf '%s\n' "$output" | grep -q -- "$pattern"; then
    echo "error text does not contain '$pattern':"
    echo "$output"
    exit 1
fi
echo "$output"

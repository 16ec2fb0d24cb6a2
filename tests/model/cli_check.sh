#!/bin/sh
# usage: cli_check.sh STATUS PATTERN... -- COMMAND...
# Passes only when COMMAND exits with STATUS and its output holds every PATTERN (grep -E).
status=$1
shift
patterns=""
while [ $# -gt 0 ] && [ "$1" != "--" ]; do
    patterns="$patterns
$1"
    shift
done
[ "${1:-}" = "--" ] || { echo "cli_check.sh: no '--' before the command"; exit 2; }
shift
output=$("$@" 2>&1)
got=$?
echo "$output"
if [ "$got" -ne "$status" ]; then
    echo "expected exit status $status, got $got"
    exit 1
fi
missing=0
printf '%s\n' "$patterns" | while IFS= read -r pattern; do
    [ -z "$pattern" ] && continue
    if ! printf '%s\n' "$output" | grep -E -q -- "$pattern"; then
        echo "output does not match '$pattern'"
        exit 1
    fi
done || missing=1
exit $missing

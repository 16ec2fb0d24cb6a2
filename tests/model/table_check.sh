#!/bin/sh
# usage: table_check.sh FILE -- COMMAND...
# Passes only when COMMAND exits with 0 and writes FILE: comment lines, a header line of column
# names, then at least one row with a number in every column.
table=$1
shift
[ "${1:-}" = "--" ] || { echo "table_check.sh: no '--' before the command"; exit 2; }
shift

# a file left by an earlier run must not pass for this one
rm -f "$table"
"$@" || { echo "the command exited with status $?"; exit 1; }
[ -f "$table" ] || { echo "nothing written to $table"; exit 1; }

awk '
    /^#/ { next }
    !header {
        for (i = 1; i <= NF; i++)
            if ($i !~ /^[a-z][a-z0-9_]*$/) { print FILENAME ":" NR ": header field \"" $i "\" is not a column name"; bad = 1; exit }
        header = NF
        next
    }
    {
        if (NF != header) { print FILENAME ":" NR ": " NF " fields under a header of " header; bad = 1; exit }
        for (i = 1; i <= NF; i++)
            if ($i !~ /^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$/) { print FILENAME ":" NR ": field " i " (\"" $i "\") is not a number"; bad = 1; exit }
        rows++
    }
    END {
        if (bad) exit 1
        if (!header) { print FILENAME ": no header line"; exit 1 }
        if (!rows) { print FILENAME ": no rows under the header"; exit 1 }
        print FILENAME ": " header " columns, " rows " rows"
    }
' "$table"

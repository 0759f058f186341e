#!/bin/sh
# Stands in for signoff sim in tests/refine.test: it writes the planted figures of
# REFINE_PLANTED_BIAS (the bias bench), REFINE_PLANTED (the other benches at the corners) or
# REFINE_PLANTED_MISMATCH (samples) as values.csv, and appends its arguments to
# REFINE_PLANTED_LOG where that is set. As signoff does, it keeps the corners of --corner and
# names each place with the conditions of --at after its corner ("tt cload=3e-11 sample 4").
[ -n "$REFINE_PLANTED_LOG" ] && echo "$*" >> "$REFINE_PLANTED_LOG"
out=""
samples=0
bias=0
corners=""
at=""
while [ $# -gt 0 ]; do
    case $1 in
        --out) out=$2; shift ;;
        --samples) samples=$2; shift ;;
        --corner) corners=$2; shift ;;
        --at) at="$at $2"; shift ;;
        bias) bias=1 ;;
    esac
    shift
done
[ -n "$out" ] || { echo "SIGNOFF ERROR: no --out"; exit 2; }
planted=$REFINE_PLANTED
[ "$bias" -eq 1 ] && planted=$REFINE_PLANTED_BIAS
[ "$samples" -gt 0 ] && planted=$REFINE_PLANTED_MISMATCH
if [ "$(head -n 1 "$planted")" = "ERROR" ]; then
    echo "SIGNOFF ERROR: planted failure"
    exit 2
fi
mkdir -p "$out/spec/ac/tt" "$out/spec/slew/tt"
awk -F, -v OFS=, -v corners="$corners" -v at="$at" '
    NR == 1 { print; next }
    {
        split($2, words, " ")
        if (corners != "" && index("," corners ",", "," words[1] ",") == 0) next
        rest = substr($2, length(words[1]) + 1)
        $2 = words[1] at rest
        print
    }' "$planted" > "$out/spec/values.csv"
echo "planted figures from $planted"

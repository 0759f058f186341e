#!/usr/bin/env bash
# usage: doc/probe/bench_converge.sh [EXTRACTIONS, default 4] [REVISION of the old startup deck, default HEAD]
set -eu
root=$(cd "$(dirname "$0")/../.." && pwd)
count=${1:-4}
old=${2:-HEAD}
work=$root/build/bench_converge
[ -f "$root/build/signoff/opamp/netlists/opamp.spice" ] || { echo "bench_converge: no extracted netlists; run make first" >&2; exit 1; }
rm -rf "$work"
mkdir -p "$work/old"
git -C "$root" show "$old:benches/startup.sp" > "$work/old/startup.sp"
printf 'include = "signoff/opamp.toml"\n\n[[bench]]\nname = "startup_old"\ndeck = "build/bench_converge/old/startup.sp"\n' > "$work/steps.toml"

tree=$(git -C "$root" rev-parse --short HEAD)
changes=$(git -C "$root" status --porcelain --untracked-files=no | awk '{print $2}' | cut -d/ -f1 | sort -u | tr '\n' ' ')
[ -z "$changes" ] || tree="$tree, tree with uncommitted changes in ${changes% }"
echo "written by doc/probe/bench_converge.sh on $tree, old startup deck of $old, $count extractions of the layout of the last signoff run"
printf '%-10s %-12s %-8s %s\n' extraction bench corner figures

# Each signoff sim extracts the layout again, and the node order of each extraction differs.
cd "$root"
for extraction in $(seq 1 "$count"); do
    out=$work/extraction_$extraction
    signoff sim "$work/steps.toml" slew enable startup startup_old \
        --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out "$out" > "$out.log" 2>&1 || true
    echo "extraction $extraction: opamp.spice md5 $(md5sum < "$out/netlists/opamp.spice" | cut -c1-12)"
    for bench in slew enable startup startup_old; do
        for corner in tt ss_cold ff_hot; do
            log=$out/spec/$bench/$corner/run.log
            if [ ! -f "$log" ]; then
                figures="no run log"
            else
                figures=$(awk '$2 == "=" && $1 ~ /^[a-z_]+$/ {printf "%s %.6g  ", $1, $3}' "$log")
                stop=$(grep -o 'Timestep too small; time = [^,]*' "$log" | head -n 1 || true)
                [ -z "$stop" ] || figures="$figures STOPPED: $stop"
            fi
            printf '%-10s %-12s %-8s %s\n' "$extraction" "$bench" "$corner" "$figures"
        done
    done
done

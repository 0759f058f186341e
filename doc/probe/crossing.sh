#!/usr/bin/env bash
# usage: doc/probe/crossing.sh [FOLDER of extracted netlists, default build/signoff/opamp/netlists]
set -eu
root=$(cd "$(dirname "$0")/../.." && pwd)
netlists=${1:-$root/build/signoff/opamp/netlists}
work=$root/build/crossing
rm -rf "$work"
mkdir -p "$work"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/"
for cell in opamp opamp_bias; do
    [ -f "$netlists/$cell.spice" ] || { echo "crossing: no extracted $netlists/$cell.spice; run make first" >&2; exit 1; }
done

echo "written by doc/probe/crossing.sh (ngspice, extracted netlists of the last signoff run, rshunt 1e12)"
printf '%-8s %-6s %-10s %s\n' crossing bench figure value
for crossing in "ff_cold mos_ff res_wcs cap_wcs -40 3.0" "ss_hot mos_ss res_wcs cap_wcs 85 3.0"; do
    set -- $crossing
    for bench in bias op slew ac; do
        deck=$work/${bench}_$1.sp
        {
            head -n 1 "$root/benches/$bench.sp"
            echo ".lib cornerMOShv.lib $2"
            echo ".lib cornerRES.lib $3"
            echo ".lib cornerCAP.lib $4"
            echo ".temp $5"
            echo ".param vdd=$6"
            echo ".option rshunt=1e12"
            echo ".include $root/benches/conditions.sp"
            echo ".include $netlists/opamp_bias.spice"
            echo ".include $netlists/opamp.spice"
            tail -n +2 "$root/benches/$bench.sp"
        } > "$deck"
        (cd "$work" && PDK=ihp-sg13g2 ngspice -b "$deck" > "${deck%.sp}.log" 2>&1) || true
        figures=$(awk '$2 == "=" && $1 ~ /^[a-z_]+$/ {print $1, $3}' "${deck%.sp}.log")
        [ -n "$figures" ] || { echo "crossing: no figures in ${deck%.sp}.log" >&2; exit 1; }
        echo "$figures" | while read -r name value; do
            printf '%-8s %-6s %-10s %.4g\n' "$1" "$bench" "$name" "$value"
        done
    done
done

#!/usr/bin/env bash
set -eu
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$root/build/rz_sweep
rm -rf "$work"
mkdir -p "$work"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/"

conditions=$root/benches/conditions.sp

echo "written by doc/probe/rz_sweep.sh (ngspice, schematic, bias from opamp_bias)"
printf '%-10s %-8s %-10s %-8s\n' rz_l_um corner gbw_mhz pm_deg
for length in 10 12.5 13 13.75; do
    sizes=$work/sizes_$length.json
    sed "s/\"rz\": {\"w_um\": 1.0, \"l_um\": [0-9.]*,/\"rz\": {\"w_um\": 1.0, \"l_um\": $length,/" \
        "$root/design/opamp_sizes.json" > "$sizes"
    grep -q "\"l_um\": $length, \"segments\"" "$sizes" || { echo "rz_sweep: no rz length in the sizes file" >&2; exit 1; }
    "$root/bin/todampsizer" netlist "$sizes" "$work/cells_$length" > /dev/null
    for corner in "tt mos_tt res_typ cap_typ 27 3.3" "ss_cold mos_ss res_wcs cap_wcs -40 3.0" \
                  "ff_hot mos_ff res_bcs cap_bcs 85 3.6"; do
        set -- $corner
        deck=$work/ac_${length}_$1.sp
        {
            head -n 1 "$root/benches/ac.sp"
            echo ".lib cornerMOShv.lib $2"
            echo ".lib cornerRES.lib $3"
            echo ".lib cornerCAP.lib $4"
            echo ".temp $5"
            echo ".param vdd=$6"
            echo ".include $conditions"
            echo ".include $work/cells_$length/opamp_core.spice"
            echo ".include $work/cells_$length/opamp_bias.spice"
            echo ".include $work/cells_$length/opamp.spice"
            tail -n +2 "$root/benches/ac.sp"
        } > "$deck"
        (cd "$work" && PDK=ihp-sg13g2 ngspice -b "$deck" > "${deck%.sp}.log" 2>&1)
        gbw=$(awk '$1 == "gbw_mhz" {print $3}' "${deck%.sp}.log")
        pm=$(awk '$1 == "pm_deg" {print $3}' "${deck%.sp}.log")
        [ -n "$gbw" ] && [ -n "$pm" ] || { echo "rz_sweep: no figures in ${deck%.sp}.log" >&2; exit 1; }
        printf '%-10s %-8s %-10.2f %-8.1f\n' "$length" "$1" "$gbw" "$pm"
    done
done

#!/usr/bin/env bash
# usage: doc/probe/enable_split.sh   (schematic at tt, first enable pulse of benches/enable.sp)
set -eu
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$root/build/enable_split
rm -rf "$work"
mkdir -p "$work"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/"
[ -f "$root/build/sequencer/sequencer.so" ] || { echo "enable_split: no build/sequencer/sequencer.so; run make first" >&2; exit 1; }
"$root/bin/todampsizer" netlist "$root/design/opamp_sizes.json" "$work/cells" > /dev/null

deck=$work/split.sp
{
    head -n 1 "$root/benches/enable.sp"
    echo ".lib cornerMOShv.lib mos_tt"
    echo ".lib cornerRES.lib res_typ"
    echo ".lib cornerCAP.lib cap_typ"
    echo ".temp 27"
    echo ".param vdd=3.3"
    echo ".option rshunt=1e12"
    echo ".include $root/benches/conditions.sp"
    for cell in opamp_core opamp_bias opamp; do
        echo ".include $work/cells/$cell.spice"
    done
    sed -n '2,/^\.control/p' "$root/benches/enable.sp" | sed "s|\\\$ROOT|$root|"
    cat <<'END'
set num_threads=1
tran 10n 9u
meas tran t_enable when v(enable)=1.65 rise=1
meas tran t_en when v(en)=1.65 rise=1
meas tran t_bias_ok when v(bias_ok)=1.65 rise=1
meas tran t_clamp when v(clamp)=1.65 fall=1
meas tran t_lin when v(out)=1.555 rise=1
let error = abs(v(out) - 1.65)
meas tran t_settled when error=0.00165 fall=last
.endc
.end
END
} > "$deck"
(cd "$work" && PDK=ihp-sg13g2 ngspice -b "$deck" > split.log 2>&1)
echo "written by doc/probe/enable_split.sh (ngspice, schematic, tt, first enable pulse)"
awk '$1 ~ /^t_/ && $2 == "=" {printf "%-10s %.4f us\n", $1, $3 * 1e6}' "$work/split.log"
count=$(grep -c '^t_[a-z_]* *= ' "$work/split.log" || true)
[ "$count" = 6 ] || { echo "enable_split: $count of 6 times in $work/split.log" >&2; exit 1; }

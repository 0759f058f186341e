#!/usr/bin/env bash
# usage: doc/probe/bias_loop.sh [FOLDER of schematic netlists, default build/cells]
set -eu
root=$(cd "$(dirname "$0")/../.." && pwd)
cells=${1:-$root/build/cells}
work=$root/build/bias_loop
rm -rf "$work"
mkdir -p "$work"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/"
[ -f "$cells/opamp_bias.spice" ] || { echo "bias_loop: no $cells/opamp_bias.spice; run make netlists first" >&2; exit 1; }

# LOOP OPENED AT THE GATE OF MV1
# The copy of the cell takes the gate of MV1 off x onto a node of its own, which 1 GH holds at
# the DC level of x while 1 F injects the test signal. The loop gain is -v(x)/v(gate), where
# the operating point is that of the closed loop.
sed -e 's/^\(XMV1 y\) x /\1 gate /' "$cells/opamp_bias.spice" > "$work/opamp_bias_open.spice"
grep -q '^XMV1 y gate ' "$work/opamp_bias_open.spice" || { echo "bias_loop: no XMV1 y x in $cells/opamp_bias.spice" >&2; exit 1; }

echo "written by doc/probe/bias_loop.sh (ngspice, schematic of ${cells#$root/}, loop of MV1 and MV3 opened at the gate of MV1, M8 held by 0.9 V)"
printf '%-18s %12s %12s %12s\n' crossing "dc gain dB" "unity MHz" "margin deg"
for crossing in "ff_85_3v0_wcs mos_ff res_wcs cap_wcs 85 3.0" "ss_m40_3v6_bcs mos_ss res_bcs cap_bcs -40 3.6" \
        "tt mos_tt res_typ cap_typ 27 3.3"; do
    set -- $crossing
    deck=$work/loop_$1.sp
    cat > "$deck" <<EOF
loop gain of the VGS/R loop of opamp_bias at $1
.lib cornerMOShv.lib $2
.lib cornerRES.lib $3
.lib cornerCAP.lib $4
.temp $5
.include $work/opamp_bias_open.spice
vdd vdd 0 $6
ven en 0 $6
xbias vdd 0 en ibias ok opamp_bias
vdiode vdd ibias 0.9
lhold xbias.x xbias.gate 1e9
cinject xbias.gate inject 1
vinject inject 0 dc 0 ac 1
.control
set num_threads=1
ac dec 50 1 10g
let loop = -v(xbias.x)/v(xbias.gate)
let magnitude = db(loop)
let phase = cph(loop)*180/pi
meas ac dc_gain find magnitude at=1
meas ac unity when magnitude=0 fall=1
meas ac phase_at find phase when magnitude=0 fall=1
let unity_mhz = unity/1e6
let margin = 180 + phase_at
print dc_gain unity_mhz margin
.endc
.end
EOF
    log=$(cd "$work" && PDK=ihp-sg13g2 ngspice -b "$deck" 2>&1) || { echo "bias_loop: ngspice failed at $1" >&2; echo "$log" >&2; exit 1; }
    dc=$(echo "$log" | awk '$1 == "dc_gain" && $2 == "=" {print $3}' | tail -n 1)
    unity=$(echo "$log" | awk '$1 == "unity_mhz" && $2 == "=" {print $3}' | tail -n 1)
    margin=$(echo "$log" | awk '$1 == "margin" && $2 == "=" {print $3}' | tail -n 1)
    [ -n "$dc" ] && [ -n "$unity" ] && [ -n "$margin" ] || { echo "bias_loop: no figures at $1" >&2; echo "$log" >&2; exit 1; }
    printf '%-18s %12.2f %12.3f %12.1f\n' "$1" "$dc" "$unity" "$margin"
done

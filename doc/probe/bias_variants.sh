#!/usr/bin/env bash
# usage: doc/probe/bias_variants.sh [JOBS]
set -eu
root=$(cd "$(dirname "$0")/../.." && pwd)
jobs=${1:-3}
work=$root/build/bias_variants
config=$root/build/bias_sweep/crossings.toml
rm -rf "$work"
mkdir -p "$work/first"
[ -f "$config" ] || { echo "bias_variants: no $config; run make bias-sweep first" >&2; exit 1; }
cd "$root"

# FIRST REFERENCE
# The attempts edit the netlist of the first reference, as committed on ffb9c20.
for cell in opamp_core opamp_bias opamp; do
    git show ffb9c20:cells/$cell.spice > "$work/first/$cell.spice"
done

echo "written by doc/probe/bias_variants.sh (bias bench under signoff sim on scratch netlists of opamp_bias, at the corners of build/bias_sweep/crossings.toml)"
printf '%-10s %-58s %9s %-16s %9s %-16s %7s %9s\n' attempt change least at greatest at spread "own max"
while read -r name change parameters; do
    cells=$work/$name
    if [ "$parameters" = first ]; then
        cp -r "$work/first" "$cells"
    else
        python3 "$root/doc/probe/bias_variant.py" "$work/first" "$cells" $parameters
    fi
    signoff sim "$config" bias --schematic --samples 0 -j "$jobs" -D cells="$cells" --out "$work/$name.out" \
        > "$work/$name.log" 2>&1 || true
    [ -f "$work/$name.out/spec/values.csv" ] || { echo "bias_variants: signoff wrote no figures for $name" >&2; exit 1; }
    python3 - "$work/$name.out/spec/values.csv" "$name" "$change" <<'EOF'
import csv, sys
rows = list(csv.DictReader(open(sys.argv[1])))
delivered = {row['where']: float(row['value']) for row in rows if row['row'] == 'bias_least'}
own = {row['where']: float(row['value']) for row in rows if row['row'] == 'bias_supply'}
if len(delivered) != 23 or len(own) != 23 or min(delivered.values()) <= 0:
    sys.exit(f"bias_variants: {sys.argv[2]} has {len(delivered)} delivered and {len(own)} own figures")
least = min(delivered, key=delivered.get)
greatest = max(delivered, key=delivered.get)
print(f"{sys.argv[2]:10s} {sys.argv[3]:58s} {delivered[least]:9.3f} {least:16s} {delivered[greatest]:9.3f} "
      f"{greatest:16s} {delivered[greatest] / delivered[least]:7.3f} {max(own.values()):9.2f}")
EOF
done <<'ATTEMPTS'
vgs_r VGS/R_alone,_MB_2/2,_K_4,_RV_24_segments first
plain PTAT_copy_1.8,_no_cascode,_K_16,_MB_10/2,_mirror_2/2,_MS3_2/1 wp=18
cascode copy_1.8_cascoded,_mirror_4/8,_MS3_20/1 cas=1 wm=4 lm=8 ms3w=20 wp=18
w30 copy_3.0_cascoded cas=1 wm=4 lm=8 ms3w=20 wp=30
w22 copy_2.2_cascoded cas=1 wm=4 lm=8 ms3w=20 wp=22
w20_rv39 copy_2.0_cascoded,_RV_28_x_39_um cas=1 wm=4 lm=8 ms3w=20 wp=20 rvl=39
ATTEMPTS

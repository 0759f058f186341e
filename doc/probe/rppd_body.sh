#!/usr/bin/env bash
# usage: doc/probe/rppd_body.sh [FOLDER of extracted netlists, default build/signoff/opamp/netlists]
set -eu
root=$(cd "$(dirname "$0")/../.." && pwd)
netlists=${1:-$root/build/signoff/opamp/netlists}
work=$root/build/rppd_body
rm -rf "$work"
mkdir -p "$work"
[ -f "$netlists/opamp.spice" ] || { echo "rppd_body: no extracted $netlists/opamp.spice; run make first" >&2; exit 1; }
cd "$root"

# BODIES IN THE EXTRACTED TOP CELL
# Magic gives the body of every rppd and rhigh segment a node of its own, which the netlist ties
# off through Rfloat. A body belongs to the segment whose two ends it couples to. Where two
# segments qualify, it goes with the one to whose ends it couples more, and a dummy has both ends on
# vss. What a body lost is its capacitance to every node but the other bodies.
awk '
function top(node) { while (node in up) node = up[node]; return node }
function add(body, other, value) {
    if (other in floating) return
    to_net[body, top(other)] += value
    lost[body] += value
}
FNR == NR {
    if ($1 ~ /^Rfloat/) floating[$2] = 1
    else if ($1 ~ /^R/) { a = top($2); b = top($3); if (a != b) up[a] = b }
    next
}
$1 ~ /^X/ && ($5 == "rppd" || $5 == "rhigh") {
    count++
    first[count] = top($2)
    second[count] = top($3)
    for (field = 6; field <= NF; field++) if ($field ~ /^l=/) kind[count] = $5 " " $field
}
$1 ~ /^C/ {
    if ($2 in floating) add($2, $3, $4)
    if ($3 in floating) add($3, $2, $4)
}
END {
    ground = top("vss")
    for (body in floating) {
        owner = 0
        best = 0
        for (device = 1; device <= count; device++) {
            if (first[device] == second[device]) continue
            if (!((body, first[device]) in to_net) || !((body, second[device]) in to_net)) continue
            heads = 0
            if (first[device] != ground) heads += to_net[body, first[device]]
            if (second[device] != ground) heads += to_net[body, second[device]]
            if (heads > best) { best = heads; owner = device }
        }
        name = owner ? kind[owner] : "dummy"
        bodies[name]++
        total[name] += lost[body]
    }
    for (name in bodies) printf "%s %d %.4f\n", name, bodies[name], total[name] / bodies[name] * 1e15
}' "$netlists/opamp.spice" "$netlists/opamp.spice" | sort > "$work/bodies.txt"
grep -q '^rppd ' "$work/bodies.txt" || { echo "rppd_body: no rppd body in $netlists/opamp.spice" >&2; exit 1; }

# SCRATCH SCHEMATICS
# The loaded copy puts half of a body's lost capacitance on each end of every live segment, and
# none on the dummies, whose bodies lie between vss and vss.
bin/todampsizer netlist design/opamp_sizes.json "$work/plain" > /dev/null
mkdir -p "$work/loaded"
for cell in opamp_core opamp_bias opamp; do
    awk '
    FNR == NR { size[$1 " " $2] = $4 / 2; next }
    $1 == ".ends" {
        for (item = 1; item <= added; item++) print extra[item]
    }
    { print }
    $1 ~ /^X/ && ($5 == "rppd" || $5 == "rhigh") && $2 != $3 {
        for (field = 6; field <= NF; field++) if ($field ~ /^l=/) name = $5 " " $field
        if (!(name in size)) next
        if ($2 != "vss") extra[++added] = "Cbody_" $1 "_a " $2 " vss " size[name] "f"
        if ($3 != "vss") extra[++added] = "Cbody_" $1 "_b " $3 " vss " size[name] "f"
    }' "$work/bodies.txt" "$work/plain/$cell.spice" > "$work/loaded/$cell.spice"
done
grep -q '^Cbody_XRZ1_a ' "$work/loaded/opamp_core.spice" || { echo "rppd_body: no capacitor added on Rz" >&2; exit 1; }

# BENCHES
# bias is an operating point, on which capacitance has no bearing. startup and ac show what it changes.
echo 'include = "signoff/opamp.toml"' > "$work/rppd_body.toml"
for netlist in plain loaded; do
    signoff sim "$work/rppd_body.toml" bias startup ac --schematic --corner tt,ss_cold,ff_hot --samples 0 -j 2 \
        -D cells=build/rppd_body/$netlist --out "build/rppd_body/run_$netlist" > "$work/$netlist.log" 2>&1 ||
        { cat "$work/$netlist.log" >&2; exit 1; }
done

# TABLES
echo "written by doc/probe/rppd_body.sh on a checkout of $(git rev-parse --short HEAD) (lost capacitance from the extracted netlists of the last signoff run, benches by signoff sim on the schematic)"

# Lost and model capacitance of a segment
# The kit's model puts a segment's own capacitance between its ends and its bulk, all of it with
# postsim=0 as in the schematic, and all but its contact heads with postsim=1 as in the extracted
# netlist. It is taken at tt.
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/"
printf '%-6s %-6s %-8s %-9s %-13s %-16s %s\n' chain model length segments lost_ff_each model_ff_postsim0 model_ff_postsim1
grep -v '^dummy ' "$work/bodies.txt" | while read -r model size segments each; do
    instance=$(awk -v model="$model" -v size="$size" '
        $1 ~ /^X/ && $5 == model && $2 != $3 {
            for (field = 6; field <= NF; field++) if ($field == size) { print; exit }
        }' "$work"/plain/opamp_core.spice "$work"/plain/opamp_bias.spice)
    set -- $instance
    chain=$(echo "$1" | sed 's/^X//; s/[0-9]*$//')
    shift 4
    {
        echo "capacitance of one $chain segment"
        echo ".lib cornerRES.lib res_typ"
        echo "Vschematic a 0 dc 0 ac 1"
        echo "Xschematic a a 0 $* postsim=0"
        echo "Vextracted b 0 dc 0 ac 1"
        echo "Xextracted b b 0 $* postsim=1"
        echo ".control"
        echo "set num_threads=1"
        echo "ac lin 1 1meg 1meg"
        echo "let schematic_ff = -imag(i(vschematic))/(2*pi*1e6)*1e15"
        echo "let extracted_ff = -imag(i(vextracted))/(2*pi*1e6)*1e15"
        echo "print schematic_ff extracted_ff"
        echo ".endc"
        echo ".end"
    } > "$work/segment_$chain.sp"
    (cd "$work" && PDK=ihp-sg13g2 ngspice -b "segment_$chain.sp" > "segment_$chain.log" 2>&1)
    schematic=$(awk '$1 == "schematic_ff" {print $3}' "$work/segment_$chain.log")
    extracted=$(awk '$1 == "extracted_ff" {print $3}' "$work/segment_$chain.log")
    [ -n "$schematic" ] && [ -n "$extracted" ] || { echo "rppd_body: no capacitance in $work/segment_$chain.log" >&2; exit 1; }
    printf '%-6s %-6s %-8s %-9s %-13.3f %-16.3f %.3f\n' "$chain" "$model" "${size#l=}" "$segments" "$each" "$schematic" "$extracted"
done
awk '$1 == "dummy" {printf "%-6s %-6s %-8s %-9s %.3f, not added\n", "dummy", "-", "-", $2, $3}' "$work/bodies.txt"

# Figures of the benches
echo
printf '%-8s %-8s %-16s %-12s %s\n' bench corner figure plain loaded
for bench in bias startup ac; do
    for corner in tt ss_cold ff_hot; do
        paste <(awk '$2 == "=" && $1 ~ /^[a-z_0-9]+$/ {print $1, $3}' "$work/run_plain/spec/$bench/$corner/run.log") \
              <(awk '$2 == "=" && $1 ~ /^[a-z_0-9]+$/ {print $1, $3}' "$work/run_loaded/spec/$bench/$corner/run.log") |
        while read -r name plain same loaded; do
            [ "$name" = "$same" ] || { echo "rppd_body: $bench at $corner prints $name and $same" >&2; exit 1; }
            printf '%-8s %-8s %-16s %-12.6g %.6g\n' "$bench" "$corner" "$name" "$plain" "$loaded"
        done
    done
done

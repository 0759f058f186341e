#!/usr/bin/env bash
# usage: doc/probe/bench_solver.sh [EXTRACTIONS with KLU alone, default 3]
set -eu
root=$(cd "$(dirname "$0")/../.." && pwd)
count=${1:-3}
jobs=${BENCH_SOLVER_JOBS:-2}
work=$root/build/bench_solver
corners=tt,ss_cold,ff_hot,least_current,greatest_current
benches="ac slew psrr offset op pd bias startup enable"
sampled="ac slew op offset enable"
schematic="ac slew op bias"
[ -f "$root/build/gds/opamp.gds" ] || { echo "bench_solver: no layout in build/gds; run make first" >&2; exit 1; }
[ -f "$root/build/sequencer/sequencer.so" ] || { echo "bench_solver: no build/sequencer/sequencer.so; run make first" >&2; exit 1; }
[ -x /usr/bin/time ] || { echo "bench_solver: /usr/bin/time is needed for the times of each run" >&2; exit 1; }
tree=$(git -C "$root" rev-parse --short HEAD)
changes=$(git -C "$root" status --porcelain | awk '{print $2}' | cut -d/ -f1 | sort -u | tr '\n' ' ')
[ -z "$changes" ] || tree="$tree, tree with uncommitted changes in ${changes% }"
rm -rf "$work"
mkdir -p "$work/bin"

# CONFIGURATIONS
# Both are signoff/opamp.toml with klu taken off or put on its options line, so that the
# probe runs the same after the option is committed.
options='^options = "\(.*\)"$'
grep -q "$options" "$root/signoff/opamp.toml" || { echo "bench_solver: no options line in signoff/opamp.toml" >&2; exit 1; }
sed -e "/$options/s/ klu\"/\"/" "$root/signoff/opamp.toml" > "$work/present.toml"
sed -e "/$options/s/\"$/ klu\"/" "$work/present.toml" > "$work/klu.toml"

# TIMES OF EACH RUN
# signoff starts ngspice from PATH in each run's folder, so a wrapper there records its
# wall and CPU seconds beside the log.
real=$(command -v ngspice)
cat > "$work/bin/ngspice" <<END
#!/bin/sh
case "\$PWD" in
    $work/*) exec /usr/bin/time -f "%e %U %S" -o ngspice.time "$real" "\$@" ;;
    *) exec "$real" "\$@" ;;
esac
END
chmod +x "$work/bin/ngspice"
export PATH=$work/bin:$PATH

simulate() {
    local config=$1 out=$2
    shift 2
    signoff sim "$work/$config.toml" "$@" -j "$jobs" --out "$work/$out" > "$work/$out.log" 2>&1 || true
}

# RUNS THROUGH SIGNOFF
# Each signoff sim extracts the layout in build/gds again, with a node order of its own.
cd "$root"
simulate present present_corners $benches --corner $corners --samples 0
simulate present present_samples $sampled --corner tt --samples 30
simulate klu klu_corners $benches --corner $corners --samples 0
simulate klu klu_samples $sampled --corner tt --samples 30
for extraction in $(seq 1 "$count"); do
    simulate klu "extraction_$extraction" $benches --corner $corners --samples 0
done
simulate present schematic_present $schematic --schematic --corner $corners --samples 0
simulate klu schematic_klu $schematic --schematic --corner $corners --samples 0
simulate present schematic_present_samples ac slew op --schematic --corner tt --samples 30
simulate klu schematic_klu_samples ac slew op --schematic --corner tt --samples 30

# CROSSINGS OF THE BIAS SWEEP
# make bias-sweep and make bias-check run the bias bench on the schematic at the crossings of
# tools/bias_sweep.tcl, under the options of signoff/opamp.toml.
cat > "$work/crossings.tcl" <<'END'
lassign $argv root include
source [file join $root tools bias_sweep.tcl]
set ::bias_sweep::include $include
puts -nonewline [::bias_sweep::configuration [::bias_sweep::crossings]]
END
for solver in present klu; do
    tclsh "$work/crossings.tcl" "$root" "build/bench_solver/$solver.toml" > "$work/sweep_$solver.toml"
done
crossings=$(sed -n 's/^name = "\(.*\)"$/\1/p' "$work/sweep_present.toml" | paste -sd, -)
simulate sweep_present sweep_present bias --schematic --corner "$crossings" --samples 0
simulate sweep_klu sweep_klu bias --schematic --corner "$crossings" --samples 0

# KLU ON THE PRESENT RUNS' EXTRACTION
# The decks of the present solver run again with klu added to the option line that signoff
# wrote, which is the line that signoff writes from klu.toml. This separates the solver
# from the change of extraction. ngspice takes the osdi models from the .spiceinit that
# signoff wrote in the spice folder of each run.
export PDK=ihp-sg13g2
export SPICE_USERINIT_DIR=$work/present_corners/spice
replay() {
    local from=$1 to=$2 run
    for run in $(cd "$work/$from/spec" && ls -d */*/); do
        mkdir -p "$work/$to/spec/$run"
        cp "$work/$from/spec/$run"/run.sp "$work/$from/spec/$run"/cells.spice "$work/$to/spec/$run"
        sed -i -e 's/^\(\.option seed=.*\)$/\1 klu/' "$work/$to/spec/$run/run.sp"
        echo "$work/$to/spec/$run"
    done
}
{ replay present_corners replay_corners; replay present_samples replay_samples; } |
    xargs -P "$jobs" -I{} sh -c 'cd {} && stdbuf -oL ngspice -b run.sp > run.log 2>&1 || true'

# ONE RUN AT A TIME
# The tt run of each bench, with each solver, while no other run of the probe is going.
for bench in $benches; do
    for solver in present klu; do
        run=$work/single_$solver/spec/$bench/tt
        mkdir -p "$run"
        cp "$work/present_corners/spec/$bench/tt"/run.sp "$work/present_corners/spec/$bench/tt"/cells.spice "$run"
        [ "$solver" = present ] || sed -i -e 's/^\(\.option seed=.*\)$/\1 klu/' "$run/run.sp"
        (cd "$run" && stdbuf -oL ngspice -b run.sp > run.log 2>&1 || true)
    done
done

# TABLES
echo "written by doc/probe/bench_solver.sh on $tree, -j $jobs, on extractions of the layout in build/gds by signoff sim and on the schematic netlists of build/cells"
for out in present_corners present_samples klu_corners klu_samples $(seq -f "extraction_%g" 1 "$count"); do
    echo "$out: opamp.spice md5 $(md5sum < "$work/$out/netlists/opamp.spice" | cut -c1-12)"
done
cat > "$work/tables.py" <<'END'
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

root, work, count = Path(sys.argv[1]), Path(sys.argv[2]), int(sys.argv[3])
corners = "tt ss_cold ff_hot least_current greatest_current".split()
benches = "ac slew psrr offset op pd bias startup enable".split()
sampled = "ac slew op offset enable".split()
schematic = "ac slew op bias".split()
stop_patterns = ["Timestep too small", "doAnalyses", "o convergence", "aborted", "transient ended at", "rror"]
note_patterns = ["singular matrix", "gmin stepping failed", "source stepping"]
problems = []


def runs(out):
    """Every run of a folder as {(bench, run): folder}."""
    spec = work / out / "spec"
    return {(log.parent.parent.name, log.parent.name): log.parent for log in sorted(spec.glob("*/*/run.log"))} \
        if spec.exists() else {}


def figures(folder):
    text = (folder / "run.log").read_text(errors="replace")
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def seconds(folder):
    path = folder / "ngspice.time"
    if not path.exists():
        return None
    wall, user, system = path.read_text().split("\n")[-2].split()
    return float(wall), float(user) + float(system)


def solver(folder):
    text = (folder / "run.log").read_text(errors="replace")
    found = set(re.findall(r"Using (KLU|SPARSE 1.3) as Direct Linear Solver", text))
    return " ".join(sorted(found)) or "none"


def matches(folder, patterns):
    lines = (folder / "run.log").read_text(errors="replace").splitlines()
    return [line.strip() for line in lines if any(pattern in line for pattern in patterns)]


def percent(new, old):
    if old == new:
        return 0.0
    if old == 0:
        return math.inf
    return 100.0 * (new - old) / abs(old)


def tolerance(name):
    return 1.0 if name == "settle_us" else 0.5


def judge(figure, value, row):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


# ROWS OF THE SPECIFICATION
rows = []
for config in ("signoff/opamp.limits.toml", "signoff/opamp.toml"):
    with open(root / config, "rb") as handle:
        rows += tomllib.load(handle).get("spec", [])
rows = [row for row in rows if row["figure"].split(".")[0] in benches]

sets = {out: runs(out) for out in
        ["present_corners", "present_samples", "klu_corners", "klu_samples", "replay_corners", "replay_samples",
         "schematic_present", "schematic_klu", "schematic_present_samples", "schematic_klu_samples",
         "single_present", "single_klu", "sweep_present", "sweep_klu"] + [f"extraction_{number}" for number in range(1, count + 1)]}

# SOLVER AND STOPS
print("\nsolver named in each run.log, and runs that stopped or printed an error")
print(f"{'runs':28} {'count':>5}  solver")
for out, found in sets.items():
    named = {}
    for folder in found.values():
        named.setdefault(solver(folder), []).append(folder)
    for name, folders in sorted(named.items()):
        print(f"{out:28} {len(folders):5}  {name}")
        wanted = "KLU" if "klu" in out or "replay" in out or "extraction" in out else "SPARSE 1.3"
        if name != wanted:
            problems.append(f"{out}: {len(folders)} runs with solver {name}")
stopped = 0
for out, found in sets.items():
    for (bench, run), folder in found.items():
        for line in matches(folder, stop_patterns):
            print(f"  {out} {bench} {run}: {line}")
            stopped += 1
            problems.append(f"{out} {bench} {run}: {line}")
        for line in matches(folder, note_patterns):
            print(f"  {out} {bench} {run}, note: {line}")
print(f"{stopped} lines of stops or errors in {sum(len(found) for found in sets.values())} runs")


# FIGURES
def compare(title, present, others, keys):
    """Figures of present against each of others, run by run."""
    print(f"\n{title}")
    heading = f"{'bench':8} {'run':24} {'figure':16} {'present':>12}"
    for label in others:
        heading += f" {label:>12} {'diff %':>8}"
    heading += f" {'present s':>9}" + "".join(f" {label + ' s':>14}" for label in others)
    print(heading)
    worst = {}
    for bench, run in keys:
        if (bench, run) not in sets[present]:
            problems.append(f"{present}: no run {bench} {run}")
            continue
        base = figures(sets[present][(bench, run)])
        if not base:
            problems.append(f"{present} {bench} {run}: no figure")
        times = [seconds(sets[present][(bench, run)])]
        values = {}
        for label, out in others.items():
            folder = sets[out].get((bench, run))
            values[label] = figures(folder) if folder else {}
            times.append(seconds(folder) if folder else None)
        for name, value in base.items():
            line = f"{bench:8} {run:24} {name:16} {value:12.6g}"
            for label, out in others.items():
                if name not in values[label]:
                    line += f" {'missing':>12} {'':>8}"
                    problems.append(f"{out} {bench} {run}: no {name}")
                    continue
                other = values[label][name]
                difference = percent(other, value)
                line += f" {other:12.6g} {difference:+8.3f}"
                key = (bench, name, label)
                worst[key] = max(worst.get(key, 0.0), difference, key=abs)
                if abs(difference) > tolerance(name):
                    problems.append(f"{out} {bench} {run} {name}: {difference:+.3f} % against {present}")
            line += "".join(f" {time[1]:9.1f}" if time else f" {'-':>9}" for time in times[:1])
            line += "".join(f" {time[1]:14.1f}" if time else f" {'-':>14}" for time in times[1:])
            print(line)
    print("largest difference of each figure")
    for (bench, name, label), difference in worst.items():
        print(f"  {bench:8} {name:16} {label:12} {difference:+8.3f} %")


def corner_keys(bench_list):
    return [(bench, corner) for bench in bench_list for corner in corners]


def sample_keys(bench_list):
    return [(bench, f"tt_sample_{sample}") for bench in bench_list for sample in range(1, 31)]


compare("extraction, five corners (replay: KLU on the present runs' extraction, signoff: KLU through signoff sim on an extraction of its own)",
        "present_corners", {"replay": "replay_corners", "signoff": "klu_corners"}, corner_keys(benches))
compare("extraction, 30 samples at tt",
        "present_samples", {"replay": "replay_samples", "signoff": "klu_samples"}, sample_keys(sampled))
compare("schematic, five corners", "schematic_present", {"klu": "schematic_klu"}, corner_keys(schematic))
compare("schematic, 30 samples at tt", "schematic_present_samples", {"klu": "schematic_klu_samples"},
        sample_keys(["ac", "slew", "op"]))
compare("schematic, bias at the crossings of tools/bias_sweep.tcl", "sweep_present", {"klu": "sweep_klu"},
        sorted(sets["sweep_present"]))

# TRANSIENTS WITH KLU ON MORE EXTRACTIONS
print("\nevery bench with KLU on each extraction, against the present solver's corners")
extractions = ["klu_corners"] + [f"extraction_{number}" for number in range(1, count + 1)]
print(f"{'bench':8} {'corner':18} {'figure':16} {'present':>12}" + "".join(f" {out:>16}" for out in extractions))
for bench, corner in corner_keys(benches):
    base = figures(sets["present_corners"][(bench, corner)])
    for name, value in base.items():
        line = f"{bench:8} {corner:18} {name:16} {value:12.6g}"
        for out in extractions:
            folder = sets[out].get((bench, corner))
            found = figures(folder) if folder else {}
            if name not in found:
                line += f" {'missing':>16}"
                problems.append(f"{out} {bench} {corner}: no {name}")
                continue
            difference = percent(found[name], value)
            line += f" {found[name]:9.6g} {difference:+6.3f}"
            if abs(difference) > tolerance(name):
                problems.append(f"{out} {bench} {corner} {name}: {difference:+.3f} % against present_corners")
        print(line)


# ROWS
def verdicts(corner_set, sample_set):
    """Verdict of every row over the runs of two sets, None where a row has no run."""
    result = {}
    for row in rows:
        bench, name = row["figure"].split(".")
        if "samples" in row:
            found = sets[sample_set]
            keys = [(bench, f"tt_sample_{sample}") for sample in range(1, row["samples"] + 1)]
        else:
            found = sets[corner_set]
            keys = [(bench, corner) for corner in row.get("corners", corners)]
        values = [figures(found[key]).get(name) for key in keys if key in found]
        values = [value for value in values if value is not None]
        if len(values) < len(keys):
            result[row["name"]] = None
            continue
        if row.get("statistic") == "sigma":
            values = [statistics.stdev(values)]
        elif "statistic" in row:
            raise SystemExit(f"bench_solver: no rule for statistic {row['statistic']}")
        result[row["name"]] = (all(judge(name, value, row) for value in values),
                               min(values) if "min" in row else max(values))
    return result


print("\nverdict of every row (worst value), judged by the probe on the limits of the configuration")
columns = {"present": verdicts("present_corners", "present_samples"),
           "replay": verdicts("replay_corners", "replay_samples"),
           "signoff": verdicts("klu_corners", "klu_samples")}
print(f"{'row':16}" + "".join(f" {label:>20}" for label in columns))
for row in rows:
    line = f"{row['name']:16}"
    for label, found in columns.items():
        verdict = found[row["name"]]
        line += f" {'no run':>20}" if verdict is None else \
            f" {('met' if verdict[0] else 'NOT MET') + ' ' + format(verdict[1], '.6g'):>20}"
    print(line)
    if len({found[row["name"]] and found[row["name"]][0] for found in columns.values()}) > 1:
        problems.append(f"row {row['name']}: verdicts differ")
schematic_rows = {label: verdicts(corner_set, sample_set) for label, corner_set, sample_set in
                  [("present", "schematic_present", "schematic_present_samples"),
                   ("klu", "schematic_klu", "schematic_klu_samples")]}
print(f"\n{'row, schematic':16}" + "".join(f" {label:>20}" for label in schematic_rows))
for row in rows:
    if row["figure"].split(".")[0] not in schematic:
        continue
    line = f"{row['name']:16}"
    for label, found in schematic_rows.items():
        verdict = found[row["name"]]
        line += f" {'no run':>20}" if verdict is None else \
            f" {('met' if verdict[0] else 'NOT MET') + ' ' + format(verdict[1], '.6g'):>20}"
    print(line)
    if len({found[row["name"]] and found[row["name"]][0] for found in schematic_rows.values()}) > 1:
        problems.append(f"row {row['name']} on the schematic: verdicts differ")

print("\nsignoff's own status of every row (spec/table.md)")
for out in ["present_corners", "klu_corners", "present_samples", "klu_samples"]:
    table = work / out / "spec" / "table.md"
    for line in table.read_text().splitlines()[2:] if table.exists() else []:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        print(f"  {out:16} {cells[0]:16} {cells[2]:>12} {cells[-1]}")

# SECONDS A RUN
print("\nCPU seconds a run, mean over the runs of each set")
labels = {"corners": ("present_corners", "klu_corners"), "samples": ("present_samples", "klu_samples")}
print(f"{'bench':8} {'corners':>17} {'samples':>17} {'tt, one at a time (wall)':>26}")
print(f"{'':8} {'present':>8} {'klu':>8} {'present':>8} {'klu':>8} {'present':>12} {'klu':>12}")
cpu = {}
for bench in benches:
    line = f"{bench:8}"
    for label, (present, klu) in labels.items():
        for out in (present, klu):
            times = [seconds(folder)[1] for (name, run), folder in sets[out].items()
                     if name == bench and seconds(folder) and (label == "corners") != ("sample" in run)]
            mean = statistics.mean(times) if times else None
            cpu[(out, bench)] = sum(times)
            line += f" {mean:8.1f}" if mean is not None else f" {'-':>8}"
    for out in ("single_present", "single_klu"):
        found = sets[out].get((bench, "tt"))
        time = seconds(found) if found else None
        line += f" {time[0]:12.1f}" if time else f" {'-':>12}"
    print(line)

# SPEC CHECK ON TWO CORES
# The check runs every bench at the five corners but offset, which runs on the 30 samples at
# tt alone, as do the samples of ac, slew, op and enable. CPU seconds over two cores give
# the wall time with no other load and no core left idle, so the estimate is a lower bound.
print("\nspec check with five corners and 30 samples, from the CPU seconds of the runs above")
for solver_name, corner_set, sample_set in [("present", "present_corners", "present_samples"),
                                            ("klu", "klu_corners", "klu_samples")]:
    total = sum(cpu[(corner_set, bench)] for bench in benches if bench != "offset") + \
        sum(cpu[(sample_set, bench)] for bench in sampled)
    print(f"  {solver_name:8} {total:7.0f} CPU s, {total / 2:6.0f} s on two cores")

print(f"\n{len(problems)} problems")
for problem in problems:
    print(f"  {problem}")
sys.exit(1 if problems else 0)
END
python3 "$work/tables.py" "$root" "$work" "$count"

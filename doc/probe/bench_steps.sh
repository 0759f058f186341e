#!/usr/bin/env bash
# usage: doc/probe/bench_steps.sh [REVISION of the old decks, default HEAD]
set -eu
root=$(cd "$(dirname "$0")/../.." && pwd)
old=${1:-HEAD}
work=$root/build/bench_steps
corners=tt,ss_cold,ff_hot
changed="slew enable startup"
others="ac psrr offset op pd bias"
[ -f "$root/build/signoff/opamp/netlists/opamp.spice" ] || { echo "bench_steps: no extracted netlists; run make first" >&2; exit 1; }
[ -x /usr/bin/time ] || { echo "bench_steps: /usr/bin/time is needed for the times of each run" >&2; exit 1; }
rm -rf "$work"
mkdir -p "$work/old" "$work/bin"

# OLD DECKS BESIDE THE NEW
{
    echo 'include = "signoff/opamp.toml"'
    for bench in $changed; do
        git -C "$root" show "$old:benches/$bench.sp" > "$work/old/$bench.sp"
        printf '\n[[bench]]\nname = "%s_old"\ndeck = "build/bench_steps/old/%s.sp"\n' "$bench" "$bench"
    done
} > "$work/steps.toml"

# TIMES OF EACH RUN
# signoff starts ngspice from PATH in each run's folder, so a wrapper there records its
# wall and CPU seconds beside the log.
real=$(command -v ngspice)
cat > "$work/bin/ngspice" <<END
#!/bin/sh
case "\$PWD" in
    $work/out/*) exec /usr/bin/time -f "%e %U %S" -o ngspice.time "$real" "\$@" ;;
    *) exec "$real" "\$@" ;;
esac
END
chmod +x "$work/bin/ngspice"

# RUNS
# signoff sim extracts the layout of the last signoff run again, and every bench runs on that extraction.
benches=$(for bench in $changed; do printf '%s %s_old ' "$bench" "$bench"; done)
cd "$root"
PATH=$work/bin:$PATH signoff sim "$work/steps.toml" $benches $others \
    --corner $corners --samples 0 -j 2 --out "$work/out" > "$work/sim.log" 2>&1 || true

# TABLES
tree=$(git -C "$root" rev-parse --short HEAD)
changes=$(git -C "$root" status --porcelain --untracked-files=no | awk '{print $2}' | cut -d/ -f1 | sort -u | tr '\n' ' ')
[ -z "$changes" ] || tree="$tree, tree with uncommitted changes in ${changes% }"
echo "written by doc/probe/bench_steps.sh on $tree, old decks of $old, on an extraction of the layout of the last signoff run by signoff sim"
cat > "$work/tables.tcl" <<'END'
lassign $argv folder corners changed others
set corners [split $corners ,]

proc figures {run} {
    set result {}
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} [slurp [file join $run run.log]]] {
        dict set result $name $value
    }
    return $result
}

proc stopped {run} {
    if {[regexp -line {Timestep too small.*$} [slurp [file join $run run.log]] line]} {
        return $line
    }
    return ""
}

proc seconds {run} {
    lassign [lindex [split [string trim [slurp [file join $run ngspice.time]]] \n] end] wall user system
    list $wall [expr {$user + $system}]
}

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# CHANGED BENCHES
set problems 0
puts [format "%-8s %-8s %-16s %12s %12s %8s %15s %15s" bench corner figure old new "diff %" "old wall/CPU s" "new wall/CPU s"]
foreach bench $changed {
    foreach corner $corners {
        set new_run [file join $folder spec $bench $corner]
        set old_run [file join $folder spec ${bench}_old $corner]
        if {[catch {
            set new [figures $new_run]
            set old [figures $old_run]
            lassign [seconds $new_run] new_wall new_cpu
            lassign [seconds $old_run] old_wall old_cpu
        } message]} {
            puts "bench_steps: $bench at $corner: $message"
            incr problems
            continue
        }
        foreach decks {old new} run [list $old_run $new_run] {
            set line [stopped $run]
            if {$line ne ""} {
                puts "bench_steps: the $decks $bench deck at $corner: $line"
            }
        }
        dict for {name value} $old {
            if {![dict exists $new $name]} {
                puts "bench_steps: $bench at $corner printed no $name"
                incr problems
                continue
            }
            set other [dict get $new $name]
            puts [format "%-8s %-8s %-16s %12.6g %12.6g %+8.3f %6.1f/%-8.1f %6.1f/%-8.1f" $bench $corner $name \
                $value $other [expr {100.0*($other - $value)/$value}] $old_wall $old_cpu $new_wall $new_cpu]
        }
        dict set cpu old $bench $corner $old_cpu
        dict set cpu new $bench $corner $new_cpu
    }
}

# OTHER BENCHES
puts ""
puts [format "%-8s %-12s %15s" bench run "wall/CPU s"]
set runs {}
foreach bench $others {
    foreach corner $corners {
        lappend runs $bench $corner [file join $folder spec $bench $corner]
    }
}
foreach {bench corner run} $runs {
    if {[catch {seconds $run} times]} {
        puts "bench_steps: $bench at $corner: $times"
        incr problems
        continue
    }
    lassign $times wall processor
    puts [format "%-8s %-12s %6.1f/%-8.1f" $bench $corner $wall $processor]
    foreach decks {old new} {
        dict set cpu $decks $bench $corner $processor
    }
}

# SPEC CHECK ON TWO CORES
# signoff/opamp.toml runs ac, slew, op and enable at each corner and on 30 samples at tt, offset
# on the samples alone, and the other benches at each corner. A sample takes the time of the run
# at tt, and two more corners the mean of the three. CPU seconds over two cores give the wall
# time with no other load and no core left idle, so the estimate is a lower bound.
set sampled {ac slew op enable offset}
puts ""
puts [format "%-6s %26s %26s" decks "3 corners and 30 samples" "5 corners and 30 samples"]
foreach decks {old new} {
    set three 0.0
    set five 0.0
    dict for {bench times} [dict get $cpu $decks] {
        set sum [expr {$bench eq "offset" ? 0.0 : [tcl::mathop::+ {*}[dict values $times]]}]
        set samples [expr {$bench in $sampled ? 30*[dict get $times tt] : 0.0}]
        set three [expr {$three + $sum + $samples}]
        set five [expr {$five + $sum*5/3 + $samples}]
    }
    puts [format "%-6s %11.0f CPU s, %6.0f s %11.0f CPU s, %6.0f s" $decks $three [expr {$three/2}] $five [expr {$five/2}]]
}
exit [expr {$problems > 0}]
END
tclsh "$work/tables.tcl" "$work/out" "$corners" "$changed" "$others"

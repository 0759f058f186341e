#!/usr/bin/env bash
# usage: doc/probe/bench_points.sh [REVISION of the old ac deck, default HEAD]
set -eu
root=$(cd "$(dirname "$0")/../.." && pwd)
old=${1:-HEAD}
work=$root/build/bench_points
corners=tt,ss_cold,ff_hot
schematic_corners=tt,ss_cold,ff_hot,least_current,greatest_current
others="slew startup psrr offset op pd bias"
[ -f "$root/build/gds/opamp.gds" ] || { echo "bench_points: no layout in build/gds; run make first" >&2; exit 1; }
[ -f "$root/build/sequencer/sequencer.so" ] || { echo "bench_points: no build/sequencer/sequencer.so; run make first" >&2; exit 1; }
[ -x /usr/bin/time ] || { echo "bench_points: /usr/bin/time is needed for the times of each run" >&2; exit 1; }
rm -rf "$work"
mkdir -p "$work/decks" "$work/bin"

# DECKS
# ac_old is the deck of REVISION and also writes its sweep. enable_plain is benches/enable.sp,
# and enable_paused the same with its clock stopped between the enable edges. Both print
# their time points and the events of the clock and the sequencer after the measurement,
# which leaves the transient alone.
git -C "$root" show "$old:benches/ac.sp" > "$work/decks/ac_old.sp"
cat > "$work/decks.tcl" <<'END'
lassign $argv source folder

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc spill {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc replace {text old new} {
    if {[string first $old $text] < 0} {
        error "a deck has no \"[lindex [split [string trim $old] \n] 0]\""
    }
    string map [list $old $new] $text
}

# CLOCK SCHEDULE
# The clock runs from 1 us before each enable edge to 5 us after a rising one and 1 us
# after a falling one. d_osc keeps no phase over a stop and starts again with a rising
# edge as tune rises, so tune falls 10 ns after a falling edge and rises at the time
# of a rising edge, in 1 ps.
set stops {{6.0 7.95} {15.0 16.95} {19.0 26.95} {33.0 34.95} {37.0 84.95} {91.0 {}}}
set points {0 1}
foreach stop $stops {
    lassign $stop down up
    lappend points [format %.6fu [expr {$down + 0.01}]] 1 [format %.6fu [expr {$down + 0.010001}]] 0
    if {$up ne ""} {
        lappend points [format %.6fu $up] 0 [format %.6fu [expr {$up + 0.000001}]] 1
    }
}
spill [file join $folder stops.txt] [join $stops \n]\n

set deck [slurp $source]
set events {* POINTS AND EVENTS
let clock_points = mean(abs(time/50n - floor(time/50n + 0.5)) lt 2e-5)*points
echo "enable: $&points time points, $&clock_points of them within 1 ps of a clock edge"
eprint clk
eprint en_d clamp_d
.endc}
set plain [replace $deck "\n.endc" "\n$events"]
spill [file join $folder enable_plain.sp] $plain

set paused [replace $plain "Vtune tune 0 1\n" "Vtune tune 0 pwl([join $points])\n"]
set paused [replace $paused "cntl_array=\[0 2\] freq_array=\[10meg 10meg\]" "cntl_array=\[0 1\] freq_array=\[1 10meg\]"]
spill [file join $folder enable_paused.sp] $paused

set sweep [file join $folder ac_old.sp]
spill $sweep [replace [slurp $sweep] "\nprint pm_deg\n" "\nprint pm_deg\nwrdata sweep.txt magnitude phase\n"]
END
tclsh "$work/decks.tcl" "$root/benches/enable.sp" "$work/decks"
{
    echo 'include = "signoff/opamp.toml"'
    for bench in ac_old enable_plain enable_paused; do
        printf '\n[[bench]]\nname = "%s"\ndeck = "build/bench_points/decks/%s.sp"\n' "$bench" "$bench"
    done
} > "$work/points.toml"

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

# RUNS
# Each signoff sim extracts the layout in build/gds again, so the corners and the samples
# each run on an extraction of their own, and old and new decks share it. The schematic
# run takes the netlists of build/cells.
cd "$root"
PATH=$work/bin:$PATH signoff sim "$work/points.toml" ac ac_old enable_plain enable_paused $others \
    --corner $corners --samples 0 -j 2 --out "$work/corners" > "$work/corners.log" 2>&1 || true
PATH=$work/bin:$PATH signoff sim "$work/points.toml" ac ac_old \
    --corner tt --samples 30 -j 2 --out "$work/samples" > "$work/samples.log" 2>&1 || true
PATH=$work/bin:$PATH signoff sim "$work/points.toml" ac ac_old --schematic \
    --corner $schematic_corners --samples 0 -j 2 --out "$work/schematic" > "$work/schematic.log" 2>&1 || true

# TABLES
tree=$(git -C "$root" rev-parse --short HEAD)
changes=$(git -C "$root" status --porcelain --untracked-files=no | awk '{print $2}' | cut -d/ -f1 | sort -u | tr '\n' ' ')
[ -z "$changes" ] || tree="$tree, tree with uncommitted changes in ${changes% }"
echo "written by doc/probe/bench_points.sh on $tree, old ac deck of $old, on extractions of the layout in build/gds by signoff sim and on the schematic netlists of build/cells"
cat > "$work/tables.tcl" <<'END'
lassign $argv work corners schematic_corners others
set corners [split $corners ,]
set schematic_corners [split $schematic_corners ,]

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc figures {run} {
    set result {}
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} [slurp [file join $run run.log]]] {
        dict set result $name $value
    }
    return $result
}

proc seconds {run} {
    lassign [lindex [split [string trim [slurp [file join $run ngspice.time]]] \n] end] wall user system
    expr {$user + $system}
}

proc points {run} {
    if {![regexp -line {^enable: (\S+) time points, (\S+) of them} [slurp [file join $run run.log]] -> all edges]} {
        error "no count of time points"
    }
    list [expr {round($all)}] [expr {round($edges)}]
}

# Events of eprint as {time state ...}, one block for each eprint command.
proc events {run} {
    set blocks {}
    set parts [split [string map {"**** Results Data ****" \x01} [slurp [file join $run run.log]]] \x01]
    foreach block [lrange $parts 1 end] {
        set rows {}
        foreach line [split $block \n] {
            if {[regexp {^\s*([0-9.]+e[-+][0-9]+)\s+(.*\S)\s*$} $line -> time states]} {
                lappend rows [list $time {*}$states]
            }
        }
        lappend blocks $rows
    }
    return $blocks
}

proc rising {rows} {
    set times {}
    foreach row $rows {
        if {[lindex $row 1] eq "1s" && [lindex $row 0] > 0} {
            lappend times [lindex $row 0]
        }
    }
    return $times
}

proc nearest {times time} {
    set best 1.0
    foreach other $times {
        set best [expr {min($best, abs($other - $time))}]
    }
    return $best
}

proc percent {new old} {
    expr {100.0*($new - $old)/$old}
}

set problems 0
set stops [lmap line [split [string trim [slurp [file join $work decks stops.txt]]] \n] {
    lassign $line down up
    list [expr {$down*1e-6}] [expr {$up eq "" ? 1.0 : $up*1e-6}]
}]

# AC AT THE CORNERS
proc compare {folder corners} {
    global cpu problems
    puts [format "%-16s %-10s %12s %12s %8s %8s %8s" corner figure old new "diff %" "old s" "new s"]
    foreach corner $corners {
        set new_run [file join $folder spec ac $corner]
        set old_run [file join $folder spec ac_old $corner]
        if {[catch {
            set new [figures $new_run]
            set old [figures $old_run]
            set new_cpu [seconds $new_run]
            set old_cpu [seconds $old_run]
        } message]} {
            puts "bench_points: ac at $corner: $message"
            incr problems
            continue
        }
        dict for {name value} $old {
            puts [format "%-16s %-10s %12.6g %12.6g %+8.3f %8.1f %8.1f" $corner $name $value \
                [dict get $new $name] [percent [dict get $new $name] $value] $old_cpu $new_cpu]
        }
        dict set cpu [file tail $folder] old ac $corner $old_cpu
        dict set cpu [file tail $folder] new ac $corner $new_cpu
    }
}

puts "ac on the extraction"
compare [file join $work corners] $corners
puts ""
puts "ac on the schematic"
compare [file join $work schematic] $schematic_corners
set cpu [dict get $cpu corners]

# AC ON THE SAMPLES
set runs [lsort -dictionary [glob -nocomplain -tails -directory [file join $work samples spec ac] tt_sample_*]]
set spread {}
set times {old {} new {}}
foreach run $runs {
    if {[catch {
        set new [figures [file join $work samples spec ac $run]]
        set old [figures [file join $work samples spec ac_old $run]]
        dict lappend times new [seconds [file join $work samples spec ac $run]]
        dict lappend times old [seconds [file join $work samples spec ac_old $run]]
    } message]} {
        puts "bench_points: ac at $run: $message"
        incr problems
        continue
    }
    dict for {name value} $old {
        dict lappend spread $name [percent [dict get $new $name] $value]
        dict lappend least $name [list $value [dict get $new $name]]
    }
}
puts ""
puts "ac on [llength $runs] samples at tt, new against old, sample by sample"
puts [format "%-10s %9s %9s %12s %12s" figure "least %" "most %" "least old" "least new"]
dict for {name values} $spread {
    set pairs [dict get $least $name]
    puts [format "%-10s %+9.3f %+9.3f %12.6g %12.6g" $name [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values] \
        [tcl::mathfunc::min {*}[lmap pair $pairs {lindex $pair 0}]] [tcl::mathfunc::min {*}[lmap pair $pairs {lindex $pair 1}]]]
}
if {[llength $runs]} {
    puts [format "CPU s a run, mean: old %.1f, new %.1f" \
        [expr {[tcl::mathop::+ {*}[dict get $times old]]/[llength $runs]}] \
        [expr {[tcl::mathop::+ {*}[dict get $times new]]/[llength $runs]}]]
}

# AC SWEEP DENSITY
# The old deck's sweep of 100 points a decade, read as the deck reads it on every coarser
# grid that it holds. The grids that start past 1 Hz place the crossing elsewhere between
# their points, so the worst of them bounds the error wherever the crossing falls.
proc reading {sweep} {
    lassign [lindex $sweep 0] - gain
    set crossings {}
    foreach here [lrange $sweep 0 end-1] next [lrange $sweep 1 end] {
        if {[lindex $here 1] >= 0 && [lindex $next 1] < 0} {
            lappend crossings [list $here $next]
        }
    }
    if {[llength $crossings] != 1} {
        error "[llength $crossings] falling crossings"
    }
    lassign [lindex $crossings 0] here next
    lassign $here low low_magnitude low_phase
    lassign $next high high_magnitude high_phase
    set fraction [expr {$low_magnitude/($low_magnitude - $high_magnitude)}]
    set decade [expr {log10($low) + $fraction*(log10($high) - log10($low))}]
    list $gain [expr {10**$decade/1e6}] [expr {180 + $low_phase + $fraction*($high_phase - $low_phase)}]
}

puts ""
puts "ac_old's sweep read at fewer points a decade, worst over the grids it holds, against all its points"
puts [format "%-28s %8s %10s %10s" corner "a decade" "gbw_mhz %" "pm_deg %"]
foreach {netlist folder corner} [concat \
        {*}[lmap corner $corners {list extracted corners $corner}] \
        {*}[lmap corner $schematic_corners {list schematic schematic $corner}]] {
    set dense {}
    if {[catch {
        foreach line [split [string trim [slurp [file join $work $folder spec ac_old $corner sweep.txt]]] \n] {
            lassign $line frequency magnitude - phase
            lappend dense [list $frequency $magnitude $phase]
        }
        if {[llength $dense] != 901} {
            error "[llength $dense] points, not 100 a decade"
        }
        lassign [reading $dense] - bandwidth margin
    } message]} {
        puts "bench_points: ac_old's sweep at $corner, $netlist: $message"
        incr problems
        continue
    }
    foreach density {10 20 25} {
        set step [expr {100/$density}]
        set worst {0.0 0.0}
        for {set offset 0} {$offset < $step} {incr offset} {
            set coarse {}
            for {set index $offset} {$index < [llength $dense]} {incr index $step} {
                lappend coarse [lindex $dense $index]
            }
            lassign [reading $coarse] - coarse_bandwidth coarse_margin
            set errors [list [percent $coarse_bandwidth $bandwidth] [percent $coarse_margin $margin]]
            set worst [lmap error $errors most $worst {expr {abs($error) > abs($most) ? $error : $most}}]
        }
        puts [format "%-28s %8d %+10.3f %+10.3f" "$corner, $netlist" $density {*}$worst]
    }
}

# ENABLE WITH THE CLOCK PAUSED
puts ""
puts "enable: benches/enable.sp (plain) against its clock paused between the enable edges (paused)"
puts [format "%-8s %10s %10s %8s %14s %13s %8s %8s" corner "plain us" "paused us" "diff %" "plain points" "paused points" "plain s" "paused s"]
foreach corner $corners {
    set plain_run [file join $work corners spec enable_plain $corner]
    set paused_run [file join $work corners spec enable_paused $corner]
    if {[catch {
        set plain [dict get [figures $plain_run] settle_us]
        set paused [dict get [figures $paused_run] settle_us]
        lassign [points $plain_run] plain_points plain_edges
        lassign [points $paused_run] paused_points
        set plain_cpu [seconds $plain_run]
        set paused_cpu [seconds $paused_run]
        lassign [events $plain_run] plain_clock plain_sequencer
        lassign [events $paused_run] paused_clock paused_sequencer
    } message]} {
        puts "bench_points: enable at $corner: $message"
        incr problems
        continue
    }
    puts [format "%-8s %10.6g %10.6g %+8.3f %14s %13s %8.1f %8.1f" $corner $plain $paused [percent $paused $plain] \
        "$plain_points ($plain_edges)" $paused_points $plain_cpu $paused_cpu]
    dict set cpu old enable $corner $plain_cpu
    dict set cpu new enable $corner $plain_cpu

    # Every rising edge of the paused clock must lie on one of the plain clock, and every
    # edge of the plain clock outside the stops must be there.
    set plain_edges [rising $plain_clock]
    set paused_edges [rising $paused_clock]
    set offset 0.0
    foreach time $paused_edges {
        set offset [expr {max($offset, [nearest $plain_edges $time])}]
    }
    set running 0
    foreach time $plain_edges {
        set inside 0
        foreach stop $stops {
            lassign $stop down up
            if {$time > $down && $time < $up - 1e-12} {
                set inside 1
            }
        }
        if {!$inside} {
            incr running
        }
    }
    set same [expr {[llength $plain_sequencer] == [llength $paused_sequencer]}]
    set shift 0.0
    foreach one $plain_sequencer other $paused_sequencer {
        if {[lrange $one 1 end] ne [lrange $other 1 end]} {
            set same 0
        }
        set shift [expr {max($shift, abs([lindex $one 0] - [lindex $other 0]))}]
    }
    puts [format "  %s: %d of %d plain rising edges run, %d paused ones, each within %.2g ps of a plain one; %d sequencer events, %s, times within %.2g ps" \
        $corner $running [llength $plain_edges] [llength $paused_edges] [expr {$offset*1e12}] [llength $plain_sequencer] \
        [expr {$same ? "the same states" : "DIFFERENT states"}] [expr {$shift*1e12}]]
    if {!$same || $running != [llength $paused_edges] || $offset > 1e-12} {
        incr problems
    }
}

# OTHER BENCHES
puts ""
puts [format "%-8s %-8s %8s" bench corner "CPU s"]
foreach bench $others {
    foreach corner $corners {
        if {[catch {seconds [file join $work corners spec $bench $corner]} processor]} {
            puts "bench_points: $bench at $corner: $processor"
            incr problems
            continue
        }
        puts [format "%-8s %-8s %8.1f" $bench $corner $processor]
        dict set cpu old $bench $corner $processor
        dict set cpu new $bench $corner $processor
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
    dict for {bench values} [dict get $cpu $decks] {
        set sum [expr {$bench eq "offset" ? 0.0 : [tcl::mathop::+ {*}[dict values $values]]}]
        set samples [expr {$bench in $sampled ? 30*[dict get $values tt] : 0.0}]
        set three [expr {$three + $sum + $samples}]
        set five [expr {$five + $sum*5/3 + $samples}]
    }
    puts [format "%-6s %11.0f CPU s, %6.0f s %11.0f CPU s, %6.0f s" $decks $three [expr {$three/2}] $five [expr {$five/2}]]
}
exit [expr {$problems > 0}]
END
tclsh "$work/tables.tcl" "$work" "$corners" "$schematic_corners" "$others"

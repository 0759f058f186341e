#!/usr/bin/env tclsh
# usage: tclsh doc/probe/pm_terms.tcl [SIZES, default design/opamp_sizes.json]
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require todamp
set ::todamp::corners::root $root
cd $root
set sizes_path [expr {$argc ? [lindex $argv 0] : "design/opamp_sizes.json"}]
set work [file join $root build pm_terms]
file delete -force $work
file mkdir $work

# SCHEMATIC
# The netlists of the sizes, the bias bench for the currents of the reference and the ac bench,
# at every corner of the sign-off configuration
set config signoff/opamp.toml
::todamp::netlist::write $sizes_path [file join $work cells]
set corners [lmap corner [dict get [::todamp::corners::read $config] corners] {dict get $corner name}]
if {[catch {exec signoff sim $config bias ac --schematic --samples 0 -D cells=[file join $work cells] \
        --out [file join $work signoff] 2>@1} log] && ![file exists [file join $work signoff spec values.csv]]} {
    puts stderr "pm_terms: signoff sim failed: $log"
    exit 1
}
lassign [::todamp::refine::read_values [file join $work signoff spec values.csv] \
    [list pm $corners gbw $corners bias_least $corners bias_supply $corners]] found

set spec [::todamp::spec::read design/opamp.spec]
set sizes [::todamp::sizes::read $sizes_path]
set context [::todamp::refine::context $spec $config [file join $root build tables]]
foreach corner $corners {
    dict set context corners $corner bias [expr {[dict get $found bias_least $corner] * 1e-6}]
    dict set context corners $corner own [expr {[dict get $found bias_supply $corner] * 1e-6}]
}
set context [::todamp::refine::take_reference $context $sizes]

# The estimate before this study: C1 with a third of the gate capacitance of M2 and of M4 and
# 0.1 pF of wiring, C2 with 0.5 pF, and the poles and zero taken apart
proc separate {node} {
    dict with node {}
    set pi [expr {acos(-1)}]
    set p2 [expr {$gm6 * $cc / (2 * $pi * ($c1 * $cc + $c2 * $cc + $c1 * $c2))}]
    set zero_time [expr {2 * $pi * $cc * ($rz - 1 / $gm6)}]
    set p3 [expr {1 / (2 * $pi * $rz * $c1)}]
    set mirror [expr {$gm4 / (2 * $pi * $cmirror)}]
    set magnitude {{gm1 cc zero_time p2 p3 f} {
        expr {$gm1 / (2 * acos(-1) * $f * $cc) * hypot(1, $f * $zero_time) / hypot(1, $f / $p2) / hypot(1, $f / $p3)}
    }}
    set gbw [::todamp::numeric::bisect [list apply $magnitude $gm1 $cc $zero_time $p2 $p3] 1e3 1e10 crossing]
    set degrees [expr {180 / $pi}]
    set pm [expr {90 - atan($gbw / $p2) * $degrees + atan($gbw * $zero_time) * $degrees \
        - atan($gbw / $p3) * $degrees - (atan($gbw / $mirror) - atan($gbw / (2 * $mirror))) * $degrees}]
    return [list $gbw $pm]
}

# The gate capacitances and drain junctions of M1, M3 and M4 at the corner, from the tables
proc gates {context sizes corner} {
    set bias [dict get $context corners $corner bias]
    set scale [expr {$bias / ([dict get $sizes ibias_ua] * 1e-6)}]
    foreach name {M1 M3 M4} {
        set device [dict get $sizes devices $name]
        lassign [dict get $::todamp::refine::roles $name] type - vds
        set current [expr {[dict get $device id_ua] * $scale}]
        set row [::todamp::refine::point $context $type $corner [dict get $device l_um] $vds id_w \
            [expr {$current / [dict get $device w_um]}]]
        dict set found $name [expr {[lindex $row 7] * [dict get $device w_um] * 1e-6}]
        dict set found drain_$name [expr {[lindex $row 9] * [dict get $device w_um] * 1e-6 \
            * [::todamp::drawn::drain_share [dict get $device fingers]]}]
    }
    return $found
}

puts "phase margin of $sizes_path at each corner: estimates as each term is added, and the schematic's ac bench"
puts [format "%-8s %9s %9s %9s %9s %9s %9s" corner before junctions exact "pair fT" simulated "est - sim"]
foreach corner $corners {
    set estimate [::todamp::refine::estimate $context $sizes $corner]
    set node [dict get $estimate node]
    set cgg [gates $context $sizes $corner]

    # BEFORE
    set old $node
    dict set old c1 [expr {[dict get $node c1] - [dict get $cgg drain_M1] - [dict get $cgg drain_M4] \
        + ([dict get $cgg M1] + [dict get $cgg M4]) / 3.0 + 0.1e-12}]
    dict set old c2 [expr {[dict get $spec cl] + 0.5e-12}]
    dict set old cmirror [expr {2 * [dict get $cgg M4] + 0.3 * [dict get $cgg M1]}]
    lassign [separate $old] - before

    # JUNCTIONS IN PLACE OF THE SHARES
    lassign [separate $node] - junction

    # EXACT LOOP WITHOUT THE POLE AT FT
    set slow $node
    dict set slow ft1 1e30
    lassign [::todamp::refine::loop $slow "at $corner"] - exact

    set simulated [dict get $found pm $corner]
    puts [format "%-8s %9.2f %9.2f %9.2f %9.2f %9.2f %9.2f" $corner $before $junction $exact \
        [dict get $estimate pm_deg] $simulated [expr {[dict get $estimate pm_deg] - $simulated}]]
}
